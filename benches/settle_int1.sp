sumtrim first integrator alone, settling after a full-scale step
* The drawn block with nothing else of the modulator around it, so that its row stands on
* its own layout. The phases are ideal sources with the edges of sumtrim_phases, its
* neighbours are the loads they put on it, and the step and the read are those of
* benches/settle.sp, which runs the same block among its real neighbours.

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

* phases of the clock of benches/settle.sp (rising at 31.3 ns + k 125 ns, falling 62.5 ns
* later), nine cycles, then a ph2 stretched to 600 ns. Edge times are those that
* sumtrim_phases gives at tt with its gate loads (50 % points after the clock edge: ph1
* 9.0 ns on, 0.6 ns off; ph1d 9.7 ns on, 4.0 ns off; ph2 9.45 ns on, 0.6 ns off; ph2d
* 10.1 ns on, 3.75 ns off; up to 4.4 ns later at slow), with 0.4 ns transitions. The step
* is read from this bench's own ph2 edge, so the corner's timing does not move the read.
vp1 p1 0 pulse(0 {vdd} 40.05n 0.4n 0.4n 53.75n 125n)
vp1d p1d 0 pulse(0 {vdd} 40.75n 0.4n 0.4n 56.45n 125n)
vp2 p2 0 pulse(0 {vdd} 103.05n 0.4n 0.4n 53.25n 125n)
vp2d p2d 0 pulse(0 {vdd} 103.7n 0.4n 0.4n 55.75n 125n)
* the clock stops after cycle 9: each phase is held where its pulse already is at the hold
bph1 ph1s 0 v = time < 1.12u ? v(p1) : 0
bph1d ph1ds 0 v = time < 1.12u ? v(p1d) : 0
bph2 ph2s 0 v = time < 1.13u ? v(p2) : {vdd}
bph2d ph2ds 0 v = time < 1.13u ? v(p2d) : {vdd}
bph1b ph1bs 0 v = {vdd} - v(ph1s)
bph1db ph1dbs 0 v = {vdd} - v(ph1ds)
bph2b ph2bs 0 v = {vdd} - v(ph2s)
bph2db ph2dbs 0 v = {vdd} - v(ph2ds)
* 150 ohm: the final inverters of sumtrim_phases (5u and 12u) measure 130 to 223 ohm on
rph1 ph1s ph1 150
rph1b ph1bs ph1b 150
rph1d ph1ds ph1d 150
rph1db ph1dbs ph1db 150
rph2 ph2s ph2 150
rph2b ph2bs ph2b 150
rph2d ph2ds ph2d 150
rph2db ph2dbs ph2db 150

* DAC held at -1: the steering gates pass BITB, so dn follows ph2d and dp stays low
rdn ph2ds dn 150
rdnb ph2dbs dnb 150
vdp dp 0 0
vdpb dpb 0 {vdd}

* reset for 8 cycles, full-scale input
vrst rsts 0 pwl(0 {vdd} 1020n {vdd} 1020.1n 0)
rrst rsts rst 50
vrstb rstbs 0 pwl(0 0 1020n 0 1020.1n {vdd})
rrstb rstbs rstb 50
vinp inps 0 {vdd/2+0.35}
rinp inps inp 50
vinn inns 0 {vdd/2-0.35}
rinn inns inn 50
vcal cal 0 0
vcalb calb 0 {vdd}

* second integrator held at VCM (its output feeds Cr), with its sampling capacitor
* Cs2a (0.3125 pF) and 30 fF of wiring and switch junctions left on v1 all the time,
* a heavier load than the modulator's, whose sampling switch is open in ph2
vv2p v2p vcm 0
vv2n v2n vcm 0
cl1p v1p vcm 0.3425p
cl1n v1n vcm 0.3425p

* trim array on the top plates: 63 LSB of 1.107 fF and about 10 fF of its switches,
* its bottom plates held at VCM
ctp topp vcm 81f
ctn topn vcm 81f

xint1 inp inn v1p v1n v2p v2n topp topn vcm vcmi vrefp vrefn ibias
+ cal calb rst rstb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb vdd 0 sumtrim_int1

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
meas tran v0 find v1d at=$&t0
meas tran v50 find v1d at=$&t50
meas tran vend find v1d at=$&tend
let step_v = vend - v0
if abs(step_v) < 0.1
  echo "settle_int1: step of $&step_v V is not a full-scale step"
  quit 1
end
let error_pct = 100*abs(v50 - vend)/abs(step_v)
print error_pct step_v
.endc
.end
