* sumtrim first integrator OTA
* bias diode at the top level, shared with sumtrim_ota2:
* xbias vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 (10 uA, |Vgs| about 0.53 V at tt)

.subckt sumtrim_ota1_core inp inm outp outm cmo cmi vbp vcm rst rstb ph1 ph1b ph2 ph2b vdd vss
+ x1p x1m tail cmr
* The core is what is drawn inside the first integrator; the first-stage outputs, the tail and
* the replica node are ports only so that the schematic view below can carry their estimated
* wiring and the OTA's own benches can probe them.

* tail
xtail tail vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 ; 10x the diode, 100 uA

* input pair
xinp x1p inp tail vdd sg13_lv_pmos w=64u l=0.5u ng=8 ; weak inversion for gm and headroom at 0.3 V input
xinm x1m inm tail vdd sg13_lv_pmos w=64u l=0.5u ng=8

* stage 1 loads
xloadp x1p cm1 vss vss sg13_lv_nmos w=16u l=1u ng=2 ; area for offset, gate at the common-mode tap
xloadm x1m cm1 vss vss sg13_lv_nmos w=16u l=1u ng=2
xrcmp x1p cm1 vss rppd w=0.5u l=40u b=9 ; about 200 kohm, well above the load's output resistance
xrcmm x1m cm1 vss rppd w=0.5u l=40u b=9

* Cancel about a third of the stage 1 output conductance with a small cross-coupled pair; at 1/32 of
* the load width its gm stays well below the total conductance at every corner, so it cannot latch.
xcrossp x1p x1m vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xcrossm x1m x1p vss vss sg13_lv_nmos w=0.5u l=1u ng=1

* stage 2
xdrvp outp x1p vss vss sg13_lv_nmos w=32u l=1u ng=4 ; 2x the load at the same length, 100 uA
xdrvm outm x1m vss vss sg13_lv_nmos w=32u l=1u ng=4
xsrcp outp cmi vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 ; carries the drivers' current when cmi = cmr
xsrcm outm cmi vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4

* miller compensation
xrzp x1p zp vss rppd w=0.5u l=3u b=0 ; about 1.5 kohm, zero above the unity-gain frequency
xrzm x1m zm vss rppd w=0.5u l=3u b=0
xccp zp outp cap_cmim w=30u l=30u ; 1.35 pF for about 70 MHz GBW
xccm zm outm cap_cmim w=30u l=30u

* common-mode sense
xsensep outp cmo cap_cmim w=10u l=10u ; 150 fF, comparable to the cmi gate load
xsensem outm cmo cap_cmim w=10u l=10u

* common-mode reference
* A replica of one side of stage 2 gives the source gate voltage at which the sources carry
* what the drivers sink with their gates at the stage-1 common mode. Referred to vbp, the
* drivers' channel-length modulation at 85 C and 1.32 V left the outputs 28 mV low.
xrepn cmr cm1 vss vss sg13_lv_nmos w=8u l=1u ng=1 ; one driver finger, a quarter of one side, 25 uA
xrepp cmr cmr vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 ; one source finger, same ratio

* common-mode refresh
xrefp ap bp cap_cmim w=7u l=7u ; 74 fF, half the sense cap
xrefm am bm cap_cmim w=7u l=7u
xs1ap ap vcm ph1 ph1b vdd vss sumtrim_tg
xs1bp bp cmr ph1 ph1b vdd vss sumtrim_tg
xs2ap ap outp ph2 ph2b vdd vss sumtrim_tg wn=4u wp=8u ; 4x the gate: in ph2 its resistance on ap's drawn wiring lags the CMFB loop
xs2bp bp cmo ph2 ph2b vdd vss sumtrim_tg ; 1x: a wider gate adds no margin and more charge on cmo
xs1am am vcm ph1 ph1b vdd vss sumtrim_tg
xs1bm bm cmr ph1 ph1b vdd vss sumtrim_tg
xs2am am outm ph2 ph2b vdd vss sumtrim_tg wn=4u wp=8u
xs2bm bm cmo ph2 ph2b vdd vss sumtrim_tg

* reset
* Short the first-stage outputs during RST so that the output reset gate carries only
* mismatch current instead of the amplified offset. The CMFB node is not reset: its
* loop runs through RST.
xsdiff x1p x1m rst rstb vdd vss sumtrim_tg wn=1u wp=2u

.ends sumtrim_ota1_core

* schematic view for the benches of the OTA alone: the core with its estimated wiring
.subckt sumtrim_ota1 inp inm outp outm cmo cmi vbp vcm rst rstb ph1 ph1b ph2 ph2b vdd vss
xcore inp inm outp outm cmo cmi vbp vcm rst rstb ph1 ph1b ph2 ph2b vdd vss x1p x1m tail cmr
+ sumtrim_ota1_core
xwx1p x1p vss cparasitic c=8f
xwx1m x1m vss cparasitic c=8f
xwtail tail vss cparasitic c=5f
xwcmo cmo vss cparasitic c=5f
xwcmi cmi vss cparasitic c=5f
.ends sumtrim_ota1
