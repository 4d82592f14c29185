Design notes
============

Each entry is a design failure met while building sumtrim, with its cause and
the fix that the design now carries.

Switches that pass VCM at the slow corner
-----------------------------------------
A 2u/4u transmission gate measured 48.6 kΩ at VCM in ``tg_ron`` at the slow
corner (ss, 1.08 V, -40 °C), because VCM = 0.54 V leaves both halves below
threshold. The first integrator's input gates would have sampled 1 pF with a
24 ns time constant. The gates that pass the input or VCM onto a sampling
capacitor were widened to keep the time constant near 2 ns (40u/80u for Cs1
and its CAL path, 20u/40u for Cs2a, 8u/16u for Cs2b), and the reset gates on
the 5 pF outputs of the first integrator to 10u/20u.

Operating point of the switched-capacitor CMFB
----------------------------------------------
The CMFB node has no DC path. A bench that defined it through 10 GΩ let the
leakage of the off reset gate pull the output common mode 454 mV low. The
second OTA's stability bench reaches the summing nodes and the CMFB node
through 1 MH inductors, which are shorts at DC and open above a few kHz; the
first OTA's, which runs in the whole modulator, holds them through 10 MΩ (see
"ota1's CMFB margin on the drawn core"). Both print how far the resulting
output common mode lies from VCM.

Gain of the first OTA
---------------------
The first cut reached about 50 dB, limited by the output conductance of the
NMOS loads and drivers. The loads and drivers went to L = 1 µm, the input pair
to L = 0.5 µm, the common-mode resistors were doubled, and a small
cross-coupled pair at 1/32 of the load width cancels about a third of the
stage-1 output conductance, giving 58 dB.

Comparator latch memory
-----------------------
A NAND latch driven straight from the StrongARM outputs loaded them unequally
according to the held state. At the slow corner the output stuck at 0, and at
the fast corner every 1 mV decision flipped the previous one. Equal inverters
now buffer the StrongARM outputs into a NOR latch, which is the same
set-reset function, and the bench alternates the input sign so that a latch
that remembers or toggles fails.

Complement skew of the phases
-----------------------------
The long-channel gates that set the non-overlap and bottom-plate delays drove
the large output drivers directly, giving up to 0.76 ns between a phase and
its complement. A small inverter after each slow stage restores the edge, and
the skew is now 0.31 ns or less.

Reference steering closing the gap
----------------------------------
The dp and dn gates had 0.5 µm pull-downs on 0.1 pF, so they were the last
signals to switch off and the gap from ph2 to ph1 went negative (-0.67 ns at
the slow corner). Wider steering devices and a 4 µm long start-gate stack
restored it.

Cost of a modulator cycle
-------------------------
The first assembled modulator (about 300 devices) cost 4.2 s of CPU a cycle
at tt with gear integration, five Newton iterations a time point and about 270
time points a cycle. Removing the trim array from a trial run saved 38 % of
the time, although it held a quarter of the devices, because each of its
static gates is evaluated at every iteration like any other device. The VCM
ties of unselected trim bits were dropped (24 devices), the modulator benches
try trapezoidal integration first with a 125 ns output step, and the trim bench
runs its code-32 window, the selection and the window at the selected code in
one transient. The cost was then 1.9 s a cycle at the slow corner with
trapezoidal integration, which rings and stops (next entry).

Reset fights the first OTA
--------------------------
The reset gates held the outputs of the first integrator at VCM while the
OTA, whose inputs sat at VCMI with its own offset, drove its outputs hard in
open loop. At the slow corner v1 was left at 0.58 V differential when reset
ended, and the settling bench missed 0.1 % (0.177 %). A 1u/2u gate across the
first-stage outputs of each OTA now removes the differential drive during RST,
and the outputs of each integrator are shorted to each other instead of tied
to VCM. The settling bench then read 0.0008 %, 0.0064 % and 0.0035 % at tt,
slow and fast (``signoff sim signoff/sumtrim.toml settle``, 2026-12-23).

Output common mode at the fast corner
-------------------------------------
The start-up row read 37.3 mV at the fast corner. With the outputs shorted to
each other and the CMFB node no longer reset, so that the CMFB runs through
RST, it read 28.1 mV (12.1 mV at tt, 5.0 mV at slow). An 8 µs start-up run at
the fast corner showed that the error does not decay: it is the steady state
of the switched-capacitor CMFB. Its reference capacitors were charged to the
bias diode's gate voltage, and the output common mode sits where the sources,
with their gates at that voltage plus the sensed error, carry what the drivers
sink. At 85 °C and 1.32 V the drivers see 0.66 V of drain voltage against about
0.35 V on the first-stage loads they mirror, so they sink more than twice the
load current, and the outputs had to fall to pull the sources up to it. The
error was one for one, with no loop gain to divide it.

Each OTA now has a replica of one side of its second stage: one driver finger
with its gate at the stage-1 common-mode tap, into one diode-connected source
finger. Its gate voltage is the one at which the sources carry what the
drivers sink, and the reference capacitors are charged to it instead of the
bias diode's. It costs two devices and 25 µA an OTA. The start-up row then read
7.4 mV at tt, 11.2 mV at slow and 16.0 mV at fast with abstol 1e-10
(``signoff sim signoff/sumtrim.toml startup`` at each corner, 2026-12-23), but
10.3 mV, 11.2 mV and 21.9 mV with the default abstol that the clocked benches
now use (the CI run of commit 19a4707), the worst on the second integrator's
summing nodes. A figure that moves by 6 mV with the current tolerance is not
settled by the circuit alone; the row stays pending at fast after three
attempts.

Reference pins without decoupling
---------------------------------
With the 40u/80u input gates, ngspice first stopped at node vcm, which was fed
through 50 Ω alone. The benches now put 200 pF of decoupling at each
reference pin, as a board would. This did not cure the stops above, but it is
the realistic source and it is kept.

Delay stages kicked beyond the rails
------------------------------------
The phase generator set its gap and bottom-plate delays with L = 3.5 µm and
4 µm gates switched rail to rail, and their outputs and stacked nodes swung
from -0.8 V to +2 V and up to +5.4 V. In silicon these are forward-biased
junctions and over-stressed oxide, and in ngspice they coincided with the
solver stops. Every delay is now an rppd resistor into a 100 fF cap_cmim
followed by short-channel inverters (4 ns for the gap, 2.5 ns for the
bottom-plate phases). The start gates are transmission gates with a
pull-down, the DAC steering passes the held decision through a gate during
ph2d, and the set-reset latch after the StrongARM is a ratioed pair of
keepers with set and reset pull-downs, so neither block has a stacked node.
The rails bench clocks both blocks with their loads and reads the worst
excursion of any of their nodes beyond the rails: 103 mV at tt, 93 mV at
slow and 103 mV at fast, on the StrongARM output o2 (``signoff sim
signoff/sumtrim.toml rails``, 2026-12-23).

Solver stops at the comparator strobe
-------------------------------------
ngspice stops modulator runs with 'timestep too small'. The stops were
counted at tt in eight 250-cycle runs, or four 500-cycle runs where the table
says so, at DC inputs from -0.4 to +0.5 of full scale, with gear integration
and no maximum step, one core each. The circuit of the last four rows is the
one before the replica CMFB reference (see "Output common mode at the fast
corner"). A stopped run
ends, so the count is over the cycles that were reached.

.. list-table::
   :header-rows: 1

   * - Circuit and setting
     - Runs stopped
     - Cycles reached
     - Cost a cycle
   * - landed circuit, gear
     - 6 of 8
     - 1251
     - 2.8 s
   * - repaired phases and latch, strobe with ph1d, outputs reset to VCM, gear
     - 5 of 8
     - 1225
     - 3.3 s
   * - the same, gear and 1 ns maximum step
     - 6 of 8
     - 977
     - 3.9 s
   * - repaired phases and latch, strobe 1.2 ns after ph1, present reset, gear
     - 3 of 8
     - 1448
     - 3.5 s
   * - the same, reltol 2e-3 and trtol 20
     - 8 of 8
     - 561
     - 1.0 s

   * - the same, gear and chgtol 1e-15 (four 500-cycle runs)
     - 0 of 4
     - 2000
     - 2.7 s
   * - the same, gear and chgtol 1e-16 (four 500-cycle runs)
     - 0 of 4
     - 2000
     - 3.3 s

The cost column is the CPU time a cycle with eight or nine runs sharing the
machine. Every stop fell at the start of a strobe edge, and it moved with the
strobe when the strobe was moved. In a run that stops, the step fails at
every size down to 1e-19 s, and no node is more than 0.2 V outside the rails.
Breakpoints every 0.5 ns from 6 to 18 ns after each clock edge, or a 0.25 ns
maximum step, gave no stop in four 250-cycle runs each, at about 5 s a cycle.

The cause was found on a cheaper deck: the phase generator and the comparator
alone, with the comparator's inputs driven from a seeded sequence of held
differential levels (one in twenty below 100 µV) through 2 kΩ and 0.5 pF.
It stopped all six 400-cycle runs within 90 cycles, each at the strobe edge,
while the phase generator alone with a 10 fF strobe load ran four 300-cycle
runs clean. The nine-transistor StrongARM core alone, with its latch replaced
by capacitors, stopped within 100 to 450 cycles when an ideal strobe rose in
1 ns, and ran 1200 cycles clean when it rose in 100 or 300 ps. A four-stage
strobe buffer with a 90 ps edge, ideal resistors in place of rppd, a 1 ns
maximum step, the default abstol, no rshunt, and a breakpoint 1 ns before
each strobe edge each still stopped. What removed the stops was ngspice's
charge tolerance chgtol. Its default of 1e-14 C exceeds the whole charge of
the comparator's small gates (about 1 fC), so the truncation error of those
charges does not limit the step; the likely reading, not proven here, is that
the step then runs into the start of the decision from a point that Newton
cannot leave at any step size. With chgtol
at 1e-16 C the core ran 2000 cycles clean under a 1 ns strobe ramp, the
phase generator with the comparator ran eight 400-cycle runs clean, and the
whole modulator ran the 2000 cycles in the table without a stop. A reltol of
1e-4 also ran clean, at about four times the cost.

Every clocked bench then ran with one setting: gear, chgtol 1e-16, itl4 100,
abstol 1e-10 and rshunt 1e12, with no maximum step (abstol was dropped later,
see the next entry). It raises the cost of a
modulator cycle from 1.8 s to 3.1 s at tt (40-cycle runs, four sharing the
machine: 223 to 565 accepted time points and 1500 to 2540 Newton iterations a
cycle). chgtol 1e-15 was clean over the same 2000 cycles at 2.7 s, but has the
fewer clean cycles behind it (two 400-cycle runs of the cheaper deck), so the
benches use 1e-16.

Solver stops at the slow corner
-------------------------------
With gear and chgtol 1e-16 but abstol 1e-10, every modulator run at the slow
corner still stopped: the three runs of the transfer bench at cycles 65, 67
and 110, and the power bench at cycle 68. The circuit before the replica CMFB
reference stopped the power bench too (cycle 29), as did the default chgtol
(cycle 34). These stops fall about 3 ns after a clock edge, where the slow
node of the gap delay turns the phase drivers over, not at the strobe. On the
power deck at slow, one run each: itl4 at its default of 10 stopped at the
same cycle, while a 0.25 ns maximum step or abstol at its default of 1e-12 A
ran the 112 cycles clean. The abstol of 1e-10 had been taken from the first
landed decks and is now dropped, so every clocked bench runs gear, chgtol
1e-16, itl4 100 and rshunt 1e12 with no maximum step. With it the power bench
ran clean at slow and the transfer bench's first 248-cycle run at slow
finished (``signoff sim`` of each at slow, 2026-12-23).

A run that stopped after the fix
--------------------------------
The spectrum deck at tt, run once outside CI with gear, chgtol 1e-16 and
abstol 1e-10 on the circuit before the replica CMFB reference, stopped at
cycle 1911 of 2096 ('timestep too small', node vcm named), 0.25 ns before a
clock edge, after 107 minutes of CPU. With that setting the whole modulator
had then run about 4,700 cycles at tt with this one stop (the 2000 cycles of
the table, the transfer bench's 744 at tt and this run). The stop rate is
therefore about a tenth of what it was, not zero, and a stop still fails a
row. Whether the default abstol, taken up afterwards for the slow corner,
also removes this stop is not known. With the final setting (default abstol)
and the present circuit, four runs of 400 cycles at tt, at DC inputs of
-0.35, -0.05, +0.25 and +0.5 of full scale, did not stop (1600 cycles, 3.5 s
of CPU a cycle with eight simulations sharing the machine, 2026-12-23), and
neither did the transfer bench's 744 cycles at slow.

Cost of the long rows
---------------------
With the setting of the clocked benches the modulator costs 3.4 s of CPU a
cycle at tt and 3.7 s at slow (40-cycle runs at 0.1 of full scale with four
to six simulations sharing the machine: about 580 accepted and 230 to 260
rejected time points and 2700 to 2900 Newton iterations a cycle). The matrix
load, which is the evaluation of the 268 PSP transistors, takes about 90 % of
that time, and the time points cluster in the 15 ns after each clock edge,
where the phase generator's edges follow one another (a phase generator
alone takes about 220 accepted time points a cycle). At this cost the
2096-cycle spectrum needs about two hours on one core and the trim row about
23 CPU-hours, so neither is in the configuration that CI runs (pending). The
transfer row, 744 cycles a corner, is.

Why a stopped run cannot recover
--------------------------------
A modulator run that stops fails its step at every size down to 1e-19 s.
Three observations on one stopped run at tt (the looser setting of the next
entry, 13 cycles, deterministic, about 20 s) show why. With itl4 raised from
100 to 1000, every one of the 1000 Newton iterations of every retry failed.
The node that ngspice names ("vcm" in almost every stop) is only the first
node in the order of creation: with the modulator instance moved to the top
of the deck it named ``ibias``, and with the comparator moved to the top of
the top level it named ``xdut.xcomp.tail``, while an isolated 1 kΩ and 1 pF
dummy node placed first passed. So the whole connected solution is bad. With
floating-point traps armed from 5 s of CPU on (a preloaded library that
unmasks the invalid-operation trap), the first invalid operation came just
before the stop, in a square root inside ``psp103.osdi`` for instance
``xdut.xcomp.xr1``, and at that iteration the previous solution held node
voltages of -15 kV to +7 MV. In ngspice 45 a step that fails to converge is
retried from the last Newton iterate, not from the accepted solution, and the
OSDI models read their terminal voltages from that vector (ngspice's
``osdiload.c`` passes ``CKTrhsOld`` as the previous solution and has no
predictor step). One diverged Newton attempt therefore gives PSP voltages at
which it returns NaN, and every retry starts from them. A stop is thus any
Newton divergence anywhere in the run; what the integration setting controls
is how often a step is large enough to diverge. This is a property of the
simulator, recorded here because it decides which settings can run long.

A cheaper setting that stops
----------------------------
Loosening the truncation tolerances cuts the cost, but each setting tried
stops. At tt, 40-cycle runs at 0.1 of full scale, four to six sharing the
machine (2026-12-23): trtol 10 cut the Newton iterations a cycle by 15 %,
reltol 1.5e-3 by 19 %, trtol 15 by 39 %, trtol 20 by 51 %, and trtol 15 with
reltol 2e-3 by 65 %; trtol 30 stopped in cycle 9. With trtol 15 and reltol
2e-3, eight runs at DC inputs from -0.45 to +0.5 of full scale all stopped
within about 450 cycles in all, each within 1 ns of the rising edge of ph1. In the
run examined, one accepted 0.89 ns step took ph1 from 0 to 1.15 V and every
ph1 switch with it, and the next step diverged. Adding 10 fF to each
StrongARM output and 5 fF to each of its inner nodes cut that to three stops
in eight 120-cycle runs (about one in 280 cycles); 5 fF more on each node of
the set-reset latch left three stops, and ideal resistors in place of the
five rppd delay resistors left three stops, all at the same edge. So no
setting cheaper than gear with chgtol 1e-16 and the default tolerances is known
to run long, the circuit was not changed for it, and the spectrum and trim
rows stay out of the configuration (pending).

Floating trim plates
--------------------
The unselected plates of the trim array floated, and the middle node of the
bridged bit had no DC path (0 V through the solver's shunt). Each plate now
has a static gate to VCM, driven by the complement of its select, and RST
sets both middle nodes to VCM. At minimum size (0.3u/0.6u, about 325 kΩ at
VCM at the slow corner, from 48.6 kΩ for 2u/4u in ``tg_ron``) a tie returned
a plate that the top plate kicked in ph2 with a time constant of about 11 ns
on the 35 fF of bit 5, and the settling bench, which runs at code 32 where
every plate is tied, read 0.086 % at slow (0.0078 % before). With 1u/2u ties
(3.4 ns) it read 0.0012 %, 0.0068 % and 0.0033 % at tt, slow and fast
(``signoff sim signoff/sumtrim.toml settle``, 2026-12-23). In a 30-cycle
modulator run at tt with the minimum-size ties the plates stayed between 0.45
and 0.74 V and returned to VCM between kicks; that run was not repeated with
the 1u/2u ties. The ties and middle-node gates add 28 devices.

Offset operating point with the replica reference
-------------------------------------------------
After the CMFB reference moved to the replica node, the offset bench printed
its failed-measure value (999 mV) at seed 7: the operating point had found a
solution with the bench's nulling loop driving the inputs about 100 V apart,
since the behavioural source had unbounded gain. The loop's drive is now
bounded to ±50 mV with the same gain of 1000 at the null, and the 20 seeds
at tt read 0.019 to 2.80 mV (seed 7: 0.63 mV).

Cost with the ties
------------------
With the trim ties (298 PSP transistors) a 40-cycle run at 0.1 of full scale
costs 243.6 s of CPU at tt, 255.5 s at slow and 214.0 s at fast for its 48
cycles with the three sharing the machine (2026-12-23): 5.1, 5.3 and 4.5 s a
cycle, with about 2780, 2900 and 2590 Newton iterations a cycle. The
2096-cycle spectrum would take about three hours on one core.

A spectrum that finished
------------------------
With the trim ties and the one clocked setting, the spectrum deck at tt ran
its 2096 cycles without a stop once, outside CI (``make demo`` on the
circuits of commit 3c563bf, started 2026-12-23 22:08 and finished after about
two and a half hours of one core, mostly beside a CI run). It read 71.8 dB
SNDR for a -6.0 dBFS tone at bin 5 over the 2048-cycle window
(``doc/spectrum_tt.png``). The spectrum bench then went into the
configuration at that cost. In the CI run of commit 0f8990d on a clean clone
(2026-12-24) it ran 2 hours and 33 minutes of wall time at tt without a stop
and read 71.78 dB at -6.04 dBFS, and that run took 9216 s in all.

Where the time of a cycle goes
------------------------------
No cheaper setting is known to run long, so the spectrum bench can only run
at its full cost. Two measurements at tt show where that cost lies (40 cycles
after reset at 0.1 of full scale, 2026-12-24). Run alone, the modulator took
3.9 s of CPU a cycle with 577 accepted and 228 rejected time points and 2740
Newton iterations a cycle. Almost every point falls within 1 ns of an edge of
the phase generator: each edge of ph1, ph2, ph1d, ph2d, the strobe and the
clock takes 20 to 45 points at steps of 20 to 40 ps, and the 85 ns between the
two bursts take about 25 points. The same run with the trim array removed (a
trial, not a design) took the same number of iterations but 2.7 s a cycle
against 3.8 s with the array, three runs sharing the machine, so the 80
transistors of the array, which are static during a conversion, cost about 30 %
of the time through their evaluation at every iteration. A cheaper modulator
therefore needs fewer edges in the phase generator, fewer points an edge, or
fewer devices in the trim array.

A charge tolerance of 1e-15 C, which had run 2000 cycles clean on the circuit
before the replica CMFB reference, no longer does. On the present circuit at
tt, of two 500-cycle runs with it, the run at +0.35 of full scale stopped in
cycle 221, 42.4 ns into the cycle where the strobe rises, and the run at -0.3
finished (3.3 s of CPU a cycle, five to seven simulations sharing the machine,
2026-12-24). With 1e-16 C, three 500-cycle runs at -0.45, +0.2 and +0.45 of
full scale finished without a stop (4.3 s of CPU a cycle, four sharing the
machine, the same day), so the benches keep 1e-16 C.

The spectrum and the CI time limit
----------------------------------
The signoff run of commit 0f8990d with the spectrum bench took 9216 s, but CI
stops after 120 minutes, so that commit did not land. The spectrum bench is
therefore out of the configuration again, function_typical is pending with
that run's 71.78 dB, and ``make demo`` runs the same deck outside signoff.
Without the spectrum, the transfer bench sets the wall time of the signoff
run (3594 s in the CI run of commit 35f7d0c, and 2637 s in that of commit
06184fb with the phase generator of the next entry).

These trials looked for the missing factor of two or more (tt, 40-cycle runs
at 0.1 of full scale with the clocked setting, two to four runs sharing the
machine, 2026-12-24):

- A phase generator with one-sided delays: the gap delays only the start of a
  phase, the bottom-plate delay only the end of a delayed phase, and the
  strobe rises with the phase 1 start gate as soon as ph2d has ended. The
  edges of a cycle then fall in six bursts instead of twelve, but each burst
  took more points. The accepted time points fell from 581 to 515 a cycle and
  the Newton iterations by 13 %. Within a burst the step is 5 to 20 ps, and
  every gate that switches in a chain adds 10 to 20 points, so the cost
  follows the number of gate transitions, not the number of bursts.
- The same generator with each phase driven through two inverters instead of
  four, and each delayed phase through two instead of three: 466 accepted
  points a cycle and 23 % fewer Newton iterations than the old generator.
- The one-sided generator with its phase drivers at half and a quarter of
  their width, so with edges two to four times slower: 5 % and 8 % fewer
  iterations.
- The delayed phase started from the first driver stage instead of the
  complement: no gain, since ph1d still rose 0.38 ns after ph1.
- ``maxord`` 3 or 4 with gear: the run was identical to the default.
- A clock source with tanh edges, which sets no breakpoints, on the
  two-inverter generator: the run stopped in its tenth cycle.
- The default charge tolerance on the cheaper deck of the phase generator and
  the comparator: two of four 400-cycle runs stopped with the one-sided
  generator (four of four with the old one). With 10 to 50 fF of
  cap_cmim on the inner nodes of the StrongARM, so that their charge exceeds
  the default tolerance, two of twelve and two of four runs still stopped,
  some at a clock edge, away from the comparator. So the charge tolerance of
  1e-16 C stays.

The generator with one-sided delays and two-inverter drivers was adopted (next
entry). It saves about a quarter of the cost, which is not enough to bring the
spectrum back into CI.

One-sided delays in the phase generator
---------------------------------------
The phase generator now delays only the edges that need it. A fast NMOS
discharges each gap node at the clock edge, so a phase ends a few gates after
the clock, and a PMOS charges each bottom-plate node when its phase starts, so
a delayed phase starts with its phase and only its end is delayed. Each phase
is driven from its RC node through two inverters, and each delayed phase
through two. The comparator strobes from the phase 1 start gate, as soon as
ph2d has ended and while the second integrator holds its output, and is
released with the clock. The loop timing is unchanged: the comparator samples
the same value of v2 as before, and the decision reaches the DAC in the next
ph2d. The phases bench checks that the strobe rises only after ph2d has
ended.

The phases bench read a gap of 4.61 / 6.20 / 3.81 ns, a bottom-plate delay
of 3.16 / 4.64 / 2.43 ns and a strobe lead of 5.05 / 7.02 / 4.08 ns before
ph1 at tt / slow / fast (``signoff sim signoff/sumtrim.toml phases``,
2026-12-24). The skew between a phase and its complement grew to 0.76 ns at
slow (0.38 ns at tt), since the complement is now driven straight from the
slow RC node. Eight 250-cycle runs of the modulator at tt at DC inputs from
-0.45 to +0.5 of full scale ran without a stop, and so did four 250-cycle runs at slow and four at fast at DC inputs from
-0.4 to +0.45 of full scale (one core each, 2026-12-24).
Four 108-cycle runs at tt with the old and the new generator side by side,
eight sharing the machine, took 504 s and 381 s of CPU on average (4.7 and
3.5 s a cycle), with 23 % fewer Newton iterations. A 40-cycle run at 0.1 of
full scale, three runs sharing the machine, took 3.5 s a cycle at slow (490
accepted and 199 rejected time points and 2330 Newton iterations a cycle)
and 3.7 s at tt (464, 175 and 2120). The CPU time of one run moves by up to a
third with the load of the machine, while its iteration count does not, so
the iterations are the firmer measure.

Short steps only at the edges
-----------------------------
A charge tolerance of 1e-16 C ended the solver stops but made every step of a
cycle short, so a cycle cost 2122 Newton iterations at tt and 2330 at slow on
290 transistors (615,000 and 676,000 device-iterations). With the default
tolerance a cycle costs about half, but runs stopped where a step that had
grown since the last clock edge ran into an edge of the phases or into the
comparator's decision. The trial setting put time marks into the modulator
fixture: five pulse sources, each across its own 1 kΩ resistor and connected
to nothing else, whose corners are breakpoints a few tenths of a nanosecond
before ph2d ends, through the decision, before ph1 starts, around the end of
ph1, before ph1d ends and before ph2 starts. At a breakpoint ngspice restarts
with a step of a tenth of the distance to the next one, so the step is short
exactly where the circuit switches. The edges differ by up to 4 ns between
corners, so each sign-off corner has its own times, picked by its supply. At
slow the decision takes 1.5 ns, and four more marks cover it there. With the
marks the default charge tolerance held in the trials below, and the
truncation tolerance could be loosened from 7 to 12, since the quiet parts
of a cycle were never where the runs stopped.

This setting (gear, trtol 12, itl4 100, rshunt 1e12 and the five mark
sources) was the first attempt. It ran the 60 trim runs of ``make trim`` on
the circuits of commit 9778cbf (2026-12-24), and two of them stopped. One, at slow
with seed 2, stopped in cycle 5 during RST, 40.3 ns into the cycle. A rerun of that deck
that saved the comparator showed why. During RST the outputs of the second
integrator sit at about 0.43 V against a VCM of 0.54 V at slow, so the NMOS
input pair of the StrongARM is barely on, and with 10 mV between its inputs
the latch took about 4 ns to regenerate, past the last mark of the decision
window at 38.4 ns. A 0.97 ns step then ran into the regeneration. A second
run stopped the same way: fast, seed 11, 41.4 ns into the first cycle, where
both outputs of the second integrator were still at 0.17 V after power-up and
the latch regenerated over more than 3 ns, while the steps grew to 0.5 ns and
more after the marks before ph1.
The third stop was of another kind: fast, seed 19, in cycle 80 of normal
conversion, 34.2 ns into the cycle, between two marks 0.25 ns apart. There
ph2d falls, the steering gates shut and the strobe rises within 0.2 ns of each
other, and the latch had just decided. With the strobe taken straight from
the phase 1 start gate these edges now coincide, where the old strobe came two
inverter delays later. So short steps alone did not hold through that burst,
and a third attempt must either space those edges apart again or step more
finely through them.

The second attempt adds eight marks 0.5 ns apart after the decision window,
up to the start of ph1 at slow. The deck that had stopped at slow then ran
past cycle 12 without a stop (the one at fast was not rerun), but a cycle costs 1011 Newton iterations at tt and 1058 at
slow (48 cycles at 0.4 of full scale, 273,000 and 286,000
device-iterations), over the 260,000 that the spectrum needs at tt. Its stop
count was not run. So no setting has the stop count that adoption needs, and
every clocked bench keeps gear with chgtol 1e-16. On the 270 transistors of
the trial circuit below that costs 2007 Newton iterations a cycle at tt and
2227 at slow (48 cycles at 0.1 of full scale, seven simulations sharing the
machine), 542,000 and 601,000 device-iterations, but the trial circuit
stopped with that setting (next entry but two), so the modulator keeps its
290 transistors and 615,000 device-iterations a cycle at tt.

These trials measured the settings and the circuit (``make`` is not involved:
scratch decks of the modulator fixture at one DC input, 48 cycles after reset
unless stated, seven or eight simulations sharing the 8 cores, 2026-12-24).
Counts are a cycle.

.. list-table::
   :header-rows: 1

   * - Circuit (PSP), corner
     - Setting
     - Newton iterations
     - Points accepted + rejected
     - Stops
   * - 290, tt
     - chgtol 1e-16, no marks
     - 2122
     - 465 + 175
     - none in 48 cycles
   * - 290, slow
     - chgtol 1e-16, no marks
     - 2330
     - 490 + 199
     - none in 48 cycles
   * - 290, tt
     - default chgtol, marks before the edges
     - 1095
     - 232 + 58
     - none in 48 cycles
   * - 290, tt / slow / fast
     - the same with marks through the decision
     - 1133 / 1193 / 1087
     - 258 + 51 / 271 + 52 / 240 + 54
     - none in 48 cycles each
   * - 290, tt
     - marks before the edges, trtol 10 / 15
     - 976 / 833
     - 204 + 46 / 177 + 31
     - none in 48 cycles each
   * - 290, tt
     - marks before the edges, reltol 2e-3
     - 852
     - 183 + 35
     - none in 48 cycles
   * - 290, tt
     - marks before the edges, chgtol 1e-15
     - 1589
     - 349 + 105
     - none in 48 cycles
   * - 270, tt
     - marks before the edges, trtol 7 / 10 / 12
     - 1088 / 961 / 909
     - 230 + 60 / 203 + 47 / 191 + 41
     - trtol 10: a 250-cycle run stopped in cycle 216
   * - 270, tt / slow / fast
     - marks through the decision, trtol 10, eight runs of 250 cycles
     - 1014 to 1024 / 1064 to 1074 / 961 to 966
     - about 233 + 45 / 250 + 42 / 217 + 45
     - none in 2000 cycles
   * - 270, tt / slow / fast
     - marks through the decision, trtol 12, eight runs of 250 cycles
     - 954 to 969 / 1017 to 1025 / 918 to 932
     - about 220 + 39 / 239 + 40 / 207 + 43
     - none in 2000 cycles
   * - 270, tt / slow / fast
     - the first attempt's marks, trtol 12, at 0.4 of full scale
     - 945 / 985 / 946
     - 209 + 42 / 226 + 40 / 213 + 43
     - none in 48 cycles each
   * - 270, tt
     - the first attempt's marks, trtol 14
     - 867
     - 198 + 32
     - none in 48 cycles
   * - 270, tt / slow
     - chgtol 1e-16, no marks (the benches' setting)
     - 2007 / 2227
     - 444 + 162 / 470 + 191
     - none in 48 cycles each
   * - 270, tt / slow
     - second attempt, at 0.4 of full scale
     - 1011 / 1058
     - 235 + 41 / 253 + 39
     - none in 48 cycles each
   * - 270 with half-width phase drivers, tt
     - marks through the decision, trtol 10
     - (stopped)
     - 
     - stopped in cycle 7, during RST

So the first attempt cost about 255,000 device-iterations a cycle at tt and
266,000 to 277,000 at slow, against 615,000 and 676,000 before, and it
stopped twice in the trim runs (above).

A stop inside the decision at tt
--------------------------------
With the strobe taken straight from the phase 1 start gate, marks only before
the phase edges and trtol 10, a 250-cycle run at tt stopped in cycle 216,
34.8 ns into the cycle: the strobe had risen at about 34.6 ns, and the last
mark was at 34.2 ns, so a step that grew after it ran into the decision. In the
trial the strobe rises about 0.15 ns earlier than through its two inverters,
and at tt the decision had been covered only by the marks before ph2d ended.
The fix is the decision window at every corner, from 0.6 ns before ph2d ends
to 1.1 ns after it (2.1 ns at slow). Eight runs of 250 cycles then ran without
a stop with trtol 10 and again with trtol 12.

Half-width phase drivers
------------------------
Phase drivers at half their width cut the iterations by 5 % (900 against 944
at tt with trtol 12), but with trtol 10 the run stopped in its seventh cycle,
during RST. Slower phase edges widen the windows in which the switches
conduct partly, and the marks no longer sat before the whole of each edge.
The drivers keep their width.

Fewer devices in the loop
-------------------------
Every transistor is evaluated at every Newton iteration, whether it switches
or not, so a trial circuit (commit 9778cbf) took 20 transistors out with
three changes that keep the function of the circuit:

- The two refresh capacitors of each CMFB see cmr in ph1 and cmo in ph2 on
  their inner plates, so those plates are now one node with one pair of
  switches (4 transistors fewer in each OTA).
- The trim array had four clocked buses, but the P side's positive bus and
  the N side's inverted-MSB bus both step from VCM to VREFN, and the other
  two both step to VREFP. Two buses now serve both sides, with 2u/4u gates
  for the up to 31.5 units they carry (8 transistors fewer).
- The comparator strobe is the output of the phase 1 start gate itself,
  which already rises only once ph2d has ended, instead of that node
  buffered through two inverters (4 transistors fewer, and two gate
  transitions fewer on each edge).

The trial has 270 PSP transistors. Its phases bench still saw the strobe rise
after ph2d had ended at every corner, with a strobe lead of 5.16 / 7.21 / 4.16
ns before ph1 at tt / slow / fast, every block row was met at the three
corners (``signoff sim signoff/sumtrim.toml`` of the block benches), and
every block bench met its row at the five crossings (2026-12-24). But in the
clean-clone CI run of commit dc9d257, with chgtol 1e-16, the power bench and
the transfer bench at tt both stopped at 411 ns, in cycle 3 during RST, 36.1
ns into the cycle, where in the trial ph2d ends and the strobe rises together. The
trim stop at fast with seed 19 fell at the same place in the cycle. So the
strobe straight from the start gate is the likely cause, not proven here,
and the modulator went back to the circuits of commit d716fba (290
transistors). A trial with the shared CMFB switches and trim buses but the old
strobe (274 transistors) then ran the power and transfer benches at tt
with chgtol 1e-16 without a stop, 112 and 744 cycles, reading 0.656 mW and
0.08 % of full scale (``signoff sim``, 2026-12-24). It was not run at slow or
fast, and it is the natural start of the next attempt.

Start-up at the fast corner
---------------------------
On the 270-transistor trial circuit the start-up bench read 17.0 mV at fast
with chgtol 1e-16 and 16.2 mV with the first attempt's setting (``signoff
sim``, 2026-12-24), against 22.4 mV on the present circuit, so the trial
met the row at fast. The shared refresh switches of the CMFB made the
difference. At fast with the first attempt's setting, the old circuit read
21.6 mV, the trial with the old OTAs 21.6 mV, and the trial with the old trim
array 16.2 mV. The likely reason, not proven here, is that one pair of
switches instead of two injects half the charge into the CMFB node at every
phase. The figure also moves with the solver's tolerances, as it moved by
6 mV with abstol before, so its margin at fast is no firmer than that. The
row stays pending at fast until the shared switches are in a circuit that
runs without a stop.

Trim bench length
-----------------
The trim bench holds RST for 8 cycles and waits 40 more (the start-up row),
selects its code from a 128-cycle sinc2 mean at code 32, waits 8 cycles at the
selected code and reads the 200-cycle mean there, 385 cycles in one transient
(393 before). In the ideal loop with the modulator's coefficients and random
start states, a 128-cycle window reads offsets within the trim span to within
0.93 LSB, a 96-cycle window to within 1.85 LSB and a 64-cycle window to within
4.3 LSB (``tests/test_sinc2.py``). The selected code is then within 1.5 LSB
(1.1 mV) of the offset. A 96-cycle window would leave the 3 mV row less than
a millivolt of margin for the final mean's own error, so the window stays at
128 cycles.

Drawing the first integrator
----------------------------
``layout/sumtrim_int1.tcl`` places the kit's Magic device generators in two
rows (NMOS and PMOS halves of every switch and of ota1), ota1's own
capacitors above them, and Cs1 and Ci1 as one common-centroid array of
250 fF units in a ring of dummies beside them. Every device reaches a Metal3
track of its channel by a vertical stub, and a net in more than one channel
has a Metal4 link between the rows and the array. The failures met on the
way, each found by the kit's KLayout rules or by LVS through ``signoff run
signoff/sumtrim_int1.toml --only drc,lvs`` (2026-12-24):

- The generator's Metal2 on the gate contacts of a device with L of 0.42 µm
  or more ends 0.15 µm from the Metal2 on its drain and source vias (M2.b,
  89 places): it shortens those vias only for shorter gates. The gate bar
  is now the generator's Metal1, with the project's own Via1 0.45 µm below
  it.
- With the guard ring at the generator's distance, the ring's implant came
  within 0.3 µm of the gate ends (pSD.i, pSD.j). The ring is now 1 µm from
  the device core at top and bottom (``set_y_to_guard``).
- The rppd generator's contact bars lack Metal1 enclosure (CntB.h1) unless
  drawn with ``bar 0``, and Magic writes rppd without EXTBlock (111/0), so
  LVS found no resistor. The script adds EXTBlock over each resistor's
  body and heads, grown by 0.18 µm as the kit's Magic rules define it.
- A dummy unit's TopMetal1 tie overlapped its MIM contact by 0.7 µm, which
  left a neck narrower than 1.64 µm (TM1.a, two places a dummy); the tie
  now overlaps by 1.8 µm. A TopMetal2 strip that ended at the centre of its
  1.9 µm via left the via's half narrower than 2 µm (TM2.a); strips now run
  past their vias.
- LVS refused the schematic: ota1's estimated wire loads are ideal
  capacitors, which no layout can hold. ota1 is now ``sumtrim_ota1_core``,
  drawn inside the first integrator, and ``sumtrim_ota1``, the core with its
  estimated wiring, which the OTA's own benches keep. The first integrator
  itself lost its estimated wiring.
- Cr was three 1.14 µm units, below the generator's 2 µm, and is now one
  2 µm unit (6.3 fF against 6.4 fF). Cs1 and Ci1 are now 4 and 20 units of
  12.85 µm, each its own instance, so each keeps its own mismatch draw, and
  Ci1 has its bottom plate on the OTA output.
- ota1's common-mode resistors are rppd of w = 0.5 µm, l = 40 µm and b = 9,
  which the kit's model reads as ten 40 µm segments, about 200 kΩ. A first
  drawing made them single straight 40 µm resistors with b = 0 in the
  schematic, a tenth of the value: the gain curve bench then read A0 = 280 /
  318 / 247 at tt / slow / fast against 813 / 810 / 776 (``signoff sim``,
  2026-12-24), and with that schematic the power bench at tt stopped in cycle
  7, 35.2 ns into the cycle, during RST (``signoff sim --schematic``). Each is now ten 40 µm segments in one guard ring, joined end
  to end by Metal2 (LVS joins resistors in series), beside the PMOS row, and
  the schematic keeps b = 9. The joined segments carry 20 contact heads
  where the schematic's resistor has two heads and nine bends, which the
  kit's model puts within about 1 % of each other. Their EXTBlock, 0.12 µm
  apart between segments, is merged (EXTB.b).

The first floorplan put the links to the right of everything, beyond the
array, and ordered the tracks alphabetically, so that v1n ran beside v1p
and summ beside sump over 400 µm. Magic found 5.2 pF of wiring, with 185 fF
between v1n and v1p, 163 fF between summ and sump and 110 fF between x1m and
x1p. With the links between the rows and the array, the array's channels at
heights where the rows have none, a 1 µm track pitch and the tracks of each
channel ordered positive halves, then the rest, then negative halves, and
with the shields of the next entry, Magic finds 3.9 pF of wiring, with 46 fF
between v1n and v1p, 20 fF between summ and sump and 5 fF between x1m and
x1p. The array's channels still put each summing node beside the other
side's Cs1 top plate (35 fF from summ to topn and from sump to topp, which in
ph2 are the two summing nodes) and each top plate beside its own output
(48 fF from topp to v1p, about 1 % of Ci1): the order of those eight tracks
follows the suffixes, not the halves of the circuit, and is the first thing
to change in the array's wiring.

Clocks coupling into the OTA
----------------------------
With the first floorplan's ordering of tracks, ota1's first-stage outputs ran
beside the references and DAC controls: 21 fF from x1p to vrefp, 24 fF from
x1m to vrefn, 5 fF from x1m to dn, and 6 fF from the loads' common-mode tap
to dp. The start-up bench at tt then read 21.6 mV (the first integrator's
summing nodes), against 10.6 mV for the schematic (``signoff sim``,
2026-12-24). Moving every coupling between two signal nets to vss brought it
to 16.2 mV; moving only those of the summing nodes, of the outputs, or of the
CMFB nodes changed nothing; moving those of x1p, x1m, the tail, the
common-mode tap and the nulling nodes brought it to 12.1 mV. So the clocked
nets kicked the OTA's high-impedance nodes. These nodes (x1p, x1m, tail,
cm1, zp, zm, cmr, cmfb) now each run between vss shields in every channel
that they reach, and couple almost only to vss: x1p to vrefp is 2.8 fF. The
start-up bench then read 12.6 / 11.1 / 30.0 mV at tt / slow / fast, where
the schematic reads 10.6 mV at tt and 23.1 mV at fast: start-up at fast,
pending since the first landed circuit, is further off with the layout.

Fingers as devices
------------------
Magic extracts each finger as a transistor of its own: 188 transistors for
the first integrator's 73, which would have made the modulator's 290 about
405 and each cycle that much dearer. ``layout/merge_fingers.py`` joins the
fingers of each transistor, and the two halves of each matched pair, back
into one instance with ng fingers, with widths, areas and perimeters added,
and drops the tied dummies; every capacitance stays as Magic extracted it.
``signoff`` checks that this netlist matches the schematic and holds Magic's
capacitance. In 48-cycle scratch runs at tt, three of them with five other
simulations sharing the machine (2026-12-24), the schematic took 2111 Newton
iterations and 3.82 s a cycle, and the project's netlist 2152 iterations and
3.97 s: the drawn first integrator costs 2 % more iterations and about 4 %
more CPU than its schematic, on the same 290 transistors. A variant that sent
couplings under 1 fF to vss (870 of the 1250 capacitors, before the shields) took 2154 iterations
and 4.08 s in the same batch, no cheaper within the noise of a shared
machine, so every coupling stays.

Stops on the extracted netlist
------------------------------
Every change of circuit moves the stops, so the count starts again on the
extracted first integrator, with the one setting (gear, chgtol 1e-16, 2026-12-24,
the netlist with the vss shields):

- ``signoff sim`` of the power bench (112 cycles), the start-up bench (16
  cycles) and the transfer bench (744 cycles) at tt, slow and fast;
- a 48-cycle cost run at tt and at slow;
- three 250-cycle runs of the modulator fixture at each corner, at DC inputs
  between -0.4 and +0.45 of full scale, each on one core.

None stopped: 1670 cycles at tt, 1670 at slow and 1622 at fast, and then the
2096 cycles of ``make demo`` on commit 7eee82d at tt with its tone (74.65 dB
SNDR), 3766 at tt in all, against the
10,000 at tt and 5,000 at slow and at fast that adoption asks. The earlier
netlists of the same day (common-mode resistors at a tenth, before the
shields) are not counted; one stop of the schematic with the resistors at a
tenth is in "Drawing the first integrator".

The clean-clone CI run of commit 7eee82d added 872 cycles at tt (power,
start-up and transfer benches) and 760 at slow and at fast (start-up and
transfer), none stopping. Then ``signoff sim`` of ``trim/trim.toml`` on
commit 51130e3 (the same circuits, 2026-12-25, ``doc/trim.rst``) ran 30 of
the trimmed-offset row's 60 runs, each 48 µs (384 cycles) on one core, 1650
to 1870 s a run with eight or nine runs sharing the machine: seeds 1 to 16 at
tt and 1 to 7 at slow and at fast. One stopped: slow, seed 7, with
"timestep too small" at 37.781 µs, in cycle 302 of its run, 31.25 ns into
the cycle, which is the clock's rising edge, during the 200-cycle window at
its selected code 33; ngspice named node vcm. A rerun of that deck with the
selection's result put in directly, every node saved from 37.7 µs on, and
no ``interp`` (2026-12-25) ran to 48 µs without a stop, so the stop hangs on
details that output options move, and what switched at it was not seen. In
all, on the extracted
netlist with chgtol 1e-16: none in 10,782 cycles at tt and 5,070 at fast,
one in 5,036 at slow. The setting therefore misses adoption's count at slow
as well; the benches keep it because it is the only setting that has run
this far, and a stop still fails its row.

``make trim KEEP=doc/trim.rst`` on commit 40f4c0d (the same circuits, fixture
and setting, 2026-12-25) ran the other 30 runs, seeds 17 to 20 at tt and 8 to
20 at slow and at fast, eight at a time on the 8 cores, 1151 to 1522 s a
run that finished and 91 minutes in all, and kept the 30 above in
``doc/trim.rst``. One more stopped: tt seed
18, "timestep too small" at 24.906 µs, in cycle 199, again 31.25 ns into the
cycle at the clock's rising edge and again at node vcm, in the 200-cycle
window at its selected code 31. The other 29 finished. With them, chgtol
1e-16 on the extracted netlist has one stop in 12,133 cycles at tt, one in
10,028 at slow and none in 10,062 at fast. Cause: not found; both stops fall
on the clock's rising edge and name the fixture's VCM node (50 Ω and 200 pF
from its source), the part of the cycle (between the clock's rising edge and
the start of ph1) where the review's trials with the default charge
tolerance stopped until breakpoints were put a few tenths of a nanosecond
ahead of the edges (sumtrim design review, review of the circuits at commit
d716fba, C1). Fix: none adopted; the row fails on these two runs and stays pending,
and adoption now misses at tt as well as at slow.

The trial circuit's 60 runs of commit 9778cbf (first attempt above), which
``doc/trim.rst`` held before, read at most 1.12 / 1.26 / 1.26 mV at tt /
slow / fast in the 57 runs that finished. The 30 runs on the extracted first
integrator read 1.12 / 1.26 / 0.70 mV in the 29 that finished, and all 60
read 1.12 / 1.26 / 1.26 mV in the 58 that finished.


The drawn block's own row
-------------------------
The clean-clone CI run of commit 7eee82d ended SIGNOFF FAIL in
``signoff/sumtrim_int1.toml``: its settling row read 0.0024 / 0.0040 /
0.0004 % at tt / slow / fast, met, but its bench was ``benches/settle.sp``,
which runs the phase generator, the second integrator, the trim array and
the comparator around the drawn block as schematics, and kind analog judges
a row only when every block of its deck is drawn. Cause: the row was put on
the modulator's bench instead of one of the block alone. Fix:
``benches/settle_int1.sp`` holds the drawn block and nothing else of the
modulator. Its phases are ideal pulses with the 50 % points that
``sumtrim_phases`` gives at tt with its gate loads (``signoff sim`` of a
scratch deck at each corner, 2026-12-25; up to 4.4 ns later at slow, which
does not move a read taken from the bench's own ph2 edge), 0.4 ns
transitions and 150 Ω of source resistance (its final 5u and 12u inverters
measure 130 to 223 Ω on across the corners). The second integrator's Cs2a
and 30 fF stay on the outputs all the time, a heavier load than the
modulator's in ph2, and 81 fF on each top plate stands for the trim array.
``signoff sim signoff/sumtrim_int1.toml settle_int1`` read 0.0023 / 0.0028 /
0.0002 % at tt / slow / fast (2026-12-25), against 0.0024 / 0.0040 / 0.0004 %
with the real neighbours, and ``signoff run signoff/sumtrim_int1.toml`` then
ended SIGNOFF PASS. The modulator's settling row keeps ``benches/settle.sp``.


The closed form's integrator swing
----------------------------------
The closed-form third harmonic (Modeling Harmonic Distortion by the Effect of
Finite and Nonlinear DC-Gain of the Op-Amp for Switched-Capacitor Sigma-Delta
Modulators, chapter 4), evaluated at the tone's own frequency, reads -37.3 to
-32.1 dBc at every corner and sample of ``make demo`` on commit a6d55e5, where
the model's own noise-off run reads -123.6 to -118.5 dBc. Its rise at ten times
q2 is about 1.5 dB against the model's 21 to 27 dB. Cause: its equation 4.14
takes the first integrator's output as that of an open integrator fed by the
tone, a1 A_in / (2 sin(omega T / 2)) = 7.4 V at 12 kHz, so the q4 term
dominates. In the loop the first integrator carries x(n) - x(n-2), 0.141 V of
tone in the model's run. Fix: none in the design. The prediction is kept as a
listed miss (``doc/distortion.rst``, pending rows ``hd3_prediction`` and
``hd3_slope``), and the gain sweep (``doc/gain_sweep.rst``) judges ota1's gain
from the model's own spectrum instead.

Block runs for the model
------------------------
The first step run of ota1 for its slew rate held the input and common-mode
nodes with 1e9 H chokes, as the AC decks do, and ngspice stopped near 1e-14 s
in three of five mismatch samples. Cause: in a transient the choke's branch
equation scales with L over the step, which the solver cannot balance at the
first steps. Fix: the step deck holds those nodes with 1 GΩ resistors, and
only the AC and DC decks keep the chokes. The .noise run of ota1 failed with
the KLU solver, so its deck selects the Sparse solver.

Each block run is its own ngspice deck under the run's header, so every deck
draws its own mismatch at the run's ``.option seed``. The blocks get a valid
draw at each sample, but not the draw that the same devices get inside a
modulator deck, so a model sample and a transistor sample of the same number
are not the same circuit.

The model's settling
--------------------
The model settles ota1 with one pole at the loop's unity-gain frequency (58
to 70 MHz), about 20 time constants in the 53 ns of ph2, so its settling term
lies 233 to 262 dB below the signal. The transistor settling bench reads
0.0024 % of a full-scale step at tt, which is slower than one pole predicts.
Cause: the transistor loop has a slow tail (the CMFB and the second stage's
doublet) that a one-pole model leaves out. Fix: none yet. The term is printed
as the model rates it and is not used to judge settling, which stays on the
transistor row.

Planted fault in the model's path
---------------------------------
A halved Miller capacitor raises GBW and cannot lower the model's SNDR, and
the first integrator's schematic does not reach a deck, so the model's fault
is Cs2b drawn at twice its area in ``cells/sumtrim_int2.spice``
(``tests/faults/int2_cs2b.patch``). In the trial (``signoff run
signoff/sumtrim.toml --only faults`` on the tree of commit a6d55e5, stopped
once the model runs of the fault and of the clean tree had finished,
2026-12-25) the fault read 66.3 to 69.5 dB over the 15 runs of the sndr row,
every one below 70 dB, against 71.4 to 74.7 dB without it.

The demo's runs
---------------
As first written, ``benches/demo.py`` expected one model run a corner, but
``signoff sim`` runs the sndr row's five mismatch samples at each corner. Fix:
``benches/demo.py`` takes every run, names a corner that has none, and draws
the worst run's spectrum.

Start-up at fast transistors and slow passives
----------------------------------------------
``make crossings`` on commit a728d6d (2026-12-25) reads the start-up
common-mode error at 24.4 mV with fast transistors and slow passives, against
20 mV, at a summing node of the second integrator, as at the fast corner. The
crossings record of 2026-12-24 (18.0 mV, every row met) was from the first
integrator's schematic. Cause and fix are those of the fast corner (Start-up
at the fast corner), which stays pending.

The code below the nearest
--------------------------
The calibration logic clears a trial bit when the step's sinc2 mean is
positive, so it settles on the code just below the offset rather than the
nearest one. In the first ``cal`` bench run (``signoff sim`` of the logic's
first cut, 2026-12-25) it landed one code under the best code at 4 of 11
offsets, exactly at the row's 1 LSB limit. Cause: the successive-approximation
rule decides the sign of the residue, which leaves up to one LSB of one sign.
Fix: none in this design. The row is met at its limit, and the trimmed offset
after such a code is at most one LSB (0.77 mV), inside the 3 mV row.

The logic in d_cosim
--------------------
In the first co-simulation deck d_cosim drove every output of the logic low
until the logic first changed it, so the operating point saw RST low and code
0. Fix: the wrapper ``cosim/sumtrim_cal_cosim.sv`` inverts RST, CAL and
TRIM[5] and the node list inverts them back, so the operating point sees RST
and CAL high and code 32. With one XSPICE instance in the deck ngspice also
tightens the truncation tolerance from 7 to 1, which cost 3,906 Newton
iterations a cycle against 2,142 (360-cycle trial at tt, 2026-12-25). Fix:
``set xtrtol=7`` in the deck, back to 2,125, and the bench fails if ngspice
reports the change.

``signoff sim`` runs seeds 1 to N and cannot run one seed alone, so the worst
seed of the trim table at tt (seed 8) first meant eight full runs of about two
hours. Fix: ``benches/cosim.py`` simulates only the worst seed of its corner
and prints a line for each other seed, which it leaves out, and ``make cosim``
runs the three corners side by side on one core each. In the first ``make
cosim`` (the tree of commit 73bb13a, 2026-12-25) signoff failed each left-out
seed, because the bench returned before it read $SIGNOFF_NETLIST, so the
target exited non-zero although the three simulated runs finished. Fix: the
bench reads the netlist and the trim weights before it decides on the seed,
and ``doc/cosim_table.py`` lists the left-out seeds apart from the runs.
``make cosim`` on commit d43ad5e (2026-12-25), after that fix and with all 60
trim runs in the table, exited 0 with the left-out seeds listed.

In those runs the logic chose code 33 at tt seed 8 and slow seed 1, where the
trim table lists code 32 for the same seeds (1.12 and 1.26 mV there, 0.28 and
0.42 mV at code 33). The rule applied to each co-simulation's own code-32
window also gives 33. The logic releases RST one cycle later than the trim
bench's fixture and drives its outputs about 32 ns into the cycle, so the two
runs' code-32 means differ, by one step of the 128-cycle mean (0.34 mV) at tt and two at slow, which
is enough to move the rule across a code boundary. Nothing was changed; the
trimmed-offset row keeps the trim bench's figures and cites the co-simulation.
In the run of commit d43ad5e the worst seed at fast was seed 13 (1.26 mV at
code 33 in the trim table); the logic chose 33 there too, the rule's code from
the run's own window, and read 0.98 mV; tt seed 8 and slow seed 1 read 0.28
and 0.42 mV at code 33 again.

Clock tree of the calibration logic
-----------------------------------
With 100 µm between clock buffers the root buffer of the routed logic drove
16 sinks, over the kit's limit of 8. Fix: clusters of 8 and 50 µm between
buffers in ``flow/config.mk``. The worst setup slack (19.1 ns at slow) is the
reset input's 20 ns bound into the reset synchroniser; the clocked paths have
about 91 ns.

Settling read at one point
--------------------------
The settling row reads the first integrator's error at one instant, 50 ns
after the start of ph2. The waveform of the settling bench at tt (a copy of
the deck that wrote it, 2026-12-25) shows that this instant falls where the
ringing crosses zero: around it the error's envelope is about 0.005 %, and
about 0.01 % near 40 ns, against 0.0024 % read at 50 ns. Both are far inside
0.1 %, so the design is unchanged, and the datasheet plots the waveform
(``doc/datasheet_settle.png``) so that the envelope can be read.

Cost before the restartable runs
--------------------------------
This is the record of cost and CI time up to commit e152724, when every clocked
bench was one ngspice run at chgtol 1e-16 and the spectrum stayed outside CI.

Nine tenths of the simulation time is the evaluation of the transistors, every
one of them at every Newton iteration, so the cost of a cycle is counted in
device-iterations: PSP transistors times Newton iterations. The figures below
come from scratch runs of the modulator fixture at one DC input, 48 cycles
after reset, with five to nine simulations sharing the 8 cores (2026-12-24,
see "Short steps only at the edges" and "Fingers as devices"); CPU times from
different batches are comparable only roughly.

.. list-table::
   :header-rows: 1

   * - Circuit and setting
     - PSP
     - Newton iterations a cycle, tt / slow
     - Points a cycle, accepted + rejected, tt
     - Device-iterations a cycle, tt / slow
     - CPU a cycle, tt / slow
     - Stops
   * - first integrator drawn and extracted (the benches' netlist), chgtol
       1e-16
     - 290
     - 2146 / 2328
     - 480 + 174
     - 622,000 / 675,000
     - 4.10 / 5.62 s
     - one in 12,133 cycles at tt, one in 10,028 at slow and none in 10,062 at
       fast, each stop in a trim run (see "Stops on the
       extracted netlist")
   * - first integrator's schematic of this commit, chgtol 1e-16
     - 290
     - 2111 / 2325
     - 462 + 172
     - 612,000 / 674,000
     - 3.49 / 4.83 s
     - none in the ``--schematic`` runs of the settling, start-up, power and
       transfer benches listed in ``doc/extraction.rst``; one stop at tt
       (power bench, cycle 7) with the common-mode resistors at a tenth
       of their value (see "Drawing the first integrator")
   * - circuits of commit d716fba, chgtol 1e-16
     - 290
     - 2122 / 2330
     - 465 + 175
     - 615,000 / 676,000
     - 3.72 / 4.22 s
     - none in the CI run of 5f5fd64 (power, start-up, settling and transfer
       benches)
   * - trial circuit, chgtol 1e-16
     - 270
     - 2007 / 2227
     - 444 + 162
     - 542,000 / 601,000
     - 3.14 / 3.73 s
     - stopped at tt in cycle 3 of the power and transfer benches (CI run of
       dc9d257)
   * - first attempt: trial circuit, time marks, default chgtol, trtol 12
     - 270
     - 945 / 985
     - 209 + 42
     - 255,000 / 266,000
     - 1.49 / 1.59 s
     - 3 in the 60 trim runs (22,031 cycles), none in 2000 screening cycles
   * - second attempt: more marks after the decision
     - 270
     - 1011 / 1058
     - 235 + 41
     - 273,000 / 286,000
     - 1.95 / 2.11 s
     - not counted

The first attempt's stops by corner, from the 60 trim runs: none in 7700
cycles at tt, one in 7320 cycles at slow and two in 7011 cycles at fast.
Adoption needs none in 10,000 cycles at tt and 5,000 at slow and at fast, so
the benches keep chgtol 1e-16.

On the extracted first integrator the count starts again. Before the CI run of
commit 7eee82d, the runs of the power, start-up and transfer benches at each
corner, a 48-cycle cost run at tt and at slow, and three 250-cycle runs at
each corner ran 1670 cycles at tt, 1670 at slow and 1622 at fast without a
stop (2026-12-24); that CI run added 872 cycles at tt and 760 at slow and at
fast, and ``make demo`` of that commit 2096 at tt with its tone, none
stopping. Then 30 trim runs of 384 cycles (``signoff sim`` of
``trim/trim.toml`` on commit 51130e3, 2026-12-25, ``doc/trim.rst``) ran 16 at
tt and 7 at slow and at fast: one stopped, slow seed 7 in cycle 302 at the
clock's rising edge. ``make trim KEEP=doc/trim.rst`` on commit 40f4c0d
(2026-12-25) ran the other 30, 4 at tt and 13 at slow and at fast, eight at a
time on the 8 cores in 91 minutes; a run that finished took 1369 to 1399 s at
tt, 1405 to 1522 s at slow and 1151 to 1279 s at fast, about 3.6 / 3.8 / 3.1 s
a cycle with eight runs sharing the machine. One stopped, tt seed 18 in cycle
199, again at the clock's rising edge. In all: one stop in 12,133 cycles at
tt, one in 10,028 at slow and none in 10,062 at fast, against none in 10,000
at tt and 5,000 at slow and at fast that adoption asks, so chgtol 1e-16 is not
adopted either; it stays the benches' setting because no other setting has run
as far (see "Stops on the extracted netlist").

The clean-clone CI run of commit 5f5fd64 (2026-12-24), on the schematics, took
2988 s for the whole signoff run and 2996 s for ``.ci/run``, set by the
transfer bench at slow (about 50 minutes on one core). For about 40 minutes
two scratch simulations outside CI shared the machine with it. With the
extracted first integrator the transfer bench took 3642 s at slow, 3259 s at
tt and 3104 s at fast in ``signoff sim`` runs with eight to ten simulations
sharing the machine (2026-12-24). In the clean-clone CI run of commit 7eee82d
(2026-12-25), with ``make demo`` sharing the machine throughout, ``signoff run
signoff/sumtrim.toml`` took 3868 s (SIGNOFF OPEN), set by the transfer bench
at slow, and ``.ci/run`` about 73 minutes in all, within the 75 minutes but
with little margin; that run ended SIGNOFF FAIL in
``signoff/sumtrim_int1.toml``, whose settling row was met but needed every
block of its deck drawn; the row now runs on the block alone (design notes,
"The drawn block's own row"). The clean-clone CI run of commit 1575937
(2026-12-25), with nothing else on the machine, took 2687 s for ``signoff run
signoff/sumtrim.toml`` (SIGNOFF OPEN; the transfer bench 2681 s at slow, 2430
s at tt and 2311 s at fast), 13 s for ``signoff/sumtrim_int1.toml`` (SIGNOFF
PASS) and 2712 s for ``.ci/run``. That is over the 30-minute aim (pending row
``ci_time``), and the spectrum bench would add about two hours of one core,
which CI cannot hold. The clean-clone CI run of commit ddb0908 (2026-12-25),
with nothing else on the machine, took 2541 s for ``signoff run
signoff/sumtrim.toml`` (SIGNOFF OPEN, the same figures), 14 s for
``signoff/sumtrim_int1.toml`` (SIGNOFF PASS) and 2571 s for ``.ci/run``. The
clean-clone CI run of commit 038b695 (2026-12-25), the first with the
calibration logic's benches and flow, took 2907 s for ``signoff run
signoff/sumtrim.toml`` (SIGNOFF OPEN, every row met but those pending), 14 s
for ``signoff/sumtrim_int1.toml`` (SIGNOFF PASS) and 2937 s for ``.ci/run``,
with the three ``make cosim`` runs sharing the machine throughout; the flow
bench took about 3.5 minutes and the ``cal`` and ``reset`` benches under a
minute. The clean-clone CI run of commit a96bcb8 (2026-12-25), the first with
the model and agreement benches, took 2796 s for ``signoff run
signoff/sumtrim.toml`` (SIGNOFF OPEN), 14 s for ``signoff/sumtrim_int1.toml``
(SIGNOFF PASS) and 2826 s for ``.ci/run``, with one to four scratch
simulations of other work sharing the machine. The transfer bench at slow set
it (2668 s). The agreement bench took 2438 s at tt, 19 s of block runs and one
transistor run of 744 cycles without a stop, and each of the model bench's 15
runs took 15 to 20 s. The whole run is about 190 core-minutes, so a machine
with two cores would need about 95 minutes, over CI's 75 (pending row
``ci_time``). The clean-clone CI run of commit d43ad5e (2026-12-25), the first
after all 60 trim runs, took 3359 s for ``signoff run signoff/sumtrim.toml``
(SIGNOFF OPEN, 23 of 26 spec items, the same open items; faults 3 of 3), 13 s
for ``signoff/sumtrim_int1.toml`` (SIGNOFF PASS) and 3391 s for ``.ci/run``,
with the three runs of ``make cosim`` sharing the machine throughout; the
transfer bench at slow took 3168 s and the agreement bench 2924 s.

Runs that survive a stop
------------------------
A diverged Newton attempt ends an ngspice run (see "Why a stopped run cannot
recover"), so a long run bought its safety with a charge tolerance of 1e-16 C
and still lost 2 of the 60 trim runs. The long benches (spectrum, transfer,
agreement and trim) now advance the modulator in segments of 32 cycles through
one driver, ``benches/segments.py``. Each segment is a fresh ngspice run that
starts from the state kept at the end of the last one: ``.ic`` on every circuit
node without ``uic``, so that the operating point is solved with those nodes
held and the devices' internal nodes follow. The fixture's sources start where
the run left them: a resumed leg holds RST low and moves its edge beyond the
run, the tone starts at its phase at that cycle, and the inputs' operating
point is their level there. The clock and the time marks need no shift,
because a segment starts on a whole cycle. A segment that stops is run again
from the same state with the safe setting (the benches' former one), then with
the safe setting and a 0.25 ns maximum step, which takes another path, and
only then does the run fail, naming the cycle and node.

Two faults were met on the way. The output of ``interp`` dropped points of its
grid where an accepted time step spanned more than one of them (seen in a
small RC deck with a 125 ns maximum step on a 62.5 ns grid); the driver now
checks the count and the times of the points it reads, and the grid (a quarter
cycle) never holds two points between two breakpoints of the clock. Its legs
give a maximum step of 62.5 ns, which the clock's breakpoints, 62.4 ns apart
at most, imposed already. The inputs' sources gave the operating point their
DC value of 0 V, so a resumed leg would have stepped both inputs from 0 V to
their level at its first time point; a resumed leg now gives them their level
at its start.

A restart costs nothing measurable: 24 cycles at tt at the safe setting took
49,458 Newton iterations and 92.8 s of CPU as one leg and 49,539 iterations and
92.4 s as two legs of 12 (scratch runs of the driver, 2026-12-26), with the same
bits. A restart changes no bit either. The restart bench (``make setting``) runs
90 cycles at 0.1 of full scale at the safe setting once whole and once
restarted from the state kept at cycle 50, where a first leg of 50 cycles
starts with the same step as a longer one. The 40 bits after the restart
equalled the uninterrupted run's at tt and at slow, while v1 moved by at most
28 / 4 µV and v2 by 464 / 62 µV at tt / slow (``signoff sim`` of
``setting/setting.toml`` on commit 7632a1f, 2026-12-26). At two mismatch samples
at tt the 40 bits equalled too, with v1 moved by at most 32 and 16 µV and v2 by
625 and 462 µV (the same bench with ``--samples 2`` on the same commit), so a
restarted run keeps its sample's draw.

A stopped segment runs again at the safe setting only up to the cycle after
the stop, and the rest of the segment goes back to the adopted setting, so a
stop costs on average half a segment at the safe setting.

The strobe held in reset
------------------------
Two of the three stops of the first attempt at time marks (see "Short steps
only at the edges") were the comparator regenerating for several nanoseconds
during RST, when the second integrator's outputs sit away from VCM and its
decisions are void anyway. RST now holds the strobe low: the last strobe
inverter of ``sumtrim_phases`` became a NOR with RST, its series PMOS pair
twice as wide as the old pull-up to keep the strobe's rise.
The phases, comparator and rails benches still meet their rows at every corner
(gap 4.61 / 6.20 / 3.81 ns, bottom-plate delay 3.16 / 4.64 / 2.43 ns, decision
0.58 / 1.49 / 0.37 ns with no wrong decision, rail excursion 116.0 / 131.2 /
120.3 mV at tt / slow / fast, ``signoff sim`` of the three benches on the
circuits of commit fad06d9 and the clean-clone CI run of commit f900a6d,
2026-12-26). The rail excursion at slow rose from 102.4 mV: the strobe itself
now rises 131 mV above VDD there, against 200 mV allowed, while the node between
the series PMOS pair moves between 0.96 and 1.12 V. Its cause was not traced
further.

The adopted setting
-------------------
With a stop made recoverable, a cheaper setting is judged by its figures, and
its stops count only as cost: a stop costs the lost part of a segment and the
segment again at the safe setting, about 90 cheap cycles' worth. Each setting
below ran 40 cycles from one kept state (cycle 40 of a safe run at 0.1 of full
scale) at every corner, against the safe setting from the same state. The
probes are v1 and v2 (differential) late in ph1 (93.75 ns into the cycle,
where the clock's falling edge puts a time point and both outputs are held),
compared up to the first differing bit (scratch runs of the driver on the
circuits of commit fad06d9, five to twelve simulations sharing the 8 cores,
2026-12-26). The marks are those of the first attempt (``benches/marks.inc``).

.. list-table::
   :header-rows: 1

   * - Setting (gear, itl4 100, rshunt 1e12)
     - Newton iterations a cycle, tt / slow / fast
     - Largest v1 / v2 difference before the bits part, tt / slow / fast (mV)
   * - safe: chgtol 1e-16
     - 2120 / 2351 / 2040
     - (reference)
   * - safe with a 0.25 ns maximum step
     - slow 3006
     - slow 0.054 / 0.74
   * - chgtol 1e-16, marks
     - slow 2375
     - slow 0.002 / 0.019
   * - chgtol 1e-16, trtol 12
     - slow 1957
     - slow 0.029 / 0.22
   * - chgtol 1e-15, trtol 12, marks
     - slow 1418
     - slow 0.26 / 3.0
   * - marks, default tolerances
     - slow 1169
     - slow 0.71 / 7.2
   * - marks, trtol 12 (the first attempt)
     - 920 / 997 / 936
     - 0.18 / 1.8, 1.1 / 12.3, 0.17 / 1.5
   * - marks, trtol 15
     - 857 / 918 / 872
     - 0.13 / 0.98, 1.6 / 17.4, 0.12 / 0.74
   * - marks, trtol 15, reltol 2e-3
     - 672 / 750 / stopped
     - 0.28 / 3.9, 1.0 / 4.2, stopped in the decision (cycle 72)
   * - marks, trtol 12, reltol 1.5e-3
     - 796 / 862 / 802
     - 0.12 / 0.16, 1.8 / 18.7, 0.13 / 0.27
   * - marks, trtol 15, reltol 1.5e-3
     - 751 / 797 / 751
     - 0.14 / 1.1, 1.4 / 15.9, 0.15 / 0.17
   * - marks, trtol 15, 10 ns maximum step
     - 861 / 924 / -
     - 0.05 / 0.34, 0.86 / 9.7
   * - marks, trtol 15, 5 ns maximum step
     - 871 / 939 / -
     - 0.08 / 1.8, 0.12 / 1.7
   * - marks, trtol 15, 3 ns maximum step
     - 894 / 962 / 915
     - 0.06 / 1.4, 0.025 / 0.25, 0.047 / 1.1
   * - marks, trtol 15, reltol 1.5e-3, 5 ns maximum step
     - 769 / 822 / 776
     - 0.09 / 1.7, 0.064 / 0.85, 0.15 / 2.7

Every setting with the default charge tolerance drifts at the slow corner: v1's
difference grows by about 0.04 mV a cycle, which is an input offset of about
0.2 mV, and v2, which integrates it while the bits agree, runs 12 to 19 mV
apart after 36 cycles. A maximum step bounds the drift (1.6 to 0.12 mV in v1
with 5 ns), so it builds up in the long steps of the quiet part of a phase; in
a scratch comparison over 8 cycles at slow the top plates of Cs1 still differed
by about 1 mV in mid-ph1, where they return to VCMI through their switch. The
``newtrunc`` option changed nothing. The adopted setting is gear with trtol 15,
reltol 1.5e-3, the time marks and a 5 ns maximum step.

Its first runs stopped twice at tt, 35.06 and 35.08 ns into the cycle, inside
the latch's regeneration and between the decision marks at 34.95 and 35.2 ns
(the spectrum bench in cycle 383 and the parting bench in cycle 83, on commit
0464966). The third decision pulse had duplicated the second at tt and at
fast; it now falls between the second's breakpoints (35.075 ns at tt, 34.125
ns at fast). With it the adopted setting costs 801 / 824 / 801 Newton
iterations a cycle at tt / slow / fast (234,000 device-iterations at tt on the
292 transistors). From the parting bench's kept state (cycle 50 at 0.1 of
full scale) its v1 stays within 0.090 / 0.062 / 0.064 mV of the safe
setting's, and v2 within 1.72 / 0.78 / 0.35 mV, before the bits part, which
they did not do in 40 cycles at tt and slow and did after 14 at fast
(``signoff sim`` of ``setting/setting.toml`` on commit 7632a1f, 2026-12-26).

So v1 meets 0.1 mV at every corner, but no setting cheaper than the safe one
keeps v2 within 0.1 mV until the bits part, and neither does the safe setting
against itself with a 0.25 ns maximum step (0.74 mV at slow), because v2
integrates any difference of v1 without feedback while the bits agree, so its
difference grows with the square of the cycles. That check is missed and
stays in the pending list (``setting_integration``). The setting is adopted on
its figures, below.

Spread of parted runs
---------------------
A delta-sigma loop parts from a copy of itself once a decision flips, so two
runs of one circuit at two settings give different bits after a few dozen
cycles, and each figure moves by a random amount. The model bench of that
spread (``benches/spread.py``, ``make setting``) runs the noise-free model
from 64 starts at each corner, with its own block runs, and prints the range
of each figure and the difference that 99 % of the pairs of runs stay within.
Small input errors do not part the model (1e-9 of full scale over a whole run
parted none of 64 runs), so each start is stirred with 0.05 of full scale rms
over its first 32 cycles, which parted every run from the unperturbed one by
the first cycles of its window and adds nothing inside the window.

.. list-table::
   :header-rows: 1

   * - Figure
     - 99 % of pairs within, tt / slow / fast
     - Range over 64 runs, tt / slow / fast
   * - transfer bench's sinc2 mean at -0.4 / 0 / +0.4 of full scale
     - 0.06 / 0.04 / 0.06 % of full scale at every corner
     - 0.08 / 0.06 / 0.08 % of full scale at every corner
   * - spectrum bench's SNDR
     - 8.2 / 9.3 / 8.6 dB
     - 10.1 / 11.8 / 12.0 dB
   * - trim bench's selected code, worst of 16 offsets over one LSB
     - 2 / 2 / 2 codes
     - 2 / 2 / 2 codes
   * - trim bench's final offset, worst of the same 16
     - 1.68 / 1.54 / 1.68 mV
     - 1.96 / 1.96 / 1.96 mV

These come from ``signoff sim`` of ``setting/setting.toml spread`` at the three
corners on commit 0464966 (2026-12-26), 44 s a corner. The 200-cycle sinc2 mean
moves in steps of 0.01 % of full scale, so its spread is a few steps. A
2048-cycle spectrum at OSR 64 has only a dozen noise bins in band, so its SNDR
is one draw from a wide spread (2.3 to 2.8 dB standard deviation). The selected
code is found from a 128-cycle mean, and where the offset falls near a code's
threshold two parted runs select codes up to two apart. A setting's figure is
held to the 99 % column: it must differ from the safe setting's by no more than
two parted runs of one setting do 99 times in 100.

Figures at both settings
------------------------
Each long figure at the adopted setting, beside the same figure at the safe
setting on the same circuits, with the difference held to the spread of parted
runs (previous entry). The adopted transfer, spectrum and agreement figures
come from the clean-clone CI run of commit f900a6d and its trim figures from
``signoff sim`` of ``trim/trim.toml`` with two seeds on commit 7632a1f; the
safe figures come from ``SUMTRIM_SETTING=safe signoff sim`` of the same benches
on commit fad06d9, whose circuits, fixture and safe setting are those of the
later commits (all 2026-12-26), except the safe spectrum: its run on commit
fad06d9 was stopped unfinished after about 1440 of its 2096 cycles to leave
the cores to other runs, so the table holds the safe setting's 74.65 dB from
commit 7eee82d, whose circuits differ only in the strobe, which was not yet
held low in reset.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Safe
     - Adopted
     - Difference
     - 99 % of parted pairs within
   * - transfer means at -0.4 / 0 / +0.4 FS
     - tt
     - -0.3992 / -0.0002 / +0.3992
     - -0.3992 / -0.0002 / +0.3992
     - 0 / 0 / 0 % FS
     - 0.06 / 0.04 / 0.06 % FS
   * - transfer means at -0.4 / 0 / +0.4 FS
     - slow
     - -0.3992 / -0.0002 / +0.3992
     - -0.3990 / -0.0002 / +0.3994
     - 0.02 / 0 / 0.02 % FS
     - 0.06 / 0.04 / 0.06 % FS
   * - transfer means at -0.4 / 0 / +0.4 FS
     - fast
     - -0.3992 / -0.0002 / +0.3988
     - -0.3990 / 0.0000 / +0.3990
     - 0.02 / 0.02 / 0.02 % FS
     - 0.06 / 0.04 / 0.06 % FS
   * - spectrum SNDR
     - tt
     - 74.65 dB (see below)
     - 74.43 dB
     - 0.22 dB
     - 8.2 dB
   * - trim, seed 1: code, offset
     - tt
     - 34, +0.14 mV
     - 34, +0.14 mV
     - 0, 0 mV
     - 2, 1.68 mV
   * - trim, seed 1: code, offset
     - slow
     - 34, +0.14 mV
     - 33, -0.98 mV
     - 1, 1.12 mV
     - 2, 1.54 mV
   * - trim, seed 1: code, offset
     - fast
     - 33, -0.84 mV
     - 33, -0.56 mV
     - 0, 0.28 mV
     - 2, 1.68 mV

Every difference lies within the spread, so the adopted setting's figures are
taken as right. At tt the transfer means and the trim run agree exactly,
because the bits of the two settings parted late there (in cycles 163 to 211
of the transfer runs and cycle 87 of the trim run); at slow and fast they part
from the first cycles after the reset. At
slow the code-32 mean of the trim run differs by 0.68 mV (-1.03 against -1.71
mV), which holds the slow corner's drift of about 0.2 mV of input offset (see
"The adopted setting") besides the parting. The seed-2 runs at the adopted
setting selected codes 35 / 35 / 35 and read -0.70 / -0.56 / -0.98 mV at tt /
slow / fast; their safe runs were stopped unfinished to leave the cores to the
others. The agreement row (the model against the adopted transfer runs at tt)
reads 0.040 % of full scale, against 0.060 % at the former setting.

ota1's CMFB margin on the drawn core
------------------------------------
The stability bench of the first OTA simulated the schematic ``sumtrim_ota1``
alone with estimated wiring, so its margins (70.91 degrees for the CMFB loop
at slow) left out the drawn core's parasitics. ``benches/stb_ota1.py`` now
runs the whole modulator on the extracted first integrator: a copy of the
extraction breaks the CMFB loop between the CMFB node and the gates of the
output stage's sources, and the differential loop between the summing nodes
and the input pair's gates, with voltage and current injection (Middlebrook),
AC from 1 kHz to 20 GHz. CLK is held low for the ph2 state and high for the
ph1 state, with CAL high, RST low and the trim code at 32. With the clock
held, the summing and CMFB nodes of both integrators float at DC, and the
first operating points failed or took minutes; servos through 10 MΩ now hold
them where the switched loops hold them (the summing nodes at VCMI, each CMFB
node at the outputs' common mode less VCM plus its replica node), and the
operating point converges in seconds. The bench takes about 15 s a corner.

On commit 50527ca (``signoff sim``, 2026-12-26) the CMFB loop read 58.96
degrees at slow and 58.51 degrees with slow transistors and fast passives,
both in ph2 (63.6 and 63.4 in ph1), against 60; the same bench with the
schematic first integrator read 71.48 at slow. The differential loop held, but
only just: 62.34 degrees at fast and 61.38 at fast transistors, 1.08 V and
85 °C, both in ph1.

The cause is the refresh branch in ph2. There the refresh capacitor joins
the output to the CMFB node through two 1u/2u gates, and on the drawn core
its output-side plate (ap, am) carries about 80 fF of wiring, 23 fF of it
to Cs1's bottom plate. That branch lags the sense capacitor's direct path
near the loop's 8 MHz unity gain. Trials on copies of the extraction at slow,
ph2 state, from 58.96 degrees: removing the wiring of ap and am gave 61.45,
that of the CMFB node 61.91, that of the CMFB-side plates (bp, bm) 58.82;
200 or 400 fF more from the CMFB node to vss gave 57.95 and 57.88, so a
lower loop gain does not help; sense capacitors of 7 or 13 µm side gave 53.63
and 62.62, the latter at 2 degrees of the differential margin; both ph2
refresh gates 2, 3 or 4 times wider gave 60.79, 62.70 and 63.74, the
output-side gates alone 4 or 8 times wider 62.94 and 64.05, and the CMFB-side
gates alone 4 times wider 58.03.

Attempt 1 widened both ph2 refresh gates to 4u/8u and was drawn: the CMFB
loop read 63.5 degrees at slow and 62.9 at slow transistors and fast
passives, but start-up at slow rose from 11.3 to 14.4 mV, in ota1's output
common mode, from the charge that the wider CMFB-side gate leaves on the
CMFB node when ph2 opens. Attempt 2, the design now, widens only the
output-side gates (``xs2ap``, ``xs2am``, 4u/8u), whose charge falls on the
driven output and on a plate that ph1 resets. On commit e70163e (``signoff
sim``, 2026-12-26) it reads 71.30 / 62.88 / 75.19 degrees for the CMFB loop
and 72.23 / 86.70 / 62.21 degrees for the differential loop at tt / slow /
fast, and at least 61.97 (CMFB, slow transistors and fast passives) and 61.26
degrees (differential, fast transistors at 1.08 V and 85 °C) at the five
crossings (``make crossings``); start-up reads 12.49 / 11.74 / 29.71 mV,
settling 0.0025 / 0.0049 / 0.0003 % and power 0.657 / 0.531 / 0.796 mW. The
differential loop keeps only about 1.3 degrees at its worst crossing; the
second attempt did not move it.

The planted Miller-capacitor fault patched the schematic, which the row no
longer simulates; it now edits the layout script as well and rebuilds the
layout (9.6 degrees at fast on commit e70163e, caught).
