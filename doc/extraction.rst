What the extraction moves
=========================

The first integrator is drawn by ``layout/sumtrim_int1.tcl`` and simulated
from its extraction (capacitance only, Magic through ``signoff extract``,
with each transistor's fingers joined by ``layout/merge_fingers.py``). The
schematic column comes from ``signoff sim`` runs with ``--schematic`` on
commit e70163e (2026-12-26), which simulate ``cells/sumtrim_int1.spice``
with no estimated wiring; the extracted column comes from the clean-clone CI
run of the same commit. Every other block is its schematic in both.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, tt / slow / fast
     - Extracted, tt / slow / fast
     - What moved
   * - settling error at 50 ns
     - ≤ 0.1 %
     - 0.0019 / 0.0089 / 0.0027 %
     - 0.0025 / 0.0049 / 0.0003 %
     - both far inside the row; why the extracted error is the smaller at
       slow and fast was not studied
   * - ota1 phase margin, differential
     - ≥ 60°
     - 84.6 / 100.2 / 73.5°
     - 72.2 / 86.7 / 62.2°
     - 11 to 14 degrees less, from the drawn core's capacitance, largest on
       the outputs, the summing nodes and the first-stage outputs (134 and
       148 fF); which of them costs most was not studied
   * - ota1 phase margin, CMFB
     - ≥ 60°
     - 80.2 / 74.2 / 83.2°
     - 71.3 / 62.9 / 75.2°
     - 8 to 11 degrees less: in ph2 the refresh branch lags on the wiring of
       its output-side plate and the CMFB node; before its output-side gates
       were widened it read 58.96° at slow (design notes, "ota1's CMFB
       margin on the drawn core")
   * - start-up common-mode error at cycle 16
     - ≤ 20 mV
     - 10.3 / 12.2 / 21.5 mV
     - 12.5 / 11.7 / 29.7 mV
     - the worst node is a summing node of the second integrator at tt and
       fast and the first integrator's output at slow; before the vss
       shields the first integrator's summing nodes read 21.6 mV at tt
       (design notes, "Clocks coupling into the OTA")
   * - power
     - ≤ 1.2 mW
     - 0.656 mW (tt)
     - 0.657 / 0.531 / 0.796 mW
     - nothing: the wiring carries no DC current
   * - transfer error at three DC inputs
     - ≤ 1 % FS
     - 0.10 % (tt)
     - 0.10 / 0.10 / 0.12 %
     - nothing beyond a step of the 200-cycle means

Both of ota1's loops are judged on the extraction (``benches/stb_ota1.py``):
the bench runs the whole modulator with the clock held in each phase state,
and breaks the loops at the sources' and the input pair's gates in a copy of
the extracted netlist.

The drawn block's own row in ``signoff/sumtrim_int1.toml`` runs the same
step on the extraction alone (``benches/settle_int1.sp``: ideal phases with
the phase generator's edges, the second integrator's sampling capacitor and
the trim array as loads) and read 0.0024 / 0.0018 / 0.0002 % in that CI run.

Not moved: ota2's phase margins, the first OTA's gain curve and its offset
before trim are benches of ``sumtrim_ota1`` and ``sumtrim_ota2`` alone,
schematics with estimated wiring, which the layout does not enter. The first
OTA's gain bench reads A0 = 813 / 810 / 776 in that CI run.

The wiring that Magic finds, 3.9 pF in all: 46 fF between v1n and v1p, 20 fF
between summ and sump, 5 fF between x1m and x1p, 35 fF from each summing
node to the other side's Cs1 top plate (in ph2 the other summing node), and
48 fF from topp to v1p. The first OTA's high-impedance nodes couple almost
only to vss (x1p 88 fF, x1m 95 fF, cmfb 78 fF, cmr 74 fF) through their
shields. The refresh capacitors' output-side plates carry 85 fF (ap) and
83 fF (am), 23 fF of ap's to Cs1's bottom plate botp.
