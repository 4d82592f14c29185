# sumtrim

sumtrim is a second-order switched-capacitor delta-sigma modulator for the baseband of a zero-IF receiver on IHP SG13G2. It samples at 8 MHz with an oversampling ratio of 64 (a 62.5 kHz band) and is designed for 70 dB SNDR. At start-up it shorts its input to common mode and trims its own input offset with a 6-bit capacitor array at the first summing nodes. Every analog block is hand-written SPICE on sg13_lv MOS, cap_cmim and rppd, simulated in ngspice with the kit's models.

The whole modulator exists at transistor level and converts. Its 2096-cycle spectrum bench at tt read 71.8 dB SNDR for a -6.0 dBFS tone over its 2048-cycle window (`doc/spectrum_tt.png`) in one signoff run on a clean clone, on the phase generator before the present one, but that bench ran two and a half hours on one core (about two hours with the present one) and CI stops after two hours, so it is outside the sign-off configuration and its row stands in `signoff/pending`. The transfer bench at three DC inputs meets its row at every corner in CI. Every clocked bench is a plain ngspice deck with one integration setting (gear with a charge tolerance of 1e-16 C). Solver stops are rare but not proven gone: ngspice 45 retries a failed time step from the diverged Newton iterate, not from the accepted solution, so one diverged attempt ends a run, and every looser setting tried stops within a few hundred cycles (see `doc/design_notes.rst`). At about 3.5 s of CPU a cycle the trim row would need about 33 CPU-hours, so the trim bench is not in CI either. The start-up row misses at the fast corner (22.4 mV against 20 mV). The calibration logic, the Python model and the layout are not built. What is not met or not built is listed in `signoff/pending`, which CI prints.

## Block diagram

```
            +-----------+        +-----------+        +------------+
 INP,INN -->| int1      |--v1--->| int2      |--v2--->| comparator |--> BIT
 (Cs1 1 pF) | ota1+CMFB |        | ota2+CMFB |   |    | + SR latch |
            +-----------+        +-----------+   |    +------------+
              ^   ^   ^              ^           |          |
  trim array -+   |   +-- Cr <-------|-----------+          |
  (6 bit)         +------ DAC1 <-----+---- DAC2 <-----------+
            phase generator: CLK -> ph1, ph1d, ph2, ph2d, strobe
```

In units of full scale (0.7 V differential) the loop is v1 += 0.2 (x - y) - gr v2 and v2 += 0.625 v1 - 0.25 y, with gr·0.625 = 8.0e-4 from the resonator capacitor Cr, which moves the two zeros of the noise transfer function off DC. Both integrators are delaying, with bottom-plate sampling. The input and v1 are sampled in ph1, both integrators integrate in ph2, and the comparator strobes between ph2d and ph1, while the second integrator holds its output. Every switch is a transmission gate.

| Cell | Contents |
|---|---|
| `cells/sumtrim_ota1.spice` | two-stage Miller OTA, PMOS input pair, rppd common-mode resistors and nulling resistors, cap_cmim Miller capacitors, switched-capacitor CMFB on the second-stage loads |
| `cells/sumtrim_ota2.spice` | the same OTA at half the currents and widths |
| `cells/sumtrim_int1.spice` | ota1, Cs1 = 1 pF, Ci1 = 5 pF, Cr = 6.4 fF, input and DAC switches, CAL input short, reset of summing nodes and outputs |
| `cells/sumtrim_int2.spice` | ota2, Cs2a = 0.3125 pF, Cs2b = 0.125 pF, Ci2 = 0.5 pF and their switches |
| `cells/sumtrim_tg.spice` | transmission gate, sized per use |
| `cells/sumtrim_phases.spice` | non-overlapping phases from one-sided RC delays of rppd and cap_cmim, delayed phases, DAC steering through pass gates, strobe from the phase 1 start gate |
| `cells/sumtrim_comp.spice` | StrongARM latch, buffered into a ratioed set-reset latch with output buffers |
| `cells/sumtrim_trim.spice` | 6-bit offset-binary array of 2.2 fF units, bridged bit 0, inverted MSB, unselected plates tied to VCM |
| `cells/sumtrim.spice` | top level, bias diode and the estimated wiring of the clock tree |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | 8 MHz clock, 50 % duty |
| IBIAS | input | 10 µA sunk from VDD through the bias diode |
| VCM | input | VDD/2, input and output common mode |
| VCMI | input | 0.3 V, OTA input common mode |
| VREFP, VREFN | input | VCM ± 0.35 V |
| INP, INN | input | differential input, full scale ±0.7 V |
| RST | input | high holds both summing nodes at VCMI, shorts the outputs of each integrator to each other and the first-stage outputs of each OTA, and sets the middle nodes of trim bit 0 to VCM, while the CMFB keeps running |
| CAL | input | high shorts the sampled input to VCM |
| TRIM[5:0] | input | offset-binary trim code, 32 is no trim, LSB 0.77 mV; raising TRIM raises the mean of BIT |
| BIT | output | bitstream, 1 when the input is positive |

The benches drive CLK, RST and the inputs through 50 Ω with 100 ps edges, and VCM, VCMI, VREFP and VREFN through 50 Ω with 200 pF of decoupling at the pin.

## Results

Every figure below is from transistor-level schematics with the kit's junction areas and estimated wire loads; none is from the model or from a layout. The figures come from the bench runs of the CI run of commit 06184fb on a clean clone (2026-12-24), which ended SIGNOFF OPEN, and `doc/results.rst` is generated from that run by `doc/results_table.py`. The transistor SNDR comes from the signoff run of commit 0f8990d on a clean clone (2026-12-24), the one run that had the spectrum bench in its configuration, on the circuits before the phase generator got its one-sided delays.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| first integrator settling error at 50 ns | ≤ 0.1 % | 0.0018 % | 0.0090 % | 0.0028 % | met |
| ota1 phase margin, differential | ≥ 60° | 78.6° | 89.8° | 68.2° | met |
| ota1 phase margin, CMFB | ≥ 60° | 80.3° | 70.9° | 83.2° | met |
| ota2 phase margin, differential | ≥ 60° | 85.9° | 94.4° | 79.1° | met |
| ota2 phase margin, CMFB | ≥ 60° | 73.8° | 66.4° | 77.6° | met |
| ota1 input offset before trim, 20 seeds | ≤ 15 mV | 2.80 mV (worst seed) | | | met |
| power | ≤ 1.2 mW | 0.656 mW | | | met |
| start-up common-mode error | ≤ 20 mV | 10.7 mV | 11.8 mV | 22.4 mV | missed at fast, pending |
| transfer error at three DC inputs | ≤ 1 % FS | 0.08 % | 0.08 % | 0.08 % | met |
| SNDR on transistors, 2048 cycles | ≥ 60 dB | 71.8 dB | | | met outside CI, pending |
| offset after trim, 20 seeds | ≤ 3 mV | no figure | | | pending, not in CI |
| SNDR, model | ≥ 70 dB | no figure | | | pending, model not built |

The transistor SNDR is 71.78 dB at -6.04 dBFS, with a Hann window, the tone at bin 5 of 2048, band bins up to 62.5 kHz and 48 lead-in cycles dropped. `doc/spectrum_tt.png` is drawn by `benches/spectrum_post.py` from the bitstream of the run of 0f8990d. An earlier `make demo` run on the circuits of commit 3c563bf read the same 71.8 dB.

The project's own rows in the CI run of 06184fb, at tt / slow / fast: phase gap 4.61 / 6.20 / 3.81 ns and bottom-plate delay 3.16 / 4.64 / 2.43 ns (at least 1.5 and 1 ns), comparator decision 0.58 / 1.48 / 0.37 ns with no wrong decision, worst rail excursion of the phase generator and comparator 116.5 / 102.4 / 120.2 mV (at most 200 mV). Two stretch rows are printed and missed: A0 of the first OTA from its gain curve is 813 / 810 / 776 against 1000, and a 2u/4u gate at VCM has 2.35 kΩ / 48.6 kΩ / 0.84 kΩ against 5 kΩ.

## CPU cost and CI time

The assembled modulator (290 PSP transistors) costs 3.5 s of CPU a cycle at the slow corner, with 490 accepted and 199 rejected time points and about 2330 Newton iterations a cycle, and 3.7 s at tt with 2120 iterations (40-cycle ngspice runs of the modulator fixture `benches/modulator.inc` at a DC input of 0.1 of full scale with the clocked benches' setting, three runs sharing the 8 cores, 2026-12-24). The CPU time of a run moves by up to a third with the load of the machine, so the iteration counts are the firmer measure. Nine tenths of the time is the evaluation of the transistors, the time points follow the gate transitions of the phase generator and the comparator, and the static trim array takes about 30 % of the time (design notes, "Where the time of a cycle goes"). The phase generator with one-sided delays and two-inverter drivers cut the Newton iterations by 23 % (design notes, "One-sided delays in the phase generator"). The charge tolerance that made long runs possible roughly doubled the cost, and no looser setting is known to run long.

The signoff run of commit 0f8990d on a clean clone, with the spectrum bench in its configuration, took 9216 s (2 hours and 34 minutes). The spectrum bench set that time: it ran for 2 hours and 33 minutes on one core, while every other bench had finished within the first 56 minutes. CI stops after 120 minutes, so that commit could not land, and the spectrum bench left the configuration again. Without it, the CI run of commit 35f7d0c on a clean clone took 3594 s for the whole signoff run, and with the present phase generator the CI run of commit 06184fb took 2637 s (44 minutes, 2644 s for `.ci/run`), set by the transfer bench at slow (44 minutes on one core). That is 14 minutes over the 30-minute aim (pending row `ci_time`). The trials of cheaper phase generators and looser settings found no more than the quarter that the present generator saves (design notes, "The spectrum and the CI time limit"). The trim row (60 runs of 392 cycles) would need about 33 CPU-hours, so its bench is not in the configuration.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 and the sign-off tool `signoff`, which this project uses but does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, runs pytest and `signoff run` on each configuration in `signoff/` |
| `make demo` | runs the spectrum deck at tt outside signoff (`benches/demo.py`, about two hours of one core) and draws `build/demo/spectrum_tt.png`; a solver stop ends it with an error |
| `make crossings` | runs each block's shortest bench at the crossings of the supply, temperature and passive corners (`doc/crossings.rst`), about three minutes on 8 cores |
| `signoff sim signoff/sumtrim.toml BENCH --corner tt` | runs one bench at one corner while you work |

The trim command bench (`benches/trim.py`) is written but not in the configuration, for the cost given above. `make test` takes about 45 minutes on 8 cores.

The measurement code is in `sumtrim/` (bitstream reading, SNDR, sinc2 mean, gain-curve fit, netlist switch listing, rail excursion) and is tested by `python3 -m pytest`. Python 3.11 with numpy, scipy, matplotlib and pytest is used, as `requirements.txt` lists.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run that covers each case.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `doc/results.rst`: the figures of the last recorded runs.
- `doc/crossings.rst`: the block benches at the crossings of the ranges.
- `doc/spectrum_tt.png`: the transistor spectrum at tt, drawn by `benches/spectrum_post.py`.
