# sumtrim

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup test pytest signoff demo trim crossings clean

all: test

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "signoff wall time for $$config: $$(( $$(date +%s) - start )) s"; \
	done

# the spectrum bench at tt and its plot, build/demo/spectrum_tt.png
demo: setup
	$(PYTHON) benches/demo.py

# the trimmed offset over 20 seeds at three corners, outside CI, and its table
# Write the table even when a run fails, so that a stop is listed, then fail.
trim: setup
	signoff sim trim/trim.toml trim -j 8 --out build/trim; status=$$?; \
		$(PYTHON) doc/trim_table.py build/trim > doc/trim.rst && exit $$status

# each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.rst)
CROSSINGS := slow_cold_high,fast_hot_low,slow_hot_low,slow_mos_fast_passives,fast_mos_slow_passives
CROSSING_BENCHES := tg_ron phases comp rails stb_ota1 stb_ota2 ota1_gain settle startup

crossings:
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		--out build/crossings

clean:
	rm -rf build
