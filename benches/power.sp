sumtrim power, clocked, idle input
.param vin_dc=0 vin_amp=0 vin_bin=5 cal=0 code=32 powerup=0 resumed=0 phase=0
.include cells/sumtrim_int2.spice
.include cells/sumtrim.spice
.include benches/modulator.inc
* the one setting of every clocked bench: gear, with a charge tolerance small enough
* that the step follows the charge of small devices (solver stops, design notes)
.option method=gear chgtol=1e-16 itl4=100 rshunt=1e12
.save i(vdd) v(vdd) i(vrefp) v(vrefp) i(vrefn) v(vrefn)

* 48 lead-in cycles, then a 64-cycle window
.tran 125n 14u

.control
run
meas tran idd avg i(vdd) from=6u to=14u
meas tran irefp avg i(vrefp) from=6u to=14u
meas tran irefn avg i(vrefn) from=6u to=14u
let supply = v(vdd)[0]
if idd > -1u
  echo "power: no supply current measured"
  quit 1
end
let power_mw = -idd*supply*1e3
let ref_power_uw = -(irefp*v(vrefp)[0] + irefn*v(vrefn)[0])*1e6
print power_mw ref_power_uw
.endc
.end
