Results
=======

The figures below come from ``signoff run signoff/sumtrim.toml`` on this
machine on 2026-12-23 (the run that ended in SIGNOFF OPEN after 175 s of wall
time on 8 cores). Every figure is from the transistor-level schematics with
the kit's junction areas and estimated wire loads. None comes from the model,
which is not built, or from a layout.

Corners are tt (1.2 V, 27 °C), slow (ss, 1.08 V, -40 °C, worst-case passives)
and fast (ff, 1.32 V, 85 °C, best-case passives).

Rows of the specification
-------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Status
   * - settling error at 50 ns
     - ≤ 0.1 %
     - 0.0044 %
     - 0.177 %
     - 0.0053 %
     - missed at slow (pending)
   * - ota1 phase margin, differential
     - ≥ 60°
     - 78.6°
     - 89.9°
     - 68.2°
     - met
   * - ota1 phase margin, CMFB
     - ≥ 60°
     - 84.4°
     - 75.2°
     - 86.7°
     - met
   * - ota2 phase margin, differential
     - ≥ 60°
     - 86.0°
     - 94.5°
     - 79.1°
     - met
   * - ota2 phase margin, CMFB
     - ≥ 60°
     - 78.8°
     - 72.2°
     - 82.1°
     - met
   * - ota1 offset, 20 seeds at tt
     - ≤ 15 mV
     - 2.80 mV (worst seed)
     -
     -
     - met
   * - power
     - ≤ 1.2 mW
     - 0.583 mW
     -
     -
     - met
   * - start-up common-mode error
     - ≤ 20 mV
     - 12.6 mV
     - 9.2 mV
     - 37.3 mV
     - missed at fast (pending)

The phase margins are the worse of the ph1 and ph2 load states. The rows of
the transistor spectrum, the transfer and the offset after trim are not run
in CI (see the README), and the rows of the model and the calibration logic
have nothing to run yet.

Block rows of the project
-------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - non-overlap gap
     - ≥ 1.5 ns
     - 2.36 ns
     - 2.36 ns
     - 2.50 ns
   * - delayed-phase delay
     - ≥ 1 ns
     - 1.47 ns
     - 1.51 ns
     - 1.38 ns
   * - comparator decision, 1 mV at VCM
     - ≤ 10 ns
     - 0.66 ns
     - 1.57 ns
     - 0.44 ns
   * - comparator wrong decisions
     - 0
     - 0
     - 0
     - 0

Printed figures
---------------

These two rows are stretch rows, printed so that the figures are recorded.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - ota1 A0 from the gain curve
     - 812 (58.2 dB)
     - 811 (58.2 dB)
     - 772 (57.8 dB)
   * - ota1 q2
     - 0.376 V⁻²
     - 0.443 V⁻²
     - 0.332 V⁻²
   * - ota1 q4
     - 0.143 V⁻⁴
     - 0.213 V⁻⁴
     - 0.098 V⁻⁴
   * - on-resistance of a 2u/4u gate at VCM
     - 2.35 kΩ
     - 48.6 kΩ
     - 0.84 kΩ

The gain curve is fitted to A(Vo) = A0 (1 - q2 Vo² - q4 Vo⁴) over ±0.4 V of
differential output. The slow corner's 48.6 kΩ at VCM is why every gate that
passes the input or VCM onto a sampling capacitor is 10 to 20 times wider.

CPU cost
--------

The power bench at the slow corner ran 112 modulator cycles in 212 s of one
ngspice thread (1.9 s a cycle) with trapezoidal integration, while seven other
simulations ran on the machine (``signoff sim signoff/sumtrim.toml power
--corner slow``, 2026-12-23). A trim trial run with gear integration ran 76
cycles in 240 s (3.2 s a cycle) under similar load.
