# sumtrim

PYTHON ?= python3
# the Python with KLayout's module, for the layout's EXTBlock and its picture
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup test pytest layout gds layout-png flow-png signoff demo model-docs spectrum setting trim cosim crossings clean

all: test

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup pytest layout signoff

pytest:
	$(PYTHON) -m pytest

# the drawn first integrator: Magic draws it, signoff extract matches and extracts it, and the
# fingers of each transistor are joined for the netlist that the benches simulate
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: gds
	signoff extract layout/extract.toml sumtrim_int1
	$(PYTHON) layout/merge_fingers.py build/extracted/sumtrim_int1.spice build/layout/sumtrim_int1.pex.spice

gds:
	mkdir -p build/layout && rm -f build/layout/sumtrim_int1.gds
	cd build/layout && PYTHON_EXE=$(PYTHON_EXE) magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sumtrim_int1.tcl < /dev/null > magic.log 2>&1; \
		status=$$?; tail -n 5 magic.log; test $$status -eq 0 -a -s sumtrim_int1.gds

# the picture of the drawn core in doc/, from the layout that make layout built
layout-png:
	$(PYTHON_EXE) doc/layout_png.py build/layout/sumtrim_int1.gds doc/sumtrim_int1_layout.png

# Print each run's wall time and the CPU time of all it started, in core-minutes, so that
# the time on a machine with fewer cores can be told.
signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(PYTHON) -c "$$TIMED" signoff run $$config || exit 1; \
	done

define TIMED
import resource, subprocess, sys, time
start = time.monotonic()
status = subprocess.run(sys.argv[1:]).returncode
used = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"signoff wall time for {sys.argv[-1]}: {time.monotonic() - start:.0f} s, "
      f"CPU time {(used.ru_utime + used.ru_stime) / 60:.1f} core-minutes", flush=True)
sys.exit(status)
endef
export TIMED

# the calibration logic through the OpenROAD flow into build/flow, and its picture in doc/
flow-png:
	$(PYTHON) flow/flow.py
	$(PYTHON_EXE) flow/routed_png.py build/flow/results/ihp-sg13g2/sumtrim_cal/base/6_final.gds doc/sumtrim_cal_routed.png

# the model bench at tt, slow and fast, and the worst corner's spectrum, build/demo/model_spectrum.png
demo: setup layout
	$(PYTHON) benches/demo.py model

# the closed-form HD3 against the model, and the model's gain sweep around the worst run of make demo
model-docs: demo
	$(PYTHON) doc/distortion_table.py build/demo/spec/model
	$(PYTHON) doc/gain_sweep.py build/demo/worst_params.json
	cp build/demo/model_spectrum.png doc/model_spectrum.png

# the transistor spectrum bench at tt and its plot, build/spectrum/spectrum_tt.png
spectrum: setup layout
	$(PYTHON) benches/demo.py transistors

# the restart and the adopted setting against the safe one, at the three corners and, for the
# restart, at two mismatch samples; the spread of each long figure from the model
setting: setup layout
	signoff sim setting/setting.toml restart parting spread --corner tt,slow,fast --out build/setting
	signoff sim setting/setting.toml restart --corner tt --samples 2 --out build/setting_sample

# the trimmed offset over 20 seeds at three corners, outside CI, and its table
# Write the table even when a run fails, so that a stop is listed, then fail.
# With KEEP=doc/trim.rst the runs that table lists are kept, and only the others are simulated.
trim: setup layout
	tree=$$(git describe --always --dirty); \
	rm -f build/trim_kept.rst; $(if $(KEEP),cp $(KEEP) build/trim_kept.rst || exit 1;) \
	TRIM_KEEP=$(if $(KEEP),$(CURDIR)/build/trim_kept.rst) signoff sim trim/trim.toml trim -j 8 --out build/trim; \
		status=$$?; \
		$(PYTHON) doc/trim_table.py --commit $$tree $(if $(KEEP),--keep build/trim_kept.rst) build/trim > build/trim.rst; \
		table=$$?; test -s build/trim.rst && cp build/trim.rst doc/trim.rst; \
		test $$status -eq 0 -a $$table -eq 0

# the calibration logic in Icarus on the transistor modulator through d_cosim, outside CI, and its
# table; each corner's worst seed in the trim table runs on one core, the corners side by side
# Write the table even when a run fails, so that a stop is listed, then fail.
COSIM_CORNERS := tt slow fast

cosim: setup layout
	tree=$$(git describe --always --dirty); \
	for corner in $(COSIM_CORNERS); do \
		samples=$$($(PYTHON) benches/cosim.py --samples $$corner) || exit 1; \
		signoff sim cosim/cosim.toml cosim --corner $$corner --samples $$samples -j 1 \
			--out build/cosim_$$corner > build/cosim_$$corner.log 2>&1 & \
		runs="$$runs $$!"; \
	done; \
	status=0; for run in $$runs; do wait $$run || status=1; done; \
	tail -n 3 $(COSIM_CORNERS:%=build/cosim_%.log); \
	$(PYTHON) doc/cosim_table.py --commit $$tree $(COSIM_CORNERS:%=build/cosim_%) > doc/cosim.rst && exit $$status

# each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.rst)
CROSSINGS := slow_cold_high,fast_hot_low,slow_hot_low,slow_mos_fast_passives,fast_mos_slow_passives
CROSSING_BENCHES := tg_ron phases comp rails stb_ota1 stb_ota2 ota1_gain settle startup

crossings: layout
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		--out build/crossings

clean:
	rm -rf build
