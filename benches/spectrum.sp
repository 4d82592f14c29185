sumtrim spectrum, -6 dBFS tone at bin 5 of 2048
.param vin_dc=0 vin_amp=0.5 vin_bin=5 cal=0 code=32 powerup=0
.include cells/sumtrim_int2.spice
.include cells/sumtrim.spice
.include benches/modulator.inc
* the one setting of every clocked bench: gear, with a charge tolerance small enough
* that the step follows the charge of small devices (solver stops, design notes)
.option interp method=gear chgtol=1e-16 itl4=100 rshunt=1e12
.save v(bit)

* 8 reset cycles, 40 lead-in cycles and a 2048-cycle window
.tran 125n 262u

.control
run
wrdata bit.txt v(bit)
.endc
.end
