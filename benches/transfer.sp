sumtrim transfer, 200-cycle sinc2 mean at three DC inputs
.param vin_dc=0 vin_amp=0 vin_bin=5 cal=0 code=32 powerup=0
.include cells/sumtrim_int2.spice
.include cells/sumtrim.spice
.include benches/modulator.inc
* the one setting of every clocked bench: gear, with a charge tolerance small enough
* that the step follows the charge of small devices (solver stops, design notes)
.option interp method=gear chgtol=1e-16 itl4=100 rshunt=1e12
.save v(bit)

* 8 reset cycles, 40 lead-in cycles and a 200-cycle window per input
.tran 125n 31u

.control
alterparam vin_dc = -0.4
reset
run
wrdata bit_m040.txt v(bit)
alterparam vin_dc = 0
reset
run
wrdata bit_p000.txt v(bit)
alterparam vin_dc = 0.4
reset
run
wrdata bit_p040.txt v(bit)
.endc
.end
