# sumtrim

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPECTRUM_RUN := build/signoff/sumtrim.sim.spectrum/spec/spectrum/tt

.PHONY: all setup demo test pytest signoff long clean

all: test

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# spectrum bench at tt and its plot (about two CPU-hours)
demo: setup
	signoff sim long/sumtrim.toml spectrum --corner tt
	SIGNOFF_DIR=$(SPECTRUM_RUN) SIGNOFF_VDD=1.2 $(PYTHON) benches/spectrum_post.py \
		--skip 49 --count 2048 --osr 64 --bin 5 --plot doc/spectrum_tt.png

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

# modulator runs too long for CI: spectrum at tt, transfer and trim at every corner
long: setup
	signoff sim long/sumtrim.toml spectrum --corner tt
	signoff sim long/sumtrim.toml transfer --corner tt,slow,fast
	signoff sim long/sumtrim.toml trim --corner tt,slow,fast --samples 20

clean:
	rm -rf build
