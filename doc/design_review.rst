Design review
=============

Cases R1 to R9 are the findings of the design review of the plan (sumtrim
design review, serious and minor findings), and case S1 came from reading the
plan against the specification. Cases L1 to L5 are the findings of the review
of the first landed circuit (sumtrim design review, review of the first landed
circuit), and cases C1 to C4 those of the review of the circuits at commit
d716fba (sumtrim design review, review of the circuits at commit d716fba).
Case D1 is the finding on the drawn first integrator in the review of the
plan for C1 to C4 (sumtrim design review, the plan for C1 to C4, reviewed
before it was handed over), and cases E1 to E5 those of the review of the
drawn first integrator (sumtrim design review, review of commit a728d6d). Cases
F2 and F3 are the findings on ota1's margins with the drawn core's parasitics
and on the cost of the long runs in the review of the built specification
(sumtrim design review, review of commit e152724); its other findings are not
in this table.
Each row gives the failing case, its severity, the fix carried by
the design, and the test or run that covers it. Where the covering part is
not built yet, or a run still misses, the row names the pending item.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 0.5 V full scale, kT/C at 85 °C and the worst of several start
       states, the SNDR budget came to 70.7 dB at the fast corner and single
       runs fell below 70 dB.
     - serious
     - Full scale 0.7 V differential, int1 scaled to 0.2 (Ci1 = 5 pF), int2
       to Cs2a = 0.3125 pF, Cs2b = 0.125 pF, Ci2 = 0.5 pF; OTA noise, HD3 and
       settling budgeted separately.
     - Row sndr of the model bench (``benches/model.py``) at every corner
       with five samples, its kT/C and OTA-noise terms printed from their own
       injected sequences; ``tests/test_model.py`` checks kT/C against
       temperature and capacitance.
   * - R2
     - The trim row alone is about 26,000 full-modulator cycles, which does not
       fit the 30-minute aim of CI at 0.5 s a cycle.
     - serious
     - The trim bench selects its code from one code-32 run and the netlist's
       trim capacitors instead of running the search on transistors. The CPU
       time a cycle is measured and cut in the circuit and decks, never by
       dropping rows.
     - ``.ci/run`` prints the wall time of the signoff run. The README gives
       the CPU seconds a cycle from a named run.
   * - R3
     - The first summing nodes have no DC path, so after power-up at the slow
       corner the first OTA starves for more cycles than the measuring runs
       waited, and a trim run read a false pass.
     - serious
     - Input RST holds both summing nodes at VCMI, both outputs at VCM and the
       CMFB node at its bias. Every measuring run holds RST for 8 cycles and
       waits 40 more.
     - Row startup at every corner. The lead-in of the trim, transfer and
       spectrum benches.
   * - R4
     - A boxcar or an uncombed double integrator as the step mean of the
       calibration erred by up to 8.5 LSB.
     - serious
     - Triangle weights over N cycles built as S2(N) - 2·S2(N/2) from two
       running integrators cleared at the start of each step.
     - ``tests/test_sinc2.py`` against an explicit triangle; row
       calibration_code (the ``cal`` bench, which also replays every step's
       decision from the sinc2 mean of the bits it saw); the planted fault
       ``tests/faults/cal_boxcar.patch`` (the step mean as a boxcar).
   * - R5
     - At 60° of phase margin a 0.1 % settle takes 8.35/ωu, which left about
       2 ns of the 50 ns budget.
     - minor
     - About 70° in ph2, GBW of at least 50 MHz at the fast corner, trim array
       and Cr counted in the feedback factor.
     - Rows settling, ota1_pm and ota1_cmfb_pm.
   * - R6
     - σ(Vos) of 5 mV failed the 15 mV row for one seed set in 19.
     - minor
     - σ(Vos) of at most 4 mV including the pair's √2, spent mostly on the
       NMOS loads.
     - Row offset_untrimmed over 20 seeds.
   * - R7
     - The trim span stopped at +23.25 mV.
     - minor
     - LSB 0.775 mV, span -24.8 to +24.0 mV.
     - The trim bench prints the span at codes 0 and 63, computed from the
       netlist's capacitors (not simulated).
   * - R8
     - Single-device switches departed from the transmission-gate switches.
     - minor
     - Every switch is a sumtrim_tg. Where one half carries the current (VCMI,
       references) the other half still cancels part of its charge.
     - ``tests/test_switches.py`` lists every switch instance of every cell.
   * - R9
     - Without integrator clipping the model never recovered from an overload,
       and the gain curve turns negative beyond its fitted range.
     - minor
     - Integrators clipped at the measured swing, the gain curve held flat
       beyond its range, DC inputs at -0.4, 0 and +0.4 of full scale.
     - ``tests/test_model.py`` (recovery from a 1.5 FS burst, the curve held
       flat beyond its span), the model's refusal of a curve that reaches zero
       inside its span (``doc/gain_sweep.rst``), and row agreement at -0.4, 0
       and +0.4 of full scale (``benches/agree.py``).
   * - S1
     - Nothing tied the sign of the trim array to the calibration rule. With
       the array reversed and +10 mV of offset, a bench that picks its own
       code from the netlist still reads 0 mV, while the logic walks to code
       0 and leaves about 35 mV.
     - serious
     - Raising TRIM raises the mean of BIT (see the README's port table). The
       trim bench applies the calibration rule with that fixed sign and takes
       only capacitor magnitudes from the netlist, so a reversed array ends
       far from zero in its transistor run.
     - Row offset_trimmed, 20 seeds at every corner; the model's trim has
       the same sign (``tests/test_model.py``, raising TRIM raises the mean
       of BIT).
   * - L1
     - Delay stages of L = 3.5 and 4 µm gates switched rail to rail left
       nodes of the phase generator from -0.8 V to +5.4 V, and ngspice
       stopped the modulator about once in 460 cycles at tt; trapezoidal
       integration rang.
     - serious
     - Delays from rppd into cap_cmim followed by short-channel inverters,
       transmission-gate start gates with pull-downs, a ratioed set-reset
       latch; every clocked bench on one setting, gear with chgtol 1e-16, no
       retry, so a stop fails its row.
     - Row rail_excursion of the project at every corner. Stop counts of the
       whole modulator at tt in the design notes (no stop in 2000 cycles,
       one in about 4,700 cycles with chgtol 1e-16 and abstol 1e-10). The transfer, power, start-up and settling
       rows at every corner run as plain decks in CI.
   * - L2
     - The spectrum, transfer and trim benches were outside CI, so
       function_typical, function_corners and offset_trimmed were never
       judged.
     - serious
     - The separate long configuration is gone and the transfer bench is in
       ``signoff/sumtrim.toml``. The spectrum bench runs by ``make demo``
       and the trim bench by ``make trim``, both through ``signoff sim`` of
       a configuration outside ``signoff/``, because neither fits CI at the
       present cost (C1, C2).
     - Row function_corners in CI. Pending rows
       ``sumtrim:spec:function_typical``, ``sumtrim:spec:offset_trimmed``
       and ``ci_time`` until the cost comes down.
   * - L3
     - During RST the first OTA drove its reset outputs hard in open loop;
       settling missed at slow (0.177 %) and start-up at fast (37.3 mV).
     - serious
     - A 1u/2u gate across the first-stage outputs of each OTA during RST,
       the integrator outputs shorted to each other, the CMFB running through
       RST, and a replica of the second stage as the CMFB reference.
     - Row settling at every corner (met). Row startup, met at tt and slow,
       missed at fast (22.4 mV, pending row ``sumtrim:spec:startup``).
   * - L4
     - Unselected trim plates float, and the bridged bit's middle node has
       no DC path (it reached -0.31 V at tt in a modulator run).
     - minor
     - Each plate has a static 1u/2u gate to VCM, driven by the complement
       of its select, and RST sets both middle nodes to VCM. The ties had to
       be larger than minimum to settle within ph2 at slow (design notes,
       "Floating trim plates").
     - The settling bench, which runs at code 32 with every plate tied, at
       every corner, and the 60 runs of ``make trim`` (``doc/trim.rst``),
       whose row stays pending for cost (``offset_trimmed``).
   * - L5
     - The stability decks of the two OTAs were 200-line copies.
     - minor
     - One loop deck, ``benches/stb_loop.inc``, included by two short decks
       that set the loads and instantiate the OTA.
     - Rows ota1_pm, ota1_cmfb_pm, ota2_pm and ota2_cmfb_pm.
   * - C1
     - The charge tolerance of 1e-16 C that ended the stops made every step
       short: 2126 Newton iterations a cycle on 290 transistors at tt, so the
       2096-cycle spectrum needed about two hours and could not run in CI.
     - serious
     - Not yet repaired; three attempts are recorded (design notes, "Short
       steps only at the edges" and "Fewer devices in the loop"). Time marks
       with the default charge tolerance and trtol 12 on a 270-transistor
       trial circuit cost 255,000 device-iterations a cycle at tt but stopped
       in 3 of the 60 trim runs. More marks after the decision passed one of
       those cases at 273,000, over the target, with no stop count. The
       270-transistor trial with chgtol 1e-16 (542,000) stopped at tt in CI,
       so the circuit is that of commit d716fba (615,000). With the first
       integrator drawn and extracted, its fingers joined into one instance
       each, the modulator keeps its 290 transistors and costs 622,000 / 675,000
       device-iterations a cycle (design notes, "Fingers as devices").
     - The cost table and stop counts in the README. Pending row
       ``sumtrim:spec:function_typical`` until a setting passes its stop
       count and the spectrum bench fits CI.
   * - C2
     - The trimmed-offset row needs 60 runs of the trim bench, about 23
       CPU-hours at the old cost, which no CI run can hold.
     - serious
     - The trim bench is 385 cycles (a 128-cycle selection window, tested
       for its resolution), and ``make trim`` runs the 60 runs outside CI on
       8 workers and writes ``doc/trim.rst``.
     - ``doc/trim.rst``, all 60 runs on the extracted first integrator
       (``signoff sim`` of ``trim/trim.toml``: seeds 1 to 16 at tt and 1 to
       7 at slow and fast on commit 51130e3, the other 30 by ``make trim
       KEEP=doc/trim.rst`` on commit 40f4c0d, the same circuits): at most
       1.12 / 1.26 / 1.26 mV at tt / slow / fast in the 58 that finished;
       two stopped (tt seed 18, slow seed 7), which fails the row. The trial
       circuit's 60 runs of commit 9778cbf are in the design notes. Row
       offset_trimmed stays pending for cost and blocks SIGNOFF PASS.
   * - C3
     - CI had no margin for a slower or busier machine: a run that shared
       the machine missed its transfer bench's 80 minutes.
     - serious
     - The cost cut of C1 when it lands. No input, corner or cycle was
       dropped.
     - ``.ci/run`` prints the wall time of the signoff run. The README gives
       the longest bench and the whole run's wall time, and the transfer
       bench's wall time at slow on the extracted first integrator.
   * - C4
     - Start-up at fast missed after three attempts (37.3, 28.1, 21.9 and
       22.4 mV) and was to stay pending until the whole specification is
       built.
     - minor
     - No repair was aimed at it. The trial with shared CMFB refresh
       switches read 17.0 mV at fast (design notes, "Start-up at the fast
       corner"), but that trial stopped the solver, so the row stays pending.
     - Row startup at every corner; pending row ``sumtrim:spec:startup``.
   * - D1
     - The drawn first integrator could not be swapped in: sumtrim_int1
       instantiated sumtrim_ota1 and sumtrim_tg and every deck included it
       by path, which signoff cannot replace with a layout.
     - serious
     - sumtrim_int1 is a cell of the configuration's list with its layout
       key and the project's extracted netlist; no deck or command bench
       includes it by path (the trim bench takes it from the netlist that
       signoff writes). ota1 is split into ``sumtrim_ota1_core``, drawn
       inside it, and ``sumtrim_ota1``, its schematic view with estimated
       wiring for the OTA's own benches (design notes, "Drawing the first
       integrator").
     - ``signoff/sumtrim_int1.toml``: DRC, LVS against
       ``cells/sumtrim_int1.spice``, its own settling row on the extracted
       block alone (``benches/settle_int1.sp``) at three corners and the
       planted layout fault
       (``tests/faults/layout_centroid.patch``, caught by LVS). In
       ``signoff/sumtrim.toml`` the power, start-up, settling and transfer
       rows simulate the extracted netlist.
   * - E1
     - The trimmed-offset row's code is the trim bench's rule, not the
       calibration logic's choice, and the two can be two codes apart.
     - serious
     - The calibration bench around the model prints both codes, and a
       co-simulation of sumtrim_cal with the transistors runs outside CI.
     - The ``cal`` bench prints the rule's code beside the logic's for each
       offset (one code apart at most in the CI run of 038b695); ``make
       cosim`` (``doc/cosim.rst``) ran the logic on the transistors for the
       worst seed of the trim table at each corner, where it chose the rule's
       code in all three runs (tree of 73bb13a, and again on commit d43ad5e
       with the 60-run table, fast seed 13 in place of seed 1).
   * - E2
     - A new user's first run, ``make demo``, took about two hours of one
       core before anything was drawn.
     - serious
     - ``make demo`` runs the model bench at tt, slow and fast with five
       samples each through ``signoff sim`` of ``demo/demo.toml`` and draws
       the worst run's spectrum. The transistor spectrum moved to ``make
       spectrum``.
     - ``make demo`` (timed in the README's table of commands).
   * - E3
     - The agreement bench could become CI's longest run.
     - minor
     - Its transistor half is one ngspice run of the transfer bench's 744
       cycles with the benches' one clocked setting, and a stop fails it.
     - Row agreement; the signoff wall time that ``.ci/run`` prints (pending
       row ``ci_time``).
   * - E4
     - What a stop is, for the next attempt at a cheaper cycle.
     - minor
     - No change here. The setting stays chgtol 1e-16 until a cheaper one
       runs the cycle counts without a stop.
     - Pending rows ``sumtrim:spec:function_typical`` and
       ``sumtrim:spec:offset_trimmed``.
   * - E5
     - The crossings record described the first integrator's schematic and
       read every row met, while the extraction misses start-up at fast
       transistors and slow passives (24.4 mV).
     - minor
     - ``doc/crossings.rst`` is rewritten from a ``make crossings`` run on
       the drawn first integrator and lists the miss beside the one at the
       fast corner.
     - ``make crossings`` (``doc/crossings.rst``); pending row
       ``sumtrim:spec:startup``.
   * - F2
     - ota1's margins were judged on the schematic; on the drawn core the
       CMFB loop read 58.96° at slow.
     - serious
     - Output-side ph2 refresh gates at 4u/8u (design notes).
     - Rows ota1_pm and ota1_cmfb_pm on the extraction; ``make crossings``.
   * - F3
     - One diverged Newton attempt ends a long run, so the benches ran at
       chgtol 1e-16 (about 622,000 device-iterations a cycle at tt), the
       2096-cycle spectrum stayed outside CI, and 2 of the 60 trim runs
       still stopped.
     - serious
     - The long benches run in segments of 32 cycles through
       ``benches/segments.py``, each from the state kept at the end of the
       last, and a stopped segment runs again at the safe setting, then with
       a 0.25 ns maximum step. They run at the adopted setting (time marks,
       trtol 15, reltol 1.5e-3, a 5 ns maximum step), and RST holds the
       comparator's strobe low.
     - ``tests/test_segments.py``; the restart, parting and spread benches
       of ``make setting`` (design notes, "Runs that survive a stop" and
       "The adopted setting"); row function_typical in CI; the pending row
       ``setting_integration`` for the integration check that no cheaper
       setting meets.
