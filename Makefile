# sumtrim

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup test pytest signoff clean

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

clean:
	rm -rf build
