# sumtrim

sumtrim is a second-order switched-capacitor delta-sigma modulator for the baseband of a zero-IF receiver on IHP SG13G2. It samples at 8 MHz with an oversampling ratio of 64 (a 62.5 kHz band) and is designed for 70 dB SNDR. At start-up it shorts its input to common mode and trims its own input offset with a 6-bit capacitor array at the first summing nodes. Every analog block is hand-written SPICE on sg13_lv MOS, cap_cmim and rppd, simulated in ngspice with the kit's models.

The whole modulator exists at transistor level and converts, and its first integrator is drawn: `layout/sumtrim_int1.tcl` places the kit's Magic device generators and wires them, the layout is DRC- and LVS-clean, and every row of the modulator simulates its extraction (capacitance only) in CI. Every binding row that CI runs on transistors is met at every corner that the row names, except start-up at the fast corner (29.7 mV on the extracted layout against 20 mV in the clean-clone CI run of commit e70163e), and the stretch rows are printed and missed. The long benches (spectrum, transfer, agreement and trim) advance the modulator in restartable segments of 32 cycles (`benches/segments.py`), so that a solver stop costs a segment run again at a safer setting instead of the whole run, and they run at a cheaper setting that was adopted on its figures. A cycle of the modulator's 292 transistors then costs about 236,000 device-iterations at tt, against about 614,000 at the former setting, so the 2096-cycle transistor spectrum runs in CI: it reads 81.75 dB SNDR for a -6 dBFS tone at tt (`doc/spectrum_tt.png`, the clean-clone CI run of commit e70163e). Both of ota1's loops are judged on the drawn core in the whole modulator, where each keeps at least 60° at every corner and crossing. All 60 runs of the trimmed-offset row ran outside CI on the extracted first integrator, before the restartable runs and the strobe held in reset (`doc/trim.rst`): the 58 that finished read at most 1.26 mV against 3 mV, and two, tt seed 18 and slow seed 7, stopped the solver at the clock's rising edge, which fails the row. The Python model of errors and noise (`sumtrim/model.py`) takes every parameter from block runs that its bench makes at the same corner and mismatch sample, and reads 71.35 dB at worst against 70 dB over five samples at tt, slow and fast (`make demo` of commit 4fb06a0), so the binding SNDR row is met; the 76 dB stretch row is missed. The calibration logic `sumtrim_cal` (`rtl/sumtrim_cal.sv`) trims the model within one code of the best code in 213 µs, has no unknown output after reset in Icarus, and routes through the kit's OpenROAD flow with no violation and positive slack at its slow and fast corners. `doc/datasheet.rst` gathers every row. What is not met or not built is listed in `signoff/pending`, which CI prints, and the rows pending for cost block a sign-off.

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
| `cells/sumtrim_ota1.spice` | `sumtrim_ota1_core`: two-stage Miller OTA, PMOS input pair, rppd common-mode resistors and nulling resistors, cap_cmim Miller capacitors, switched-capacitor CMFB on the second-stage loads, drawn inside the first integrator; `sumtrim_ota1`: the core with its estimated wiring, for the OTA's own benches |
| `cells/sumtrim_ota2.spice` | the same OTA at half the currents and widths |
| `cells/sumtrim_int1.spice` | ota1's core, Cs1 = 4 and Ci1 = 20 units of 250 fF a side, Cr = one 6.3 fF unit, input and DAC switches, CAL input short, reset of summing nodes and outputs; drawn |
| `cells/sumtrim_int2.spice` | ota2, Cs2a = 0.3125 pF, Cs2b = 0.125 pF, Ci2 = 0.5 pF and their switches |
| `cells/sumtrim_tg.spice` | transmission gate, sized per use |
| `cells/sumtrim_phases.spice` | non-overlapping phases from one-sided RC delays of rppd and cap_cmim, delayed phases, DAC steering through pass gates, strobe from the phase 1 start gate, held low by RST |
| `cells/sumtrim_comp.spice` | StrongARM latch, buffered into a ratioed set-reset latch with output buffers |
| `cells/sumtrim_trim.spice` | 6-bit offset-binary array of 2.2 fF units, bridged bit 0, inverted MSB, unselected plates tied to VCM |
| `cells/sumtrim.spice` | top level, bias diode and the estimated wiring of the clock tree |
| `layout/sumtrim_int1.tcl` | the first integrator's layout: Magic device generators in two rows, ota1's capacitors and resistors, Cs1 and Ci1 in one common-centroid array with dummies, Metal3 channels and Metal4 links |
| `layout/merge_fingers.py` | the first integrator's netlist for the benches: Magic's extraction with each transistor's fingers joined |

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
| RST | input | high holds both summing nodes at VCMI, shorts the outputs of each integrator to each other and the first-stage outputs of each OTA, sets the middle nodes of trim bit 0 to VCM and holds the comparator's strobe low, while the CMFB keeps running |
| CAL | input | high shorts the sampled input to VCM |
| TRIM[5:0] | input | offset-binary trim code, 32 is no trim, LSB 0.77 mV; raising TRIM raises the mean of BIT |
| BIT | output | bitstream, 1 when the input is positive |

The benches drive CLK, RST and the inputs through 50 Ω with 100 ps edges, and VCM, VCMI, VREFP and VREFN through 50 Ω with 200 pF of decoupling at the pin.

## Calibration logic

`rtl/sumtrim_cal.sv` is synthesisable SystemVerilog clocked by CLK. After reset it holds RST for 8 cycles, keeps CAL high, waits 64 cycles and starts at code 32. It then decides one bit a step from the MSB down. Each step waits 16 cycles, then forms the sinc2 mean of 256 bitstream cycles as S2(256) - 2·S2(128) from two running integrators cleared at the start of the step, and clears the trial bit when the mean is positive, because raising TRIM raises the mean of BIT. After the sixth step CAL falls, TRIM is held and DONE rises, 1704 cycles after the reset's release. Clearing on a positive mean settles on the code just below the offset, so the chosen code can be one below the nearest code.

| Port | Direction | Meaning |
|---|---|---|
| clk | input | CLK of the modulator |
| rst_n | input | low resets the logic at once; the release passes a two-flop synchroniser |
| bit_in | input | BIT, sampled on every rising edge of clk |
| rst_mod | output | drives RST |
| cal | output | drives CAL, high from reset until done |
| trim[5:0] | output | drives TRIM, 32 in reset and the selected code once done |
| done | output | high once trim holds the selected code |

The `cal` bench runs the logic in Icarus through cocotb around the model, fed by its own block runs at tt, for 11 input offsets from -23.9 to +24.7 mV, and prints beside each the best code and the code that the trim bench's rule selects. The `reset` bench counts unknown outputs after reset. `flow/flow.py` runs the kit's OpenROAD flow at 8 MHz with a 5 % derate and times the routed block at the kit's slow and fast digital corners (`doc/sumtrim_cal_routed.png`). `make cosim` runs the logic itself in Icarus through ngspice's d_cosim on the transistor modulator with the extracted first integrator, for the worst seed of the trim table at each corner (`doc/cosim.rst`). On the tree of commit 73bb13a (2026-12-25) the logic chose code 33 at tt seed 8, slow seed 1 and fast seed 1, the code that the trim bench's rule selects from the same run's code-32 window, and the offset at that code read 0.28 / 0.42 / 0.56 mV against 3 mV, with no solver stop.

## Layout

![The first integrator's layout](doc/sumtrim_int1_layout.png)

`layout/sumtrim_int1.tcl` (one Magic Tcl script, `make layout`) draws the first integrator, 487 µm by 204 µm, from the kit's device generators: the NMOS and PMOS halves of every switch and of ota1 in two rows, ota1's Miller, sense and refresh capacitors, Cr and its common-mode resistors above them, and Cs1 and Ci1 as one common-centroid array of 48 units of 250 fF in a ring of 36 dummies beside them. Half (c, top) and half (11 - c, bottom) of the array's twelve columns hold the same capacitor, so each of the four capacitors has its centroid at the array's centre; the input pair, the stage-1 loads, the stage-2 drivers and sources are split into halves placed A B B A. Devices reach one Metal3 track a net in the channel above or below their row, nets in two channels have a Metal4 link, and ota1's high-impedance nodes run between vss shields. `doc/sumtrim_int1_layout.png` is drawn from the built layout by `doc/layout_png.py` (`make layout-png`).

`signoff/sumtrim_int1.toml` (kind analog) holds the drawn block alone: DRC with the kit's KLayout rules (clean), LVS against `cells/sumtrim_int1.spice` with netgen (133 devices and 31 ports match), the extraction, the settling row on the extracted block alone at three corners (`benches/settle_int1.sp`: ideal phases with the phase generator's edges, the second integrator's and trim array's loads; 0.0024 / 0.0018 / 0.0002 % against 0.1 % in the clean-clone CI run of commit e70163e), and a planted layout fault (`tests/faults/layout_centroid.patch`, one column of the array's pattern typed wrong, caught by LVS). Magic finds 3939 fF of wiring capacitance. The benches simulate `build/layout/sumtrim_int1.pex.spice`, Magic's extraction with each transistor's fingers joined into one instance (`layout/merge_fingers.py`), which signoff checks against the schematic and Magic's capacitance.

What the extraction moves: the schematic column from `signoff sim` runs with `--schematic` on commit e70163e, the extracted column from the clean-clone CI run of that commit (both 2026-12-26); `doc/extraction.rst` has the same table with the nodes:

| Row | Limit | schematic, tt / slow / fast | extracted, tt / slow / fast |
|---|---|---|---|
| settling error at 50 ns | ≤ 0.1 % | 0.0019 / 0.0089 / 0.0027 % | 0.0025 / 0.0049 / 0.0003 % |
| ota1 phase margin, differential | ≥ 60° | 84.6 / 100.2 / 73.5° | 72.2 / 86.7 / 62.2° |
| ota1 phase margin, CMFB | ≥ 60° | 80.2 / 74.2 / 83.2° | 71.3 / 62.9 / 75.2° |
| start-up common-mode error | ≤ 20 mV | 10.3 / 12.2 / 21.5 mV | 12.5 / 11.7 / 29.7 mV |
| power | ≤ 1.2 mW | 0.656 (tt) mW | 0.657 / 0.531 / 0.796 mW |
| transfer error at three DC inputs | ≤ 1 % FS | 0.10 % (tt) | 0.10 / 0.10 / 0.12 % |

ota1's stability bench (`benches/stb_ota1.py`) runs the whole modulator with CLK held in each phase state and breaks both loops in a copy of the first integrator's netlist, at the gates of the output stage's sources and of the input pair. The drawn core takes 11 to 14° from the differential loop and 8 to 11° from the CMFB loop. Its CMFB loop read 58.96° at slow until the two ph2 refresh gates on ota1's outputs were widened to 4u/8u (design notes, "ota1's CMFB margin on the drawn core"). The gain-curve and offset benches of ota1 and the stability benches of ota2 simulate `sumtrim_ota1` and `sumtrim_ota2` alone, so the extraction does not move them. The drawn block's schematic differs from that of commit d716fba: Cs1 and Ci1 are units, Ci1 has its bottom plate on the OTA output, Cr is one 2 µm unit, and the first integrator has no estimated wiring (design notes, "Drawing the first integrator").

## Model

`sumtrim/model.py` runs the loop one clock cycle at a time in units of full scale. The comparator decides on the held v2 with its offset, the second integrator steps by (Cs2a v1 - Cs2b y) / Ci2 through ota2's finite gain, and the first integrator's step is solved by charge conservation on its summing node with ota1's gain curve A(Vo) = A0 (1 - q2 Vo² - q4 Vo⁴), held flat beyond the span it was fitted over. The step then settles for t_int with ota1's slew rate and one pole at β GBW, and each integrator clips at the swing its block run shows. kT/C of every capacitor that leaves the first summing node, ota1's white and flicker noise, the mismatch of both sides and the trim array (bits 0 to 4 add, the inverted MSB subtracts when clear) enter at the input. Each term's in-band power is rated from its own injected sequence. A 16384-cycle run takes under a second.

The model bench (`benches/model.py`) makes its own block runs (`benches/blockruns.py`) through the run's header and netlist, so each corner and mismatch sample has its own parameters, and prints every parameter with its source. The noise figures are estimates, because ngspice has no periodic noise analysis.

| Parameter | Block run |
|---|---|
| Cs1, Ci1, Cr, the trim bits, Cs2a, Cs2b, Ci2 | AC admittance at 1 MHz of each cap_cmim group copied from the netlist the decks simulate (the extracted first integrator, `cells/sumtrim_int2.spice`, the trim array), under the run's header |
| Cp1 | AC into the summing nodes of the drawn first integrator in ph1, less Ci1 |
| A0, q2, q4, span, swing of ota1 | DC sweep of `sumtrim_ota1` with a loop that steps its output, fitted over ±0.4 V |
| A0 and swing of ota2 | DC sweep of `sumtrim_ota2` |
| GBW | ph2 loop of `sumtrim_ota1` with the integrator's measured loads (`benches/stb_loop.inc`), divided by the model's β |
| slew rate | 2 V differential step on Cs1 with Ci1 and the measured loads |
| t_int | phase generator alone, from DP rising to PH2 falling |
| ota1 noise | `.noise` of `sumtrim_ota1`, white plus flicker fitted over 10 Hz to 10 MHz |
| comparator offset | bisection over 16 single strobes of `sumtrim_comp` |
| full scale, trim swing, temperature | operating point of the fixture's references, and the header |

The terms below the signal at -6 dBFS over the five samples of each corner (`make demo` of commit 4fb06a0): kT/C 83.4 to 84.5 / 84.9 to 86.0 / 82.2 to 83.3 dB at tt / slow / fast, ota1 noise 81.3 to 82.4 / 82.2 to 83.3 / 80.7 to 81.8 dB, gain 110.5 to 113.1 dB, settling above 230 dB and no clipping. The ideal loop reads 74.1 dB and the worst run's parameters with the noise off 72.7 dB, so quantization noise sets the SNDR, as the architecture's budget expects. The settling term is far smaller than the transistor settling row shows, because one pole leaves out the loop's slow tail (design notes, "The model's settling").

`doc/distortion.rst` puts the closed-form third harmonic (Modeling Harmonic Distortion by the Effect of Finite and Nonlinear DC-Gain of the Op-Amp for Switched-Capacitor Sigma-Delta Modulators, chapter 4) beside the model's own noise-off run of 2^17 cycles. Every prediction misses by about 85 dB and is listed (pending rows `hd3_prediction` and `hd3_slope`), because the closed form takes the swing of an open integrator. `doc/gain_sweep.rst` sweeps A0 and q2 of the worst run: the SNDR falls 1 dB at A0 = 11 and HD3 stays under -88 dBc from A0 = 18, so ota1's fitted A0 of 799 is enough by a factor of about 44.

![The model's spectrum at the worst run](doc/model_spectrum.png)

## Results

Every figure below is from transistors except the model's SNDR. The netlist column says whether the row simulates the extracted first integrator (with every other block as schematic) or schematics only, with the kit's junction areas and estimated wire loads. Every row comes from the clean-clone CI run of commit e70163e (2026-12-26, SIGNOFF OPEN), the first with ota1's margins judged on the extracted first integrator, except the trimmed offset, the model's SNDR and the calibration logic's rows, whose runs are named in the table. `doc/datasheet.rst` is generated by `doc/datasheet.py` from the runs it names, with every row at every corner, its source and run, and the pending items. The trimmed offset comes from `signoff sim` of `trim/trim.toml` on the circuits of 7eee82d with the extracted first integrator, before the strobe was held in reset and at the former setting, all 60 of the row's runs (`doc/trim.rst`): seeds 1 to 16 at tt and 1 to 7 at slow and fast on commit 51130e3, the others by `make trim KEEP=doc/trim.rst` on commit 40f4c0d, both 2026-12-25.

| Row | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| first integrator settling error at 50 ns | ≤ 0.1 % | 0.0025 % | 0.0049 % | 0.0003 % | extracted | met |
| ota1 phase margin, differential | ≥ 60° | 72.2° | 86.7° | 62.2° | extracted | met |
| ota1 phase margin, CMFB | ≥ 60° | 71.3° | 62.9° | 75.2° | extracted | met |
| ota2 phase margin, differential | ≥ 60° | 85.9° | 94.4° | 79.1° | schematic | met |
| ota2 phase margin, CMFB | ≥ 60° | 73.8° | 66.4° | 77.6° | schematic | met |
| ota1 input offset before trim, 20 seeds | ≤ 15 mV | 2.80 mV (worst seed) | | | schematic | met |
| power | ≤ 1.2 mW | 0.657 mW | | | extracted | met |
| start-up common-mode error | ≤ 20 mV | 12.5 mV | 11.7 mV | 29.7 mV | extracted | missed at fast, pending |
| transfer error at three DC inputs | ≤ 1 % FS | 0.10 % | 0.10 % | 0.12 % | extracted | met |
| SNDR on transistors, 2048 cycles | ≥ 60 dB | 81.75 dB | | | extracted | met |
| offset after trim, 20 seeds | ≤ 3 mV | 1.12 mV (19 of 20 seeds) | 1.26 mV (19 of 20 seeds) | 1.26 mV (20 seeds) | extracted | all 60 runs; tt seed 18 and slow seed 7 stopped, which fails the row; pending for cost |
| model against transistors, 200-cycle sinc2 mean at -0.4, 0, +0.4 FS | ≤ 0.5 % FS | 0.080 % | | | model fed by block runs; extracted first integrator | met |
| SNDR, model, worst of 5 samples | ≥ 70 dB | 71.35 dB | 71.59 dB | 71.62 dB | model fed by block runs on the extracted first integrator (`make demo` of 4fb06a0) | met; the 76 dB stretch is missed (best run 74.67 dB) |
| calibration code against the best code, 11 offsets | ≤ 1 LSB | 1 LSB | | | logic in Icarus around the model (CI run of 038b695) | met, at the limit |
| time from reset to the final code | ≤ 500 µs | 213.19 µs | | | logic in Icarus around the model (CI run of 038b695) | met |
| unknown outputs after reset | 0 | 0 | | | logic in Icarus (CI run of 038b695) | met |
| routing violations; setup and hold slack, slow and fast, 5 % derate | 0; ≥ 0 ns | 0; 19.12 / 0.338 ns slow, 19.64 / 0.111 ns fast | | | OpenROAD flow (CI run of 038b695) | met |

The transistor SNDR is 81.75 dB at -6.04 dBFS, with a Hann window, the tone at bin 5 of 2048, band bins up to 62.5 kHz and 48 lead-in cycles dropped, from the spectrum bench in the clean-clone CI run of commit e70163e (2026-12-26, at tt on the extracted first integrator, 2096 cycles at the adopted setting, no stop). `doc/spectrum_tt.png` is drawn by `benches/spectrum_post.py` from the bitstream of that run. Devices are silent in ngspice's transient, so this spectrum holds no device noise: its noise floor is quantization and the solver's error. A 2048-cycle spectrum has only a dozen noise bins in band, so its SNDR is one draw from a wide spread: two runs whose bits part differ by up to 8.2 dB 99 times in 100 (design notes, "Spread of parted runs"). The earlier figures, 74.43 dB on commit f900a6d before ota1's output-side refresh gates were widened, 74.65 dB on commit 7eee82d and 71.78 dB on the schematics of commit 0f8990d, came from earlier circuits.

The project's own rows in the CI run of e70163e, at tt / slow / fast: phase gap 4.61 / 6.20 / 3.81 ns and bottom-plate delay 3.16 / 4.64 / 2.43 ns (at least 1.5 and 1 ns), comparator decision 0.58 / 1.49 / 0.37 ns with no wrong decision, worst rail excursion of the phase generator and comparator 116.0 / 131.2 / 120.3 mV (at most 200 mV; at slow the strobe, 102.4 mV before it was held in reset). Two stretch rows are printed and missed: A0 of the first OTA from its gain curve is 813 / 810 / 776 against 1000, and a 2u/4u gate at VCM has 2.35 kΩ / 48.6 kΩ / 0.84 kΩ against 5 kΩ. The drawn block's own settling row in `signoff/sumtrim_int1.toml` runs the same step on the same netlist alone, with ideal phases and its neighbours' loads, because kind analog judges a row only when every block of its deck is drawn; `signoff run signoff/sumtrim_int1.toml` ends SIGNOFF PASS (CI run of e70163e).

## CPU cost and CI time

Nine tenths of the simulation time is the evaluation of the transistors, every one of them at every Newton iteration, so the cost of a cycle is counted in device-iterations: PSP transistors times Newton iterations. One diverged Newton attempt ends an ngspice run, so the long benches (spectrum, transfer, agreement and trim) advance the modulator in segments of 32 cycles through `benches/segments.py`. Each segment starts from every node's voltage kept at the end of the last one. A segment that stops is run again from that state at the safe setting up to the cycle after the stop, then with the safe setting and a 0.25 ns maximum step, and only then does the bench fail. A stop therefore costs time and not the run, and the benches use a cheaper setting that was adopted on its figures: gear with trtol 15 and reltol 1.5e-3, the time marks of `benches/marks.inc` and a 5 ns maximum step. The safe setting is gear with a charge tolerance of 1e-16 C, which every clocked bench used before and the power and start-up benches still use. Each long bench prints its cost beside its figures, and `SUMTRIM_SETTING=safe` runs it at the safe setting instead.

| Setting | Newton iterations a cycle, tt / slow / fast | Device-iterations a cycle, tt | Points a cycle, accepted + rejected, tt | CPU a cycle, tt | Segments rerun a thousand cycles | Runs |
|---|---|---|---|---|---|---|
| adopted | 812 / 826 / 805 (spectrum 808) | 237,000 (spectrum 236,000) | 204 + 23 | 2.01 s (spectrum 1.88 s) | 0 (no stop in 5072 cycles) | clean-clone CI run of f900a6d: transfer at three corners, spectrum and agreement at tt |
| safe | 2112 / 2338 / 2018 | 617,000 | 475 + 170 | 5.00 s | 0 (no stop in 2232 cycles) | `SUMTRIM_SETTING=safe signoff sim` of the transfer bench at three corners on commit fad06d9, 2026-12-26 |

CPU times move with the load: the adopted setting's transfer runs shared the 8 cores with the rest of CI, its spectrum ran alone for the last half of its run, and the safe setting's runs shared them with 10 to 17 other simulations. Iterations and points do not move. On 292 transistors the adopted setting costs about 236,000 device-iterations a cycle at tt, reruns included, within the 260,000 that CI's time allows but above the 200,000 aimed at, and 2.6 times fewer Newton iterations than the safe setting. It ran 7,500 cycles without a stop after its last change: 5072 in that CI run, 2304 in six trim runs (two seeds at each corner, `signoff sim` of `trim/trim.toml` on commit 7632a1f) and 120 in the parting bench.

The clean-clone CI run of commit e1e435b (2026-12-26), with nothing else running on the machine, took 4247 s (70.8 minutes) for `signoff run signoff/sumtrim.toml` and 189.6 core-minutes of CPU (SIGNOFF OPEN, 24 of 26 spec items, faults 3 of 3), 23 s for `signoff/sumtrim_int1.toml` (SIGNOFF PASS) and 4303 s for `.ci/run`. The spectrum bench set it: it ran from the first two minutes to 66 minutes into the run (1.87 s of CPU a cycle), while the transfer and agreement benches ended 22 to 25 minutes into it. The same figures came from the clean-clone CI run of commit e70163e, which took 5059 s and 267.8 core-minutes because other simulations of this work shared the machine for about 40 of its minutes, so the time leaves little room for any other load. That is within the 75 minutes on 8 cores, over the 30-minute aim (pending row `ci_time`); a machine with two cores needs at least about 95 minutes for the 190 core-minutes, within CI's 120.

The settings tried, the integration check against the safe setting, the spread of each figure between parted runs and the figures at both settings are in the design notes ("The adopted setting", "Spread of parted runs" and "Figures at both settings"), and the record before the restartable runs is under "Cost before the restartable runs".

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Magic, Netgen, KLayout's Python module in `$PYTHON_EXE` and the sign-off tool `signoff`, which this project uses but does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, runs pytest, builds the layout (`make layout`) and runs `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the first integrator in Magic (`build/layout/sumtrim_int1.gds`), extracts it with `signoff extract` and writes the benches' netlist `build/layout/sumtrim_int1.pex.spice` |
| `make layout-png` | draws `doc/sumtrim_int1_layout.png` from the built layout |
| `make demo` | runs the model bench at tt, slow and fast with five samples each through `signoff sim` of `demo/demo.toml` and draws the worst run's spectrum, `build/demo/model_spectrum.png`: 47 s on 8 cores once the layout is built (2026-12-25) |
| `make model-docs` | runs `make demo`, then writes `doc/distortion.rst`, `doc/gain_sweep.rst` and `doc/model_spectrum.png` from its runs: 108 s on 8 cores (2026-12-25) |
| `make spectrum` | runs the transistor spectrum bench at tt through `signoff sim` of `signoff/sumtrim.toml`, as CI does (66 minutes of one core in the CI run of f900a6d), and draws `build/spectrum/spectrum_tt.png` |
| `make setting` | runs the restart, parting and spread benches of `setting/setting.toml` at tt, slow and fast, and the restart at two mismatch samples: the adopted setting's checks against the safe one; the restart bench's 180 cycles at the safe setting are its longest part (5.0 and 5.7 s of CPU a cycle at tt and slow in `signoff sim` on commit 7632a1f) |
| `make trim` | runs the trim bench for 20 seeds at tt, slow and fast through `signoff sim` of `trim/trim.toml` on 8 workers and writes `doc/trim.rst`, about 13 core-hours at the adopted setting by its cost a cycle in the CI run of f900a6d (about 100 minutes on 8 cores, not yet timed); `make trim KEEP=doc/trim.rst` keeps the runs that table lists and simulates only the others; a run that stops is listed and fails the target |
| `make cosim` | runs `sumtrim_cal` through d_cosim on the transistor modulator for the worst seed of the trim table at tt, slow and fast, side by side on three cores, and writes `doc/cosim.rst`: 7309 s on commit d43ad5e (2026-12-25, with CI sharing the machine for its first 57 minutes; 6946 s on the tree of 73bb13a) |
| `make flow-png` | runs the OpenROAD flow into `build/flow` and draws `doc/sumtrim_cal_routed.png`: 109 s on 2 cores (2026-12-25) |
| `make crossings` | runs each block's shortest bench at the crossings of the supply, temperature and passive corners (`doc/crossings.rst`), 3 minutes 29 seconds on 8 cores (commit e70163e, 2026-12-26); it exits non-zero while start-up misses at fast transistors and slow passives |
| `signoff sim signoff/sumtrim.toml BENCH --corner tt` | runs one bench at one corner while you work |

`make test` takes about 72 minutes on 8 cores (4303 s in the clean-clone CI run of e1e435b).

The model and the measurement code are in `sumtrim/` (the model, the closed-form distortion, bitstream reading, SNDR, sinc2 mean, gain-curve fit, netlist switch listing, rail excursion) and is tested by `python3 -m pytest`. Python 3.11 with numpy, scipy, matplotlib and pytest is used, as `requirements.txt` lists.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run that covers each case.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `doc/datasheet.rst`: ports, operating range, every row at every corner with its source and run, the pending items and plots (`doc/datasheet_*.png`), generated by `doc/datasheet.py`.
- `doc/crossings.rst`: the block benches at the crossings of the ranges.
- `doc/cosim.rst`: the calibration logic on the transistor modulator through d_cosim, generated by `doc/cosim_table.py`.
- `doc/distortion.rst`: the closed-form third harmonic against the model, generated by `doc/distortion_table.py`.
- `doc/gain_sweep.rst` and `doc/gain_sweep.png`: the model's SNDR and HD3 against A0 and q2, generated by `doc/gain_sweep.py`.
- `doc/model_spectrum.png`: the model's spectrum at the worst run of `make demo`, drawn by `benches/demo.py`.
- `doc/trim.rst`: every run of the trim bench, with the commit each ran at (`make trim` runs all 60), generated by `doc/trim_table.py` from the run folders and, with KEEP, the rows of the table it keeps.
- `doc/spectrum_tt.png`: the transistor spectrum at tt, drawn by `benches/spectrum_post.py`.
- `doc/extraction.rst`: what the extraction of the first integrator moves, schematic and extracted side by side.
- `doc/sumtrim_int1_layout.png`: the first integrator's layout, drawn by `doc/layout_png.py`.
