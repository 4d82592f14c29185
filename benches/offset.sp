sumtrim first OTA input offset
.param vcmi=0.3

* supplies and bias
vdd vdd 0 {vdd}
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 50
ibias vbp 0 10u
rbias vbp 0 10meg
xbias vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* phases held in the ph2 state
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}

* device under test
xdut inp inm outp outm cmo cmi vbp vcm rst rstb ph1 ph1b ph2 ph2b vdd 0 sumtrim_ota1
cwp outp 0 1p
cwm outm 0 1p

* Null the differential output with a bench-level DC loop; the input it needs is -Vos.
* The loop's gain is 1000 at the null and its drive is bounded to +-50 mV, so the
* operating point cannot land on a solution with the inputs tens of volts away (seed 7).
bvid vid 0 v = -0.05*tanh(20000*(v(outp) - v(outm)))
binp inp 0 v = {vcmi} + 0.5*v(vid)
binm inm 0 v = {vcmi} - 0.5*v(vid)

* cmo at the clocked loop's steady state, average(out) + cmr - vcm
bcmo cmref 0 v = 0.5*(v(outp) + v(outm)) + v(xdut.cmr) - v(vcm)
lcmo cmref cmo 1meg
vcmloop cmo cmi 0

.control
set noaskquit
echo "offset: operating point"
op
let vod_mv = 1000*(v(outp) - v(outm))
let out_cm_mv = 1000*(0.5*(v(outp) + v(outm)) - v(vcm))
let vos_signed_mv = -1000*v(vid)
let vos_mv = abs(vos_signed_mv)
echo "offset: residual vod $&vod_mv mV, output common mode error $&out_cm_mv mV"
if abs(vod_mv) > 1
  echo "offset: output not nulled"
  let vos_mv = 999
end
if abs(out_cm_mv) > 100
  echo "offset: output common mode lost"
  let vos_mv = 999
end
echo "vos_mv = $&vos_mv"
echo "vos_signed_mv = $&vos_signed_mv"
.endc
.end
