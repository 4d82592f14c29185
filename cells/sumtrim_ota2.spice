* sumtrim second integrator OTA
* half of sumtrim_ota1, biased from the same top-level diode

.subckt sumtrim_ota2 inp inm outp outm cmo cmi vbp vcm rst rstb ph1 ph1b ph2 ph2b vdd vss

* tail
xtail tail vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ; 5x the diode, 50 uA

* input pair
xinp x1p inp tail vdd sg13_lv_pmos w=32u l=0.5u ng=4 ; same density as sumtrim_ota1
xinm x1m inm tail vdd sg13_lv_pmos w=32u l=0.5u ng=4

* stage 1 loads
xloadp x1p cm1 vss vss sg13_lv_nmos w=8u l=1u ng=1 ; half of sumtrim_ota1
xloadm x1m cm1 vss vss sg13_lv_nmos w=8u l=1u ng=1
xrcmp x1p cm1 vss rppd w=0.5u l=40u b=19 ; about 400 kohm, twice sumtrim_ota1 at half the current
xrcmm x1m cm1 vss rppd w=0.5u l=40u b=19

* Cancel part of the stage 1 output conductance as in sumtrim_ota1; the pair is made
* longer instead of narrower, because a 0.25 um wide device loses gm to narrow-width effects.
xcrossp x1p x1m vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xcrossm x1m x1p vss vss sg13_lv_nmos w=0.5u l=2u ng=1

* stage 2
xdrvp outp x1p vss vss sg13_lv_nmos w=16u l=1u ng=2 ; 2x the load at the same length, 50 uA
xdrvm outm x1m vss vss sg13_lv_nmos w=16u l=1u ng=2
xsrcp outp cmi vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ; carries the drivers' current when cmi = cmr
xsrcm outm cmi vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2

* miller compensation
xrzp x1p zp vss rppd w=0.5u l=6u b=0 ; about 3 kohm, twice sumtrim_ota1 for half the gm
xrzm x1m zm vss rppd w=0.5u l=6u b=0
xccp zp outp cap_cmim w=21u l=21u ; 0.67 pF, half of sumtrim_ota1
xccm zm outm cap_cmim w=21u l=21u

* common-mode sense
xsensep outp cmo cap_cmim w=7u l=7u ; 74 fF, half of sumtrim_ota1
xsensem outm cmo cap_cmim w=7u l=7u

* common-mode reference
* A replica of one side of stage 2 gives the source gate voltage at which the sources carry
* what the drivers sink with their gates at the stage-1 common mode. Referred to vbp, the
* drivers' channel-length modulation at 85 C and 1.32 V left the outputs 28 mV low.
xrepn cmr cm1 vss vss sg13_lv_nmos w=8u l=1u ng=1 ; one driver finger, half of one side, 25 uA
xrepp cmr cmr vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 ; one source finger, same ratio

* common-mode refresh
xrefp ap bp cap_cmim w=5u l=5u ; 38 fF, half the sense cap
xrefm am bm cap_cmim w=5u l=5u
xs1ap ap vcm ph1 ph1b vdd vss sumtrim_tg
xs1bp bp cmr ph1 ph1b vdd vss sumtrim_tg
xs2ap ap outp ph2 ph2b vdd vss sumtrim_tg
xs2bp bp cmo ph2 ph2b vdd vss sumtrim_tg
xs1am am vcm ph1 ph1b vdd vss sumtrim_tg
xs1bm bm cmr ph1 ph1b vdd vss sumtrim_tg
xs2am am outm ph2 ph2b vdd vss sumtrim_tg
xs2bm bm cmo ph2 ph2b vdd vss sumtrim_tg

* reset
* Short the first-stage outputs during RST so that the output reset gate carries only
* mismatch current instead of the amplified offset. The CMFB node is not reset: its
* loop runs through RST.
xsdiff x1p x1m rst rstb vdd vss sumtrim_tg wn=1u wp=2u

* estimated wiring
xwx1p x1p vss cparasitic c=8f
xwx1m x1m vss cparasitic c=8f
xwtail tail vss cparasitic c=5f
xwcmo cmo vss cparasitic c=5f
xwcmi cmi vss cparasitic c=5f

.ends sumtrim_ota2
