sumtrim first integrator settling after a full-scale step
.include cells/sumtrim_int2.spice

* supplies and references through 50 ohm with 200 pF of decoupling
vdd vdd 0 {vdd}
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 50
vvcmi vcmis 0 0.3
rvcmi vcmis vcmi 50
vrefp vrefps 0 {vdd/2+0.35}
rrefp vrefps vrefp 50
vrefn vrefns 0 {vdd/2-0.35}
rrefn vrefns vrefn 50
cvcm vcm 0 200p
cvcmi vcmi 0 200p
crefp vrefp 0 200p
crefn vrefn 0 200p
iibias ibias 0 10u
ribias ibias 0 10meg
xbias ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* nine clock cycles, then a ph2 stretched to 600 ns
vclk clks 0 pwl(0 0 31.25n 0 31.35n {vdd} 93.75n {vdd} 93.85n 0 156.25n 0 156.35n {vdd} 218.75n {vdd} 218.85n 0 281.25n 0 281.35n {vdd} 343.75n {vdd} 343.85n 0 406.25n 0 406.35n {vdd} 468.75n {vdd} 468.85n 0 531.25n 0 531.35n {vdd} 593.75n {vdd} 593.85n 0 656.25n 0 656.35n {vdd} 718.75n {vdd} 718.85n 0 781.25n 0 781.35n {vdd} 843.75n {vdd} 843.85n 0 906.25n 0 906.35n {vdd} 968.75n {vdd} 968.85n 0 1031.25n 0 1031.35n {vdd} 1093.75n {vdd} 1093.85n 0 1700n 0 1700.1n {vdd})
rclk clks clk 50

* reset for 8 cycles, full-scale input, DAC held at -1
vrst rsts 0 pwl(0 {vdd} 1020n {vdd} 1020.1n 0)
rrst rsts rst 50
vrstb rstbs 0 pwl(0 0 1020n 0 1020.1n {vdd})
rrstb rstbs rstb 50
vinp inps 0 {vdd/2+0.35}
rinp inps inp 50
vinn inns 0 {vdd/2-0.35}
rinn inns inn 50
vbit bit 0 0
vbitb bitb 0 {vdd}
vcal cal 0 0
vcalb calb 0 {vdd}
vcode5 trim5 0 {vdd}
vcode0 trim0 0 0
vcode1 trim1 0 0
vcode2 trim2 0 0
vcode3 trim3 0 0
vcode4 trim4 0 0

* first integrator with its real neighbours
xphases clk rst bit bitb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb stb vdd 0 sumtrim_phases
xint1 inp inn v1p v1n v2p v2n topp topn vcm vcmi vrefp vrefn ibias
+ cal calb rst rstb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb vdd 0 sumtrim_int1
xint2 v1p v1n v2p v2n vcm vcmi vrefp vrefn ibias
+ rst rstb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb vdd 0 sumtrim_int2
xtrim topp topn trim0 trim1 trim2 trim3 trim4 trim5 vcm vrefp vrefn ph1d ph1db ph2d ph2db rst rstb vdd 0 sumtrim_trim
xcomp v2p v2n stb q qb vdd 0 sumtrim_comp

* the one setting of every clocked bench: gear, with a charge tolerance small enough
* that the step follows the charge of small devices (solver stops, design notes)
.option method=gear chgtol=1e-16 itl4=100 rshunt=1e12
.save v(v1p) v(v1n) v(ph2) v(vdd)
.tran 1n 1650n

.control
run
let vhalf = v(vdd)[0]/2
meas tran t0 when v(ph2)=$&vhalf rise=1 td=1050n
let t50 = t0 + 50n
let tend = t0 + 500n
let v1d = v(v1p) - v(v1n)
* keep the waveform for the datasheet's settling plot
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt v1d v(ph2)
meas tran v0 find v1d at=$&t0
meas tran v50 find v1d at=$&t50
meas tran vend find v1d at=$&tend
let step_v = vend - v0
if abs(step_v) < 0.1
  echo "settle: step of $&step_v V is not a full-scale step"
  quit 1
end
let error_pct = 100*abs(v50 - vend)/abs(step_v)
print error_pct step_v
.endc
.end
