What the extraction moves
=========================

The first integrator is drawn by ``layout/sumtrim_int1.tcl`` and simulated
from its extraction (capacitance only, Magic through ``signoff extract``,
with each transistor's fingers joined by ``layout/merge_fingers.py``). The
figures below come from ``signoff sim`` runs of each bench at each corner on
the tree of the commit that drew it (2026-12-24): the schematic column with
``--schematic``, which simulates ``cells/sumtrim_int1.spice`` with no
estimated wiring, the extracted column without it. Every other block is its
schematic in both. The clean-clone CI run of that commit runs the extracted
column again.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, tt / slow / fast
     - Extracted, tt / slow / fast
     - What moved
   * - settling error at 50 ns
     - ≤ 0.1 %
     - 0.0061 / 0.0097 / 0.0054 %
     - 0.0024 / 0.0040 / 0.0004 %
     - both far inside the row; why the extracted error is the smaller was
       not studied
   * - start-up common-mode error at cycle 16
     - ≤ 20 mV
     - 10.6 / 11.9 / 23.1 mV
     - 12.6 / 11.1 / 30.0 mV
     - the worst node is a summing node of the second integrator at tt and
       fast (12.6 and 30.0 mV) and its output at slow; before the vss
       shields the first integrator's summing nodes read 21.6 mV at tt
       (design notes, "Clocks coupling into the OTA")
   * - power
     - ≤ 1.2 mW
     - 0.656 mW (tt)
     - 0.657 / 0.531 / 0.795 mW
     - nothing: the wiring carries no DC current
   * - transfer error at three DC inputs
     - ≤ 1 % FS
     - 0.10 % (tt)
     - 0.08 / 0.08 / 0.12 %
     - at tt the 200-cycle means move by 0.0002 of full scale or less, inside the row

The drawn block's own row in ``signoff/sumtrim_int1.toml`` runs the same
step on the extraction alone (``benches/settle_int1.sp``: ideal phases with
the phase generator's edges, the second integrator's sampling capacitor and
the trim array as loads) and read 0.0023 / 0.0028 / 0.0002 % (``signoff
sim``, 2026-12-25).

Not moved: the OTAs' phase margins, the first OTA's gain curve and its
offset before trim are benches of ``sumtrim_ota1`` and ``sumtrim_ota2``
alone, schematics with estimated wiring, which the layout does not enter.
The first OTA's benches read 78.6 / 89.8 / 68.2 degrees differential, 80.3 /
70.9 / 83.2 degrees common-mode and A0 = 813 / 810 / 776 on this tree, as in
the CI run of commit 5f5fd64. No phase margin was measured on the
extraction: in the flat extracted netlist the loop through Ci1 cannot be
broken for a stability probe without editing the netlist, so the settling
of the drawn block, which the phase margin serves, stands in for it.

The wiring that Magic finds, 3.9 pF in all: 46 fF between v1n and v1p, 20 fF
between summ and sump, 5 fF between x1m and x1p, 35 fF from each summing
node to the other side's Cs1 top plate (in ph2 the other summing node), and
48 fF from topp to v1p. The first OTA's high-impedance nodes couple almost
only to vss (x1p 88 fF, x1m 95 fF, cmfb 78 fF, cmr 74 fF) through their
shields.
