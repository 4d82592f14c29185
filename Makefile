# sumtrim

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPECTRUM_RUN := build/signoff/sumtrim.sim.spectrum/spec/spectrum/tt

.PHONY: all setup demo test pytest signoff clean

all: test

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

demo: setup
	signoff sim signoff/sumtrim.toml spectrum --corner tt
	SIGNOFF_DIR=$(SPECTRUM_RUN) SIGNOFF_VDD=1.2 $(PYTHON) benches/spectrum_post.py \
		--skip 49 --count 2048 --osr 64 --bin 5 --plot doc/spectrum_tt.png

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -v

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "signoff wall time for $$config: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
