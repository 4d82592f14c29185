sumtrim start-up from a supply ramp
.param vin_dc=0 vin_amp=0 vin_bin=5 cal=0 code=32 powerup=1 resumed=0 phase=0
.include cells/sumtrim_int2.spice
.include cells/sumtrim.spice
.include benches/modulator.inc
* the one setting of every clocked bench: gear, with a charge tolerance small enough
* that the step follows the charge of small devices (solver stops, design notes)
.option method=gear chgtol=1e-16 itl4=100 rshunt=1e12
.save v(vcm) v(vcmi) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+ v(xdut.xint1.sump) v(xdut.xint1.summ) v(xdut.xint2.sump) v(xdut.xint2.summ)

* RST for 8 cycles, read at the end of ph1 of cycle 16
.tran 5n 2000n

.control
run
let cm_out1 = v(xdut.v1p)+v(xdut.v1n)-2*v(vcm)
let cm_out2 = v(xdut.v2p)+v(xdut.v2n)-2*v(vcm)
let cm_sum1 = v(xdut.xint1.sump)+v(xdut.xint1.summ)-2*v(vcmi)
let cm_sum2 = v(xdut.xint2.sump)+v(xdut.xint2.summ)-2*v(vcmi)
meas tran out1 find cm_out1 at=1965n
meas tran out2 find cm_out2 at=1965n
meas tran sum1 find cm_sum1 at=1965n
meas tran sum2 find cm_sum2 at=1965n
let cm_error_mv = 500*abs(out1)
if 500*abs(out2) > cm_error_mv
  let cm_error_mv = 500*abs(out2)
end
if 500*abs(sum1) > cm_error_mv
  let cm_error_mv = 500*abs(sum1)
end
if 500*abs(sum2) > cm_error_mv
  let cm_error_mv = 500*abs(sum2)
end
let out1_cm_mv = 500*out1
let out2_cm_mv = 500*out2
let sum1_cm_mv = 500*sum1
let sum2_cm_mv = 500*sum2
print cm_error_mv out1_cm_mv out2_cm_mv sum1_cm_mv sum2_cm_mv
.endc
.end
