Crossings
=========

The locked corners pair slow transistors with low supply, cold and slow
passives, and fast transistors with high supply, heat and fast passives. The
specification's ranges also allow the crossings below, so each block's
shortest bench runs once at each of them, outside CI:

.. code-block:: sh

   make crossings

The target calls ``signoff sim`` on ``crossings/crossings.toml``, which
includes the sign-off configuration and adds the five corners, and leaves its
logs, ``table.md`` and ``values.csv`` under ``build/crossings/spec``.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - rppd and cap_cmim
   * - slow_cold_high
     - ss
     - 1.32 V
     - -40 °C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 °C
     - bcs
   * - slow_hot_low
     - ss
     - 1.08 V
     - 85 °C
     - wcs
   * - slow_mos_fast_passives
     - ss
     - 1.08 V
     - -40 °C
     - bcs
   * - fast_mos_slow_passives
     - ff
     - 1.32 V
     - 85 °C
     - wcs

The trim array has no bench of its own. It is loaded onto the first
integrator in ``settle`` and runs in the whole modulator in ``startup``.

Results
-------
One ``make crossings`` run on commit e70163e (2026-12-26, 3 minutes 29
seconds on 8 cores) printed the figures below. The settling, start-up,
modulator-level and ota1 stability benches simulate the extraction of the
first integrator. Every row is met at every crossing except one: the start-up
common-mode error reads 24.2 mV with fast transistors and slow passives,
against 20 mV, so ``make crossings`` exits non-zero. The worst node there is a
summing node of the second integrator, as at the fast corner, where the same
row is already pending. The miss is the same fault as the fast corner's and
waits for the same repair. The two stretch rows miss here as they do at the
locked corners.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - slow_cold_high
     - fast_hot_low
     - slow_hot_low
     - slow_mos_fast_passives
     - fast_mos_slow_passives
   * - settling (settle)
     - ≤ 0.1 %
     - 0.0053 %
     - 0.00055 %
     - 0.0059 %
     - 0.0078 %
     - 0.0025 %
   * - ota1 phase margin, differential (stb_ota1)
     - ≥ 60°
     - 81.6°
     - 61.3°
     - 71.6°
     - 75.0°
     - 73.1°
   * - ota1 phase margin, CMFB (stb_ota1)
     - ≥ 60°
     - 67.6°
     - 74.5°
     - 71.6°
     - 62.0°
     - 75.3°
   * - ota2 phase margin, differential (stb_ota2)
     - ≥ 60°
     - 95.6°
     - 78.2°
     - 84.7°
     - 85.6°
     - 86.9°
   * - ota2 phase margin, CMFB (stb_ota2)
     - ≥ 60°
     - 71.1°
     - 76.4°
     - 73.3°
     - 65.3°
     - 78.2°
   * - start-up common-mode error (startup)
     - ≤ 20 mV
     - 11.2 mV
     - 14.6 mV
     - 14.2 mV
     - 15.7 mV
     - 24.2 mV (missed)
   * - phase gap (phases)
     - ≥ 1.5 ns
     - 5.29 ns
     - 4.00 ns
     - 5.75 ns
     - 4.64 ns
     - 5.22 ns
   * - bottom-plate delay (phases)
     - ≥ 1 ns
     - 3.68 ns
     - 2.66 ns
     - 4.27 ns
     - 3.56 ns
     - 3.25 ns
   * - comparator decision for 1 mV (comp)
     - ≤ 10 ns
     - 0.59 ns
     - 0.56 ns
     - 1.05 ns
     - 1.49 ns
     - 0.37 ns
   * - comparator wrong decisions (comp)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rail excursion (rails)
     - ≤ 200 mV
     - 136.6 mV
     - 98.3 mV
     - 106.2 mV
     - 128.1 mV
     - 120.2 mV
   * - 2u/4u gate at VCM (tg_ron), stretch
     - ≤ 5 kΩ
     - 3.59 kΩ
     - 1.68 kΩ
     - 7.35 kΩ
     - 48.6 kΩ
     - 0.84 kΩ
   * - ota1 A0 (ota1_gain), stretch
     - ≥ 1000
     - 948
     - 662
     - 649
     - 781
     - 811
   * - ota1 q2 (ota1_gain)
     - printed
     - 0.31
     - 0.52
     - 0.50
     - 0.44
     - 0.35

The lowest figures sit where the extremes of the kit meet: the differential
margin of ota1 at fast and hot on low supply, the CMFB margins with slow
transistors and fast passives, and the start-up error with fast transistors
and slow passives. The A0 of ota1 falls to 649 hot on low supply, so the
model's gain sweep (``doc/gain_sweep.rst``) covers that value.
