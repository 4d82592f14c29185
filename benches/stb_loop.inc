* sumtrim OTA loop stability, the part shared by the decks of both OTAs
* The deck sets the loads (.param) and instantiates the OTA as xdut with the ports below.

* supplies and bias
vdd vdd 0 {vdd}
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 50
ibias vbp 0 10u
rbias vbp 0 10meg
xbias vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* phases held at DC, ph1 state first
vph1 ph1s 0 {vdd}
rph1 ph1s ph1 50
vph1b ph1bs 0 0
rph1b ph1bs ph1b 50
vph2 ph2s 0 0
rph2 ph2s ph2 50
vph2b ph2bs 0 {vdd}
rph2b ph2bs ph2b 50
vrst rsts 0 0
rrst rsts rst 50
vrstb rstbs 0 {vdd}
rrstb rstbs rstb 50

* differential loop break at the outputs
vinjp loadp outp dc 0 ac 0
vinjm loadm outm dc 0 ac 0
iinjp 0 loadp dc 0 ac 0
iinjm 0 loadm dc 0 ac 0

* common-mode loop break between cmo and cmi
vinjc cmi cmo dc 0 ac 0
iinjc 0 cmi dc 0 ac 0

* integrator load, capacitors altered per phase state
cip loadp inm {ci}
cim loadm inp {ci}
csp inp 0 {cin_fixed}
csm inm 0 {cin_fixed}
cs2p inp 0 {cs_ph2}
cs2m inm 0 {cs_ph2}
cwp loadp 0 {cout_wire}
cwm loadm 0 {cout_wire}
cnp loadp 0 {cnext_ph1}
cnm loadm 0 {cnext_ph1}

* Define DC at the summing nodes and at cmo through 1 MH, which shorts switch leakage at DC
* and is open above a few kHz; cmo follows the clocked loop's steady state, average(out) + cmr - vcm.
bfbp fbp 0 v = v(loadp) - v(vcm) + {vcmi}
bfbm fbm 0 v = v(loadm) - v(vcm) + {vcmi}
lfbp fbp inm 1meg
lfbm fbm inp 1meg
bcmo cmref 0 v = 0.5*(v(loadp) + v(loadm)) + v(xdut.cmr) - v(vcm)
lcmo cmref cmo 1meg

.control
set noaskquit
let vsup = @vdd[dc]
* the deck's next-stage and second-phase loads, switched per phase state
let cnext = @cnp[capacitance]
let cph2 = @cs2p[capacitance]

foreach phase 1 2
  echo "stb: phase state ph$phase"
  if $phase = 1
    alter vph1 dc = $&vsup
    alter vph1b dc = 0
    alter vph2 dc = 0
    alter vph2b dc = $&vsup
    alter cs2p c = 1e-18
    alter cs2m c = 1e-18
    alter cnp c = $&cnext
    alter cnm c = $&cnext
  else
    alter vph1 dc = 0
    alter vph1b dc = $&vsup
    alter vph2 dc = $&vsup
    alter vph2b dc = 0
    alter cs2p c = $&cph2
    alter cs2m c = $&cph2
    alter cnp c = 1e-18
    alter cnm c = 1e-18
  end

  * check the operating point
  op
  let out_cm_mv = 1000*(0.5*(v(outp) + v(outm)) - v(vcm))
  let out_dm_mv = 1000*(v(outp) - v(outm))
  let cmi_vbp_mv = 1000*(v(cmi) - v(xdut.cmr))
  let idd_ua = -1e6*i(vdd)
  echo "stb: op ph$phase out_cm_err_mv $&out_cm_mv out_dm_mv $&out_dm_mv cmi_minus_cmr_mv $&cmi_vbp_mv idd_ua $&idd_ua"
  set out_cm_ph{$phase} = $&out_cm_mv
  set idd_ph{$phase} = $&idd_ua

  * inject differential voltage, then differential current
  alter vinjp acmag = 0.5
  alter vinjm acmag = 0.5
  alter vinjm acphase = 180
  ac dec 50 10k 10g
  let tv = -(v(outp) - v(outm))/(v(loadp) - v(loadm))
  set plot_v = $curplot
  alter vinjp acmag = 0
  alter vinjm acmag = 0
  alter iinjp acmag = 0.5
  alter iinjm acmag = 0.5
  alter iinjm acphase = 180
  ac dec 50 10k 10g
  let idrive = -(i(vinjp) - i(vinjm))
  let ti = -idrive/(idrive + 1)
  alter iinjp acmag = 0
  alter iinjm acmag = 0
  let tvd = {$plot_v}.tv
  let tdm = (tvd*ti - 1)/(tvd + ti + 2)
  set plot_dm = $curplot

  * inject common-mode voltage, then current
  alter vinjc acmag = 1
  ac dec 50 10k 10g
  let tvc = -v(cmo)/v(cmi)
  set plot_v = $curplot
  alter vinjc acmag = 0
  alter iinjc acmag = 1
  ac dec 50 10k 10g
  let idrivec = -i(vinjc)
  let tic = -idrivec/(idrivec + 1)
  alter iinjc acmag = 0
  let tvc2 = {$plot_v}.tvc
  let tcm = (tvc2*tic - 1)/(tvc2 + tic + 2)
  let dm_mag = db({$plot_dm}.tdm)
  let dm_phase = 180/pi*cph({$plot_dm}.tdm)
  let cm_mag = db(tcm)
  let cm_phase = 180/pi*cph(tcm)

  * find unity gain and phase margin of each loop
  let dm_gain0 = dm_mag[0]
  let cm_gain0 = cm_mag[0]
  set dm_gain_ph{$phase} = $&dm_gain0
  set cm_gain_ph{$phase} = $&cm_gain0
  set dm_pm_ph{$phase} = -999
  set cm_pm_ph{$phase} = -999
  set dm_fu_ph{$phase} = -999
  set cm_fu_ph{$phase} = -999
  let dm_fu = -1
  let cm_fu = -1
  if dm_gain0 > 0
    meas ac dm_fu when dm_mag=0 fall=1
  end
  if cm_gain0 > 0
    meas ac cm_fu when cm_mag=0 fall=1
  end
  if dm_fu > 0
    meas ac dm_phu find dm_phase at=dm_fu
    let dm_pm = 180 + dm_phu
    let dm_fu_mhz = dm_fu/1e6
    set dm_pm_ph{$phase} = $&dm_pm
    set dm_fu_ph{$phase} = $&dm_fu_mhz
  end
  if cm_fu > 0
    meas ac cm_phu find cm_phase at=cm_fu
    let cm_pm = 180 + cm_phu
    let cm_fu_mhz = cm_fu/1e6
    set cm_pm_ph{$phase} = $&cm_pm
    set cm_fu_ph{$phase} = $&cm_fu_mhz
  end
  echo "stb: ph$phase done"
end

* report the worst of the two phase states
let dm_pm_deg = $dm_pm_ph1
if $dm_pm_ph2 < dm_pm_deg
  let dm_pm_deg = $dm_pm_ph2
end
let cm_pm_deg = $cm_pm_ph1
if $cm_pm_ph2 < cm_pm_deg
  let cm_pm_deg = $cm_pm_ph2
end
let out_cm_err_mv = $out_cm_ph1
if abs($out_cm_ph2) > abs(out_cm_err_mv)
  let out_cm_err_mv = $out_cm_ph2
end
echo "dm_pm_deg = $&dm_pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "dm_pm_ph1_deg = $dm_pm_ph1"
echo "dm_pm_ph2_deg = $dm_pm_ph2"
echo "cm_pm_ph1_deg = $cm_pm_ph1"
echo "cm_pm_ph2_deg = $cm_pm_ph2"
echo "dm_ugf_mhz = $dm_fu_ph2"
echo "cm_ugf_mhz = $cm_fu_ph2"
echo "dm_ugf_ph1_mhz = $dm_fu_ph1"
echo "cm_ugf_ph1_mhz = $cm_fu_ph1"
echo "dm_loop_gain_ph1_db = $dm_gain_ph1"
echo "dm_loop_gain_ph2_db = $dm_gain_ph2"
echo "cm_loop_gain_ph1_db = $cm_gain_ph1"
echo "cm_loop_gain_ph2_db = $cm_gain_ph2"
echo "out_cm_err_mv = $&out_cm_err_mv"
echo "supply_ua = $idd_ph2"
.endc
