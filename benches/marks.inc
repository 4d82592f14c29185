* sumtrim time marks of the adopted setting

* Each pulse across its own resistor puts four breakpoints into every cycle, so the solver
* restarts with a short step a few tenths of a nanosecond before each edge of the phases and
* through the comparator's decision. A long step that runs into one of those edges stops
* the run. The edges are those of the modulator at the three sign-off corners, told apart by
* their supplies; a run at another corner needs its own marks.
.param edge_ph2d = {vdd < 1.14 ? 36.3n : (vdd > 1.26 ? 33.9n : 34.6n)}
.param edge_ph1 = {vdd < 1.14 ? 42.5n : (vdd > 1.26 ? 37.7n : 39.3n)}
.param edge_ph1end = {vdd < 1.14 ? 94.6n : (vdd > 1.26 ? 94.1n : 94.2n)}
.param edge_ph1d = {vdd < 1.14 ? 99.4n : (vdd > 1.26 ? 96.7n : 97.6n)}
.param edge_ph2 = {vdd < 1.14 ? 106.0n : (vdd > 1.26 ? 100.7n : 102.5n)}
.param late_decision = {vdd < 1.14 ? 1.35n : (vdd > 1.26 ? 0.225n : 0.475n)}

* before ph2d ends and through the decision, the third pulse between the second's
* breakpoints at tt and fast, where the latch regenerates (35.1 and 34.2 ns), and after
* them at slow, where it takes 1.5 ns
vmark1 mark1 0 pulse(0 1 {edge_ph2d - 0.6n} 0.2n 0.25n 0.25n 125n)
rmark1 mark1 0 1k
vmark2 mark2 0 pulse(0 1 {edge_ph2d + 0.35n} 0.25n 0.25n 0.25n 125n)
rmark2 mark2 0 1k
vmark3 mark3 0 pulse(0 1 {edge_ph2d + late_decision} 0.25n 0.25n 0.25n 125n)
rmark3 mark3 0 1k

* before ph1 starts and around its end
vmark4 mark4 0 pulse(0 1 {edge_ph1 - 0.6n} 0.2n {edge_ph1end - 0.1n - 93.95n} {93.95n - edge_ph1 + 0.4n} 125n)
rmark4 mark4 0 1k

* before ph1d ends and before ph2 starts
vmark5 mark5 0 pulse(0 1 {edge_ph1d - 0.6n} 0.2n 0.2n {edge_ph2 - edge_ph1d - 0.2n} 125n)
rmark5 mark5 0 1k
