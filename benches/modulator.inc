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
* A run resumed from a kept state after the release (resumed = 1) holds RST low and moves
* its edge beyond the run, so that it adds no breakpoint.
vrst rsts 0 pwl(0 {vdd*(1-resumed)} {1020n+resumed} {vdd*(1-resumed)} {1020.1n+resumed} 0)
rrst rsts rst 50
vcal cals 0 {cal*vdd}
rcal cals cal 50

* differential input in units of full scale (0.7 V), the tone starting at phase degrees
* A resumed run solves its operating point at the inputs' level at its start, not at 0 V.
.param vin_start = {0.35*(vin_dc+vin_amp*sin(phase*0.017453292519943295))}
vinp inps 0 dc {resumed*(vdd/2+vin_start)} sin({vdd/2+0.35*vin_dc} {0.35*vin_amp} {vin_bin*8e6/2048} 0 0 {phase})
rinp inps inp 50
vinn inns 0 dc {resumed*(vdd/2-vin_start)} sin({vdd/2-0.35*vin_dc} {-0.35*vin_amp} {vin_bin*8e6/2048} 0 0 {phase})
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
