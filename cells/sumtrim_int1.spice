* sumtrim first integrator

.subckt sumtrim_int1 inp inn v1p v1n v2p v2n topp topn vcm vcmi vrefp vrefn vbp
+ cal calb rst rstb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb vdd vss

* input or common mode, static during a run
* Both halves are in weak inversion at VCM at ss, 1.08 V and -40 C, so these gates are
* 20 times the 2u/4u gate (48 kohm there) to stay near 2.4 kohm in series with Cs1.
xcalp1 inp insp calb cal vdd vss sumtrim_tg wn=40u wp=80u ng=8
xcalp0 vcm insp cal calb vdd vss sumtrim_tg wn=40u wp=80u ng=8
xcaln1 inn insn calb cal vdd vss sumtrim_tg wn=40u wp=80u ng=8
xcaln0 vcm insn cal calb vdd vss sumtrim_tg wn=40u wp=80u ng=8

* bottom plates, sampled in ph1d and steered to the DAC reference in ph2d
xsinp insp botp ph1d ph1db vdd vss sumtrim_tg wn=40u wp=80u ng=8 ; input near VCM, 2.4 kohm at ss
xsinn insn botn ph1d ph1db vdd vss sumtrim_tg wn=40u wp=80u ng=8
xdpp botp vrefp dp dpb vdd vss sumtrim_tg wn=4u wp=8u ; references 0.35 V off VCM, one half strong
xdnp botp vrefn dn dnb vdd vss sumtrim_tg wn=4u wp=8u
xdpn botn vrefn dp dpb vdd vss sumtrim_tg wn=4u wp=8u
xdnn botn vrefp dn dnb vdd vss sumtrim_tg wn=4u wp=8u

* sampling capacitors Cs1, 1 pF: four 250 fF units a side, top plate on the summing-side switch
* The units of Cs1 and Ci1 share one common-centroid array with a ring of dummies (layout).
xcsp1 topp botp cap_cmim w=12.85u l=12.85u
xcsp2 topp botp cap_cmim w=12.85u l=12.85u
xcsp3 topp botp cap_cmim w=12.85u l=12.85u
xcsp4 topp botp cap_cmim w=12.85u l=12.85u
xcsn1 topn botn cap_cmim w=12.85u l=12.85u
xcsn2 topn botn cap_cmim w=12.85u l=12.85u
xcsn3 topn botn cap_cmim w=12.85u l=12.85u
xcsn4 topn botn cap_cmim w=12.85u l=12.85u

* top plates, VCMI in ph1 and the summing nodes in ph2
* The NMOS half carries the current at 0.3 V, the PMOS half cancels part of its charge.
xtvp topp vcmi ph1 ph1b vdd vss sumtrim_tg wn=3u wp=3u
xtvn topn vcmi ph1 ph1b vdd vss sumtrim_tg wn=3u wp=3u
xtsp topp summ ph2 ph2b vdd vss sumtrim_tg wn=3u wp=3u
xtsn topn sump ph2 ph2b vdd vss sumtrim_tg wn=3u wp=3u

* resonator Cr, one smallest drawn unit, cross-coupled for -gr v2
xrsp crp v2p ph1d ph1db vdd vss sumtrim_tg wn=0.5u wp=1u
xrcp crp vcm ph2d ph2db vdd vss sumtrim_tg wn=0.5u wp=1u
xrsn crn v2n ph1d ph1db vdd vss sumtrim_tg wn=0.5u wp=1u
xrcn crn vcm ph2d ph2db vdd vss sumtrim_tg wn=0.5u wp=1u
xcrp topn crp cap_cmim w=2u l=2u ; 6.3 fF, the kit generator's smallest unit
xcrn topp crn cap_cmim w=2u l=2u

* integrating capacitors Ci1, 5 pF: twenty 250 fF units a side, bottom plate (the larger
* parasitic) on the OTA output, top plate on the summing node
xcip1 summ v1p cap_cmim w=12.85u l=12.85u
xcip2 summ v1p cap_cmim w=12.85u l=12.85u
xcip3 summ v1p cap_cmim w=12.85u l=12.85u
xcip4 summ v1p cap_cmim w=12.85u l=12.85u
xcip5 summ v1p cap_cmim w=12.85u l=12.85u
xcip6 summ v1p cap_cmim w=12.85u l=12.85u
xcip7 summ v1p cap_cmim w=12.85u l=12.85u
xcip8 summ v1p cap_cmim w=12.85u l=12.85u
xcip9 summ v1p cap_cmim w=12.85u l=12.85u
xcip10 summ v1p cap_cmim w=12.85u l=12.85u
xcip11 summ v1p cap_cmim w=12.85u l=12.85u
xcip12 summ v1p cap_cmim w=12.85u l=12.85u
xcip13 summ v1p cap_cmim w=12.85u l=12.85u
xcip14 summ v1p cap_cmim w=12.85u l=12.85u
xcip15 summ v1p cap_cmim w=12.85u l=12.85u
xcip16 summ v1p cap_cmim w=12.85u l=12.85u
xcip17 summ v1p cap_cmim w=12.85u l=12.85u
xcip18 summ v1p cap_cmim w=12.85u l=12.85u
xcip19 summ v1p cap_cmim w=12.85u l=12.85u
xcip20 summ v1p cap_cmim w=12.85u l=12.85u
xcin1 sump v1n cap_cmim w=12.85u l=12.85u
xcin2 sump v1n cap_cmim w=12.85u l=12.85u
xcin3 sump v1n cap_cmim w=12.85u l=12.85u
xcin4 sump v1n cap_cmim w=12.85u l=12.85u
xcin5 sump v1n cap_cmim w=12.85u l=12.85u
xcin6 sump v1n cap_cmim w=12.85u l=12.85u
xcin7 sump v1n cap_cmim w=12.85u l=12.85u
xcin8 sump v1n cap_cmim w=12.85u l=12.85u
xcin9 sump v1n cap_cmim w=12.85u l=12.85u
xcin10 sump v1n cap_cmim w=12.85u l=12.85u
xcin11 sump v1n cap_cmim w=12.85u l=12.85u
xcin12 sump v1n cap_cmim w=12.85u l=12.85u
xcin13 sump v1n cap_cmim w=12.85u l=12.85u
xcin14 sump v1n cap_cmim w=12.85u l=12.85u
xcin15 sump v1n cap_cmim w=12.85u l=12.85u
xcin16 sump v1n cap_cmim w=12.85u l=12.85u
xcin17 sump v1n cap_cmim w=12.85u l=12.85u
xcin18 sump v1n cap_cmim w=12.85u l=12.85u
xcin19 sump v1n cap_cmim w=12.85u l=12.85u
xcin20 sump v1n cap_cmim w=12.85u l=12.85u

* reset of summing nodes and outputs
* The outputs are shorted to each other, not tied to VCM, so that the CMFB keeps running
* through RST and leaves it already settled at the corner's own CMFB level.
xrstm summ vcmi rst rstb vdd vss sumtrim_tg wn=1u wp=1u
xrstp sump vcmi rst rstb vdd vss sumtrim_tg wn=1u wp=1u
xrsto v1p v1n rst rstb vdd vss sumtrim_tg wn=4u wp=8u ; 2.5 pF in 60 ns at ss, 16 time constants in RST

* amplifier, common-mode loop closed here
xota sump summ v1p v1n cmfb cmfb vbp vcm rst rstb ph1 ph1b ph2 ph2b vdd vss x1p x1m tail cmr
+ sumtrim_ota1_core

.ends sumtrim_int1
