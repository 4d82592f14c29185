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
stability benches now reach the summing nodes and the CMFB node through 1 MH
inductors, which are shorts at DC and open above a few kHz, and they print how
far the resulting output common mode lies from VCM.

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
one transient. The cost is still 1.9 s a cycle at the slow corner, so the
spectrum, transfer and trim rows do not fit in CI (pending).

Solver stops at the comparator strobe
-------------------------------------
ngspice stops many modulator runs with 'timestep too small', always at the
start of the rising edge of the strobe, at any step down to 1e-19 s, with
either integration method, and whatever decoupling the reference pins have.
The node it names, vcm, is a red herring: after vcm was split into separate
nets for each block, it named the net that was left. Runs with the strobe held
low, or with the set-reset latch replaced by plain inverters, did not stop,
but both change the state of the loop (it saturates, or the DAC never
switches), so they do not prove that the comparator is the cause. A NAND latch
in place of the NOR latch, larger wire loads inside the comparator, ng = 1
gates, cshunt, gmin, xmu and larger or smaller decoupling all still stopped.
The cause is not found. The modulator benches repeat a stopped run from the
start with two other integration settings and report a failure when all
three stop, and the long benches still stop in most attempts (pending).

Reset fights the first OTA
--------------------------
The reset gates hold the outputs of the first integrator at VCM while the OTA,
whose inputs are held at VCMI with its own offset, drives its outputs hard in
open loop. At the slow corner the 10u/20u output gates lose, and v1 is left at
0.58 V differential when reset ends, so the settling bench's step starts deep
in the gain curve and misses 0.1 % (pending). The same slow recovery of the
CMFB after reset misses the start-up row at the fast corner.

Reference pins without decoupling
---------------------------------
With the 40u/80u input gates, ngspice first stopped at node vcm, which was fed
through 50 Ω alone. The benches now put 200 pF of decoupling at each
reference pin, as a board would. This did not cure the stops above, but it is
the realistic source and it is kept.
