sumtrim power, clocked, idle input
.param vin_dc=0 vin_amp=0 vin_bin=5 cal=0 code=32 powerup=0
.include cells/sumtrim_int1.spice
.include cells/sumtrim_int2.spice
.include cells/sumtrim.spice
.include benches/modulator.inc
.option method=gear
.save i(vdd) i(vrefp) i(vrefn) i(vvcm) i(vvcmi)

* 48 lead-in cycles, then a 64-cycle window
.tran 1n 14u

.control
run
meas tran idd avg i(vdd) from=6u to=14u
meas tran irefp avg i(vrefp) from=6u to=14u
meas tran irefn avg i(vrefn) from=6u to=14u
if idd > -1n
  echo "power: no supply current measured"
  quit 1
end
let power_mw = -idd*{vdd}*1e3
let ref_power_uw = (-irefp*{vdd/2+0.35} - irefn*{vdd/2-0.35})*1e6
print power_mw ref_power_uw
.endc
.end
