* sumtrim modulator fixture

* supplies and references through 50 ohm with 200 pF of decoupling, ramped in 100 ns where powerup = 1
vdd vdd 0 pwl(0 {vdd*(1-powerup)} 100n {vdd})
vvcm vcms 0 pwl(0 {vdd/2*(1-powerup)} 100n {vdd/2})
rvcm vcms vcm 50
vvcmi vcmis 0 pwl(0 {0.3*(1-powerup)} 100n 0.3)
rvcmi vcmis vcmi 50
vrefp vrefps 0 pwl(0 {(vdd/2+0.35)*(1-powerup)} 100n {vdd/2+0.35})
rrefp vrefps vrefp 50
vrefn vrefns 0 pwl(0 {(vdd/2-0.35)*(1-powerup)} 100n {vdd/2-0.35})
rrefn vrefns vrefn 50
cvcm vcm 0 200p
cvcmi vcmi 0 200p
crefp vrefp 0 200p
crefn vrefn 0 200p
iibias ibias 0 pwl(0 {10u*(1-powerup)} 100n 10u)
ribias ibias 0 10meg

* clock, rising 31.25 ns into each period so that t = k*125 ns is mid-ph2
vclk clks 0 pulse(0 {vdd} 31.25n 100p 100p 62.4n 125n)
rclk clks clk 50

* reset for 8 cycles, released at the end of a ph2
vrst rsts 0 pwl(0 {vdd} 1020n {vdd} 1020.1n 0)
rrst rsts rst 50
vcal cals 0 {cal*vdd}
rcal cals cal 50

* differential input in units of full scale (0.7 V)
vinp inps 0 dc 0 sin({vdd/2+0.35*vin_dc} {0.35*vin_amp} {vin_bin*8e6/2048} 0)
rinp inps inp 50
vinn inns 0 dc 0 sin({vdd/2-0.35*vin_dc} {-0.35*vin_amp} {vin_bin*8e6/2048} 0)
rinn inns inn 50

* offset-binary trim code
vt0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 trim5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* modulator and its logic load
xdut inp inn bit clk rst cal trim0 trim1 trim2 trim3 trim4 trim5 ibias vcm vcmi vrefp vrefn vdd 0 sumtrim
cbit bit 0 15f

* time marks
* Each pulse across its own resistor puts four breakpoints into every cycle, so the
* solver restarts with a short step a few tenths of a nanosecond before each edge of
* the phases and through the comparator's decision. A long step that runs into one of
* those edges stops the run. The edges are those of the modulator at the three sign-off
* corners, told apart by their supplies; a run at another corner needs its own marks.
.param edge_ph2d = {vdd < 1.14 ? 36.3n : (vdd > 1.26 ? 33.9n : 34.6n)}
.param edge_ph1 = {vdd < 1.14 ? 42.5n : (vdd > 1.26 ? 37.7n : 39.3n)}
.param edge_ph1end = {vdd < 1.14 ? 94.6n : (vdd > 1.26 ? 94.1n : 94.2n)}
.param edge_ph1d = {vdd < 1.14 ? 99.4n : (vdd > 1.26 ? 96.7n : 97.6n)}
.param edge_ph2 = {vdd < 1.14 ? 106.0n : (vdd > 1.26 ? 100.7n : 102.5n)}
.param late_decision = {vdd < 1.14 ? 1.35n : 0.35n}
vmark1 mark1 0 pulse(0 1 {edge_ph2d - 0.6n} 0.2n 0.25n 0.25n 125n)
rmark1 mark1 0 1k
vmark2 mark2 0 pulse(0 1 {edge_ph2d + 0.35n} 0.25n 0.25n 0.25n 125n)
rmark2 mark2 0 1k
vmark3 mark3 0 pulse(0 1 {edge_ph2d + late_decision} 0.25n 0.25n 0.25n 125n)
rmark3 mark3 0 1k
vmark4 mark4 0 pulse(0 1 {edge_ph1 - 0.6n} 0.2n {edge_ph1end - 0.1n - 93.95n} {93.95n - edge_ph1 + 0.4n} 125n)
rmark4 mark4 0 1k
vmark5 mark5 0 pulse(0 1 {edge_ph1d - 0.6n} 0.2n 0.2n {edge_ph2 - edge_ph1d - 0.2n} 125n)
rmark5 mark5 0 1k
