# sumtrim

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup test pytest signoff demo clean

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

# the spectrum bench at tt and its plot, build/demo/spectrum_tt.png (about three hours)
demo: setup
	$(PYTHON) benches/demo.py

clean:
	rm -rf build
