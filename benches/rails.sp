phase generator and comparator rail excursion

.param vcm={vdd/2} vin=20m
vdd vdd 0 {vdd}

* Clock and phase generator with its switch loads
vclk clks 0 pulse(0 {vdd} 10n 0.1n 0.1n 62.4n 125n)
rclk clks clk 50
xph clk 0 q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb stb vdd 0 sumtrim_phases
c1 ph1 0 0.25p
c2 ph1b 0 0.25p
c3 ph2 0 0.25p
c4 ph2b 0 0.25p
c5 ph1d 0 0.3p
c6 ph1db 0 0.3p
c7 ph2d 0 0.2p
c8 ph2db 0 0.2p
c9 dp 0 0.1p
c10 dpb 0 0.1p
c11 dn 0 0.1p
c12 dnb 0 0.1p

* Integrator outputs that flip sign every two cycles, changing in ph2
vinp inps 0 pulse({vcm - vin/2} {vcm + vin/2} 90n 0.1n 0.1n 249.9n 500n)
vinm inms 0 pulse({vcm + vin/2} {vcm - vin/2} 90n 0.1n 0.1n 249.9n 500n)
rinp inps inp 2k
rinm inms inm 2k
cinp inp 0 0.5p
cinm inm 0 0.5p

* Comparator driving the steering gates
xcmp inp inm stb q qb vdd 0 sumtrim_comp

* the one setting of every clocked bench: gear, with a charge tolerance small enough
* that the step follows the charge of small devices (solver stops, design notes)
.option method=gear chgtol=1e-16 itl4=100 rshunt=1e12
* Keep a 20 ps step so that a kick shorter than an edge is seen.
.tran 20p 1010n

.control
run
set filetype=ascii
write rails.raw
.endc
.end
