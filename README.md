# sumtrim

sumtrim is a second-order switched-capacitor delta-sigma modulator for the baseband of a zero-IF receiver on IHP SG13G2. It samples at 8 MHz with an oversampling ratio of 64 (a 62.5 kHz band) and is designed for 70 dB SNDR. At start-up it shorts its input to common mode and trims its own input offset with a 6-bit capacitor array at the first summing nodes. Every analog block is hand-written SPICE on sg13_lv MOS, cap_cmim and rppd, simulated in ngspice with the kit's models.

The whole modulator exists at transistor level and converts, and its first integrator is drawn: `layout/sumtrim_int1.tcl` places the kit's Magic device generators and wires them, the layout is DRC- and LVS-clean, and every row of the modulator simulates its extraction (capacitance only) in CI. Every binding row that CI runs on transistors is met at every corner that the row names, except start-up at the fast corner (30.0 mV on the extracted layout against 20 mV), and the stretch rows are printed and missed. Every clocked bench is a plain ngspice deck with one integration setting, gear with a charge tolerance of 1e-16 C. With it a cycle of the modulator's 290 transistors costs about 622,000 device-iterations at tt, about what it cost with the first integrator's schematic, so the 2096-cycle spectrum needs about two hours and stays outside CI (`make spectrum`). On the extracted layout the spectrum bench (`make demo` of commit 7eee82d, when that target ran it) read 74.6 dB SNDR for a -6 dBFS tone at tt (`doc/spectrum_tt.png`), met outside CI. Three attempts at a cheaper cycle are recorded in `doc/design_notes.rst`, and none is adopted. All 60 runs of the trimmed-offset row ran outside CI on the extracted first integrator (`doc/trim.rst`): the 58 that finished read at most 1.26 mV against 3 mV, and two, tt seed 18 and slow seed 7, stopped the solver at the clock's rising edge, which fails the row. The Python model of errors and noise (`sumtrim/model.py`) takes every parameter from block runs that its bench makes at the same corner and mismatch sample, and reads 71.35 dB at worst against 70 dB over five samples at tt, slow and fast (`make demo` of commit 4fb06a0), so the binding SNDR row is met; the 76 dB stretch row is missed. The calibration logic `sumtrim_cal` (`rtl/sumtrim_cal.sv`) trims the model within one code of the best code in 213 µs, has no unknown output after reset in Icarus, and routes through the kit's OpenROAD flow with no violation and positive slack at its slow and fast corners. `doc/datasheet.rst` gathers every row. What is not met or not built is listed in `signoff/pending`, which CI prints, and the rows pending for cost block a sign-off.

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
| `cells/sumtrim_phases.spice` | non-overlapping phases from one-sided RC delays of rppd and cap_cmim, delayed phases, DAC steering through pass gates, strobe from the phase 1 start gate |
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
| RST | input | high holds both summing nodes at VCMI, shorts the outputs of each integrator to each other and the first-stage outputs of each OTA, and sets the middle nodes of trim bit 0 to VCM, while the CMFB keeps running |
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

`signoff/sumtrim_int1.toml` (kind analog) holds the drawn block alone: DRC with the kit's KLayout rules (clean), LVS against `cells/sumtrim_int1.spice` with netgen (133 devices and 31 ports match), the extraction, the settling row on the extracted block alone at three corners (`benches/settle_int1.sp`: ideal phases with the phase generator's edges, the second integrator's and trim array's loads; 0.0023 / 0.0028 / 0.0002 % against 0.1 %, `signoff sim` of 2026-12-25), and a planted layout fault (`tests/faults/layout_centroid.patch`, one column of the array's pattern typed wrong, caught by LVS). Magic finds 3926 fF of wiring capacitance. The benches simulate `build/layout/sumtrim_int1.pex.spice`, Magic's extraction with each transistor's fingers joined into one instance (`layout/merge_fingers.py`), which signoff checks against the schematic and Magic's capacitance.

What the extraction moves, from `signoff sim` runs of each bench at each corner on the tree of this commit (2026-12-24); `doc/extraction.rst` has the same table with the nodes:

| Row | Limit | schematic, tt / slow / fast | extracted, tt / slow / fast |
|---|---|---|---|
| settling error at 50 ns | ≤ 0.1 % | 0.0061 / 0.0097 / 0.0054 % | 0.0024 / 0.0040 / 0.0004 % |
| start-up common-mode error | ≤ 20 mV | 10.6 / 11.9 / 23.1 mV | 12.6 / 11.1 / 30.0 mV |
| power | ≤ 1.2 mW | 0.656 (tt) mW | 0.657 / 0.531 / 0.795 mW |
| transfer error at three DC inputs | ≤ 1 % FS | 0.10 % (tt) | 0.08 / 0.08 / 0.12 % |

The block alone (`benches/settle_int1.sp`, the drawn block's own row) reads 0.0023 / 0.0028 / 0.0002 % on the extraction (`signoff sim`, 2026-12-25), against the 0.0024 / 0.0040 / 0.0004 % above among its real neighbours.

The OTAs' stability, gain-curve and offset benches simulate `sumtrim_ota1` and `sumtrim_ota2` alone, so the extraction does not move them. The drawn block's schematic differs from that of commit d716fba: Cs1 and Ci1 are units, Ci1 has its bottom plate on the OTA output, Cr is one 2 µm unit, and the first integrator has no estimated wiring (design notes, "Drawing the first integrator").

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

Every figure below is from transistors except the model's SNDR. The netlist column says whether the row simulates the extracted first integrator (with every other block as schematic) or schematics only, with the kit's junction areas and estimated wire loads. The rows on the extracted first integrator come from `signoff sim` runs of each bench at each corner on the tree of commit 7eee82d (2026-12-24, see Layout); its clean-clone CI run and those of commits 1575937 and a96bcb8 read the same figures. The rows that simulate a block alone come from the bench runs of the CI run of commit 5f5fd64 on a clean clone (2026-12-24, SIGNOFF OPEN), on the same OTA, comparator and phase-generator schematics; the first OTA's phase margins and gain curve were run again on this commit's tree with the same figures. `doc/datasheet.rst` is generated by `doc/datasheet.py` from the runs it names, with every row at every corner, its source and run, and the pending items. The trimmed offset comes from `signoff sim` of `trim/trim.toml` on the circuits of 7eee82d with the extracted first integrator, all 60 of the row's runs (`doc/trim.rst`): seeds 1 to 16 at tt and 1 to 7 at slow and fast on commit 51130e3, the others by `make trim KEEP=doc/trim.rst` on commit 40f4c0d, both 2026-12-25.

| Row | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| first integrator settling error at 50 ns | ≤ 0.1 % | 0.0024 % | 0.0040 % | 0.0004 % | extracted | met |
| ota1 phase margin, differential | ≥ 60° | 78.6° | 89.8° | 68.2° | schematic | met |
| ota1 phase margin, CMFB | ≥ 60° | 80.3° | 70.9° | 83.2° | schematic | met |
| ota2 phase margin, differential | ≥ 60° | 85.9° | 94.4° | 79.1° | schematic | met |
| ota2 phase margin, CMFB | ≥ 60° | 73.8° | 66.4° | 77.6° | schematic | met |
| ota1 input offset before trim, 20 seeds | ≤ 15 mV | 2.80 mV (worst seed) | | | schematic | met |
| power | ≤ 1.2 mW | 0.657 mW | | | extracted | met |
| start-up common-mode error | ≤ 20 mV | 12.6 mV | 11.1 mV | 30.0 mV | extracted | missed at fast, pending |
| transfer error at three DC inputs | ≤ 1 % FS | 0.08 % | 0.08 % | 0.12 % | extracted | met |
| SNDR on transistors, 2048 cycles | ≥ 60 dB | 74.6 dB | | | extracted (spectrum bench, `make demo` of 7eee82d) | met outside CI, pending for cost |
| offset after trim, 20 seeds | ≤ 3 mV | 1.12 mV (19 of 20 seeds) | 1.26 mV (19 of 20 seeds) | 1.26 mV (20 seeds) | extracted | all 60 runs; tt seed 18 and slow seed 7 stopped, which fails the row; pending for cost |
| model against transistors, 200-cycle sinc2 mean at -0.4, 0, +0.4 FS | ≤ 0.5 % FS | 0.060 % | | | model fed by block runs; extracted first integrator (CI run of a96bcb8) | met |
| SNDR, model, worst of 5 samples | ≥ 70 dB | 71.35 dB | 71.59 dB | 71.62 dB | model fed by block runs on the extracted first integrator (`make demo` of 4fb06a0) | met; the 76 dB stretch is missed (best run 74.67 dB) |
| calibration code against the best code, 11 offsets | ≤ 1 LSB | 1 LSB | | | logic in Icarus around the model (CI run of 038b695) | met, at the limit |
| time from reset to the final code | ≤ 500 µs | 213.19 µs | | | logic in Icarus around the model (CI run of 038b695) | met |
| unknown outputs after reset | 0 | 0 | | | logic in Icarus (CI run of 038b695) | met |
| routing violations; setup and hold slack, slow and fast, 5 % derate | 0; ≥ 0 ns | 0; 19.12 / 0.338 ns slow, 19.64 / 0.111 ns fast | | | OpenROAD flow (CI run of 038b695) | met |

The transistor SNDR is 74.65 dB at -6.04 dBFS, with a Hann window, the tone at bin 5 of 2048, band bins up to 62.5 kHz and 48 lead-in cycles dropped, from `make demo` on commit 7eee82d, which then ran the spectrum bench (2026-12-25, the spectrum bench through `signoff sim` at tt on the extracted first integrator, 2096 cycles, no stop, with the CI run of that commit sharing the machine for its last hour). `doc/spectrum_tt.png` is drawn by `benches/spectrum_post.py` from the bitstream of that run. The earlier figure, 71.78 dB, was from the schematics of commit 0f8990d, before the present phase generator.

The project's own rows in the CI run of 5f5fd64, at tt / slow / fast: phase gap 4.61 / 6.20 / 3.81 ns and bottom-plate delay 3.16 / 4.64 / 2.43 ns (at least 1.5 and 1 ns), comparator decision 0.58 / 1.48 / 0.37 ns with no wrong decision, worst rail excursion of the phase generator and comparator 116.5 / 102.4 / 120.2 mV (at most 200 mV). Two stretch rows are printed and missed: A0 of the first OTA from its gain curve is 813 / 810 / 776 against 1000 (the same on this commit's tree), and a 2u/4u gate at VCM has 2.35 kΩ / 48.6 kΩ / 0.84 kΩ against 5 kΩ. The drawn block's own settling row in `signoff/sumtrim_int1.toml` runs the same step on the same netlist alone, with ideal phases and its neighbours' loads, because kind analog judges a row only when every block of its deck is drawn; `signoff run signoff/sumtrim_int1.toml` ends SIGNOFF PASS (2026-12-25).

## CPU cost and CI time

Nine tenths of the simulation time is the evaluation of the transistors, every one of them at every Newton iteration, so the cost of a cycle is counted in device-iterations: PSP transistors times Newton iterations. The spectrum bench must stay under about 260,000 of them a cycle at tt for the whole signoff run to fit 75 minutes in CI. The figures below come from scratch runs of the modulator fixture at one DC input, 48 cycles after reset, with five to nine simulations sharing the 8 cores (2026-12-24, design notes, "Short steps only at the edges" and "Fingers as devices"); CPU times from different batches are comparable only roughly.

| Circuit and setting | PSP | Newton iterations a cycle, tt / slow | Points a cycle, accepted + rejected, tt | Device-iterations a cycle, tt / slow | CPU a cycle, tt / slow | Stops |
|---|---|---|---|---|---|---|
| first integrator drawn and extracted (the benches' netlist), chgtol 1e-16 | 290 | 2146 / 2328 | 480 + 174 | 622,000 / 675,000 | 4.10 / 5.62 s | one in 12,133 cycles at tt, one in 10,028 at slow and none in 10,062 at fast, each stop in a trim run (design notes, "Stops on the extracted netlist") |
| first integrator's schematic of this commit, chgtol 1e-16 | 290 | 2111 / 2325 | 462 + 172 | 612,000 / 674,000 | 3.49 / 4.83 s | none in the `--schematic` runs of the settling, start-up, power and transfer benches listed in `doc/extraction.rst`; one stop at tt (power bench, cycle 7) with the common-mode resistors at a tenth of their value (design notes, "Drawing the first integrator") |
| circuits of commit d716fba, chgtol 1e-16 | 290 | 2122 / 2330 | 465 + 175 | 615,000 / 676,000 | 3.72 / 4.22 s | none in the CI run of 5f5fd64 (power, start-up, settling and transfer benches) |
| trial circuit, chgtol 1e-16 | 270 | 2007 / 2227 | 444 + 162 | 542,000 / 601,000 | 3.14 / 3.73 s | stopped at tt in cycle 3 of the power and transfer benches (CI run of dc9d257) |
| first attempt: trial circuit, time marks, default chgtol, trtol 12 | 270 | 945 / 985 | 209 + 42 | 255,000 / 266,000 | 1.49 / 1.59 s | 3 in the 60 trim runs (22,031 cycles), none in 2000 screening cycles |
| second attempt: more marks after the decision | 270 | 1011 / 1058 | 235 + 41 | 273,000 / 286,000 | 1.95 / 2.11 s | not counted |

The first attempt's stops by corner, from the 60 trim runs: none in 7700 cycles at tt, one in 7320 cycles at slow and two in 7011 cycles at fast. Adoption needs none in 10,000 cycles at tt and 5,000 at slow and at fast, so the benches keep chgtol 1e-16.

On the extracted first integrator the count starts again. Before the CI run of commit 7eee82d, the runs of the power, start-up and transfer benches at each corner, a 48-cycle cost run at tt and at slow, and three 250-cycle runs at each corner ran 1670 cycles at tt, 1670 at slow and 1622 at fast without a stop (2026-12-24); that CI run added 872 cycles at tt and 760 at slow and at fast, and `make demo` of that commit 2096 at tt with its tone, none stopping. Then 30 trim runs of 384 cycles (`signoff sim` of `trim/trim.toml` on commit 51130e3, 2026-12-25, `doc/trim.rst`) ran 16 at tt and 7 at slow and at fast: one stopped, slow seed 7 in cycle 302 at the clock's rising edge. `make trim KEEP=doc/trim.rst` on commit 40f4c0d (2026-12-25) ran the other 30, 4 at tt and 13 at slow and at fast, eight at a time on the 8 cores in 91 minutes; a run that finished took 1369 to 1399 s at tt, 1405 to 1522 s at slow and 1151 to 1279 s at fast, about 3.6 / 3.8 / 3.1 s a cycle with eight runs sharing the machine. One stopped, tt seed 18 in cycle 199, again at the clock's rising edge. In all: one stop in 12,133 cycles at tt, one in 10,028 at slow and none in 10,062 at fast, against none in 10,000 at tt and 5,000 at slow and at fast that adoption asks, so chgtol 1e-16 is not adopted either; it stays the benches' setting because no other setting has run as far (design notes, "Stops on the extracted netlist").

The clean-clone CI run of commit 5f5fd64 (2026-12-24), on the schematics, took 2988 s for the whole signoff run and 2996 s for `.ci/run`, set by the transfer bench at slow (about 50 minutes on one core). For about 40 minutes two scratch simulations outside CI shared the machine with it. With the extracted first integrator the transfer bench took 3642 s at slow, 3259 s at tt and 3104 s at fast in `signoff sim` runs with eight to ten simulations sharing the machine (2026-12-24). In the clean-clone CI run of commit 7eee82d (2026-12-25), with `make demo` sharing the machine throughout, `signoff run signoff/sumtrim.toml` took 3868 s (SIGNOFF OPEN), set by the transfer bench at slow, and `.ci/run` about 73 minutes in all, within the 75 minutes but with little margin; that run ended SIGNOFF FAIL in `signoff/sumtrim_int1.toml`, whose settling row was met but needed every block of its deck drawn; the row now runs on the block alone (design notes, "The drawn block's own row"). The clean-clone CI run of commit 1575937 (2026-12-25), with nothing else on the machine, took 2687 s for `signoff run signoff/sumtrim.toml` (SIGNOFF OPEN; the transfer bench 2681 s at slow, 2430 s at tt and 2311 s at fast), 13 s for `signoff/sumtrim_int1.toml` (SIGNOFF PASS) and 2712 s for `.ci/run`. That is over the 30-minute aim (pending row `ci_time`), and the spectrum bench would add about two hours of one core, which CI cannot hold. The clean-clone CI run of commit ddb0908 (2026-12-25), with nothing else on the machine, took 2541 s for `signoff run signoff/sumtrim.toml` (SIGNOFF OPEN, the same figures), 14 s for `signoff/sumtrim_int1.toml` (SIGNOFF PASS) and 2571 s for `.ci/run`. The clean-clone CI run of commit 038b695 (2026-12-25), the first with the calibration logic's benches and flow, took 2907 s for `signoff run signoff/sumtrim.toml` (SIGNOFF OPEN, every row met but those pending), 14 s for `signoff/sumtrim_int1.toml` (SIGNOFF PASS) and 2937 s for `.ci/run`, with the three `make cosim` runs sharing the machine throughout; the flow bench took about 3.5 minutes and the `cal` and `reset` benches under a minute. The clean-clone CI run of commit a96bcb8 (2026-12-25), the first with the model and agreement benches, took 2796 s for `signoff run signoff/sumtrim.toml` (SIGNOFF OPEN), 14 s for `signoff/sumtrim_int1.toml` (SIGNOFF PASS) and 2826 s for `.ci/run`, with one to four scratch simulations of other work sharing the machine. The transfer bench at slow set it (2668 s). The agreement bench took 2438 s at tt, 19 s of block runs and one transistor run of 744 cycles without a stop, and each of the model bench's 15 runs took 15 to 20 s. The whole run is about 190 core-minutes, so a machine with two cores would need about 95 minutes, over CI's 75 (pending row `ci_time`). The clean-clone CI run of commit d43ad5e (2026-12-25), the first after all 60 trim runs, took 3359 s for `signoff run signoff/sumtrim.toml` (SIGNOFF OPEN, 23 of 26 spec items, the same open items; faults 3 of 3), 13 s for `signoff/sumtrim_int1.toml` (SIGNOFF PASS) and 3391 s for `.ci/run`, with the three runs of `make cosim` sharing the machine throughout; the transfer bench at slow took 3168 s and the agreement bench 2924 s.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Magic, Netgen, KLayout's Python module in `$PYTHON_EXE` and the sign-off tool `signoff`, which this project uses but does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, runs pytest, builds the layout (`make layout`) and runs `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the first integrator in Magic (`build/layout/sumtrim_int1.gds`), extracts it with `signoff extract` and writes the benches' netlist `build/layout/sumtrim_int1.pex.spice` |
| `make layout-png` | draws `doc/sumtrim_int1_layout.png` from the built layout |
| `make demo` | runs the model bench at tt, slow and fast with five samples each through `signoff sim` of `demo/demo.toml` and draws the worst run's spectrum, `build/demo/model_spectrum.png`: 47 s on 8 cores once the layout is built (2026-12-25) |
| `make model-docs` | runs `make demo`, then writes `doc/distortion.rst`, `doc/gain_sweep.rst` and `doc/model_spectrum.png` from its runs: 108 s on 8 cores (2026-12-25) |
| `make spectrum` | runs the transistor spectrum bench at tt through `signoff sim` of `spectrum/spectrum.toml` (about two hours of one core) and draws `build/spectrum/spectrum_tt.png` |
| `make trim` | runs the trim bench for 20 seeds at tt, slow and fast through `signoff sim` of `trim/trim.toml` on 8 workers and writes `doc/trim.rst`, about three hours with the present setting (30 runs took 91 minutes, 2026-12-25); `make trim KEEP=doc/trim.rst` keeps the runs that table lists and simulates only the others; a run that stops is listed and fails the target |
| `make cosim` | runs `sumtrim_cal` through d_cosim on the transistor modulator for the worst seed of the trim table at tt, slow and fast, side by side on three cores, and writes `doc/cosim.rst`: 7309 s on commit d43ad5e (2026-12-25, with CI sharing the machine for its first 57 minutes; 6946 s on the tree of 73bb13a) |
| `make flow-png` | runs the OpenROAD flow into `build/flow` and draws `doc/sumtrim_cal_routed.png`: 109 s on 2 cores (2026-12-25) |
| `make crossings` | runs each block's shortest bench at the crossings of the supply, temperature and passive corners (`doc/crossings.rst`), 2 minutes 8 seconds on 8 cores (2026-12-25); it exits non-zero while start-up misses at fast transistors and slow passives |
| `signoff sim signoff/sumtrim.toml BENCH --corner tt` | runs one bench at one corner while you work |

`make test` takes about 75 minutes on 8 cores.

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
