# sumtrim

sumtrim is a second-order switched-capacitor delta-sigma modulator for the baseband of a zero-IF receiver on IHP SG13G2. It samples at 8 MHz with an oversampling ratio of 64 (a 62.5 kHz band) and is designed for 70 dB SNDR. At start-up it shorts its input to common mode and trims its own input offset with a 6-bit capacitor array at the first summing nodes. Every analog block is hand-written SPICE on sg13_lv MOS, cap_cmim and rppd, simulated in ngspice with the kit's models.

The whole modulator exists at transistor level and converts. Every binding row that CI runs on transistors is met at every corner that the row names, except start-up at the fast corner (22.4 mV against 20 mV), and the two stretch rows are printed and missed. Every clocked bench is a plain ngspice deck with one integration setting, gear with a charge tolerance of 1e-16 C. With it a cycle of the modulator's 290 transistors costs about 615,000 device-iterations at tt, so the 2096-cycle spectrum needs about two hours and stays outside CI (`make demo`); its best figure is 71.8 dB SNDR for a -6 dBFS tone (`doc/spectrum_tt.png`). Three attempts at a cheaper cycle are recorded in `doc/design_notes.rst`, and none is adopted: time marks at the phase edges with a looser setting cost less than half but stopped in 3 of 60 runs, and a trial circuit with 20 transistors fewer stopped with the present setting. The 60 runs of the trimmed-offset row ran outside CI by `make trim` on that trial circuit and setting (`doc/trim.rst`): the 57 that finished read at most 1.26 mV against 3 mV. The calibration logic, the Python model and the layout are not built. What is not met or not built is listed in `signoff/pending`, which CI prints, and the rows pending for cost block a sign-off.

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

Every figure below is from transistor-level schematics with the kit's junction areas and estimated wire loads; none is from the model or from a layout. The figures come from the bench runs of the CI run of commit 5f5fd64 on a clean clone (2026-12-24), which ended SIGNOFF OPEN, and `doc/results.rst` is generated from that run by `doc/results_table.py`. The transistor SNDR comes from the signoff run of commit 0f8990d on a clean clone (2026-12-24), the one run that had the spectrum bench in its configuration, on the circuits before the present phase generator. The trimmed offset comes from `make trim` on commit 9778cbf (2026-12-24), on the 270-transistor trial circuit with the trial setting of time marks described below, neither of which is the present design.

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
| SNDR on transistors, 2048 cycles | ≥ 60 dB | 71.8 dB | | | met outside CI, pending for cost |
| offset after trim, 20 seeds | ≤ 3 mV | 1.12 mV | 1.26 mV | 1.26 mV | trial circuit, 57 of 60 runs, 3 stopped; pending for cost |
| SNDR, model | ≥ 70 dB | no figure | | | pending, model not built |

The transistor SNDR is 71.78 dB at -6.04 dBFS, with a Hann window, the tone at bin 5 of 2048, band bins up to 62.5 kHz and 48 lead-in cycles dropped. `doc/spectrum_tt.png` is drawn by `benches/spectrum_post.py` from the bitstream of the run of 0f8990d.

The project's own rows in the CI run of 5f5fd64, at tt / slow / fast: phase gap 4.61 / 6.20 / 3.81 ns and bottom-plate delay 3.16 / 4.64 / 2.43 ns (at least 1.5 and 1 ns), comparator decision 0.58 / 1.48 / 0.37 ns with no wrong decision, worst rail excursion of the phase generator and comparator 116.5 / 102.4 / 120.2 mV (at most 200 mV). Two stretch rows are printed and missed: A0 of the first OTA from its gain curve is 813 / 810 / 776 against 1000, and a 2u/4u gate at VCM has 2.35 kΩ / 48.6 kΩ / 0.84 kΩ against 5 kΩ.

## CPU cost and CI time

Nine tenths of the simulation time is the evaluation of the transistors, every one of them at every Newton iteration, so the cost of a cycle is counted in device-iterations: PSP transistors times Newton iterations. The spectrum bench must stay under about 260,000 of them a cycle at tt for the whole signoff run to fit 75 minutes in CI. The figures below come from scratch runs of the modulator fixture at one DC input, 48 cycles after reset, with seven or eight simulations sharing the 8 cores (2026-12-24, design notes, "Short steps only at the edges").

| Circuit and setting | PSP | Newton iterations a cycle, tt / slow | Points a cycle, accepted + rejected, tt | Device-iterations a cycle, tt / slow | CPU a cycle, tt / slow | Stops |
|---|---|---|---|---|---|---|
| present circuit, chgtol 1e-16 (the benches' setting) | 290 | 2122 / 2330 | 465 + 175 | 615,000 / 676,000 | 3.72 / 4.22 s | none in the CI run of 5f5fd64 (power, start-up, settling and transfer benches) |
| trial circuit, chgtol 1e-16 | 270 | 2007 / 2227 | 444 + 162 | 542,000 / 601,000 | 3.14 / 3.73 s | stopped at tt in cycle 3 of the power and transfer benches (CI run of dc9d257) |
| first attempt: trial circuit, time marks, default chgtol, trtol 12 | 270 | 945 / 985 | 209 + 42 | 255,000 / 266,000 | 1.49 / 1.59 s | 3 in the 60 trim runs (22,031 cycles), none in 2000 screening cycles |
| second attempt: more marks after the decision | 270 | 1011 / 1058 | 235 + 41 | 273,000 / 286,000 | 1.95 / 2.11 s | not counted |

The first attempt's stops by corner, from the 60 trim runs: none in 7700 cycles at tt, one in 7320 cycles at slow and two in 7011 cycles at fast. Adoption needs none in 10,000 cycles at tt and 5,000 at slow and at fast, so the benches keep chgtol 1e-16 on the circuits of commit d716fba.

The clean-clone CI run of commit 5f5fd64 (2026-12-24) took 2988 s for the whole signoff run and 2996 s for `.ci/run`, set by the transfer bench at slow (about 50 minutes on one core). For about 40 minutes two scratch simulations outside CI shared the machine with it. That is 20 minutes over the 30-minute aim (pending row `ci_time`), and the spectrum bench would add about two hours of one core, which CI cannot hold.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 and the sign-off tool `signoff`, which this project uses but does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, runs pytest and `signoff run` on each configuration in `signoff/` |
| `make demo` | runs the spectrum bench at tt through `signoff sim` of `demo/demo.toml` (about two hours of one core) and draws `build/demo/spectrum_tt.png` |
| `make trim` | runs the trim bench for 20 seeds at tt, slow and fast through `signoff sim` of `trim/trim.toml` on 8 workers and writes `doc/trim.rst`, about three and a half hours with the present setting; a run that stops is listed and fails the target |
| `make crossings` | runs each block's shortest bench at the crossings of the supply, temperature and passive corners (`doc/crossings.rst`), about three minutes on 8 cores |
| `signoff sim signoff/sumtrim.toml BENCH --corner tt` | runs one bench at one corner while you work |

`make test` takes about 50 minutes on 8 cores.

The measurement code is in `sumtrim/` (bitstream reading, SNDR, sinc2 mean, gain-curve fit, netlist switch listing, rail excursion) and is tested by `python3 -m pytest`. Python 3.11 with numpy, scipy, matplotlib and pytest is used, as `requirements.txt` lists.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run that covers each case.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `doc/results.rst`: the figures of the last recorded runs.
- `doc/crossings.rst`: the block benches at the crossings of the ranges.
- `doc/trim.rst`: every run of `make trim`, generated by `doc/trim_table.py`.
- `doc/spectrum_tt.png`: the transistor spectrum at tt, drawn by `benches/spectrum_post.py`.
