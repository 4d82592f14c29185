sumtrim first OTA open-loop gain curve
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

* device under test with its ph2 output load
xdut inp inm outp outm cmo cmi vbp vcm rst rstb ph1 ph1b ph2 ph2b vdd 0 sumtrim_ota1
cwp outp 0 1p
cwm outm 0 1p

* Close a bench-level DC loop around the input so that the sweep steps the output, not the input:
* vid = 100 (vtarget - vod), and each point records the vid that the OTA needs for that vod.
vtarget target 0 0
bvid vid 0 v = 100*(v(target) - (v(outp) - v(outm)))
binp inp 0 v = {vcmi} + 0.5*v(vid)
binm inm 0 v = {vcmi} - 0.5*v(vid)

* cmo at the clocked loop's steady state, average(out) + cmr - vcm
bcmo cmref 0 v = 0.5*(v(outp) + v(outm)) + v(xdut.cmr) - v(vcm)
lcmo cmref cmo 1meg
vcmloop cmo cmi 0

.control
set noaskquit
echo "gain: sweeping vod from -0.45 V to 0.45 V"
dc vtarget -0.45 0.45 0.005
let vod = v(outp) - v(outm)
let vidv = v(vid)
let npoints = length(vod)
let mid = floor(npoints/2)
let a0 = (vod[mid+1] - vod[mid-1])/(vidv[mid+1] - vidv[mid-1])
let a0_db_check = db(abs(a0))
let vod_min = vod[0]
let vod_max = vod[npoints-1]
let cm_at_zero_mv = 1000*(0.5*(v(outp)[mid] + v(outm)[mid]) - v(vcm)[mid])
echo "gain: vod from $&vod_min to $&vod_max, output common mode error at vod=0 $&cm_at_zero_mv mV"
setscale vidv
set wr_singlescale
set wr_vecnames
wrdata gain_curve.txt vod
if vod_max - vod_min < 0.8
  echo "gain: sweep did not reach +-0.4 V"
  let a0_db_check = -999
end
echo "a0_db_check = $&a0_db_check"
.endc
.end
