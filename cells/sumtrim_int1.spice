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

* sampling capacitors Cs1, 1 pF
xcsp topp botp cap_cmim w=25.77u l=25.77u
xcsn topn botn cap_cmim w=25.77u l=25.77u

* top plates, VCMI in ph1 and the summing nodes in ph2
* The NMOS half carries the current at 0.3 V, the PMOS half cancels part of its charge.
xtvp topp vcmi ph1 ph1b vdd vss sumtrim_tg wn=3u wp=3u
xtvn topn vcmi ph1 ph1b vdd vss sumtrim_tg wn=3u wp=3u
xtsp topp summ ph2 ph2b vdd vss sumtrim_tg wn=3u wp=3u
xtsn topn sump ph2 ph2b vdd vss sumtrim_tg wn=3u wp=3u

* resonator Cr, three smallest units, cross-coupled for -gr v2
xrsp crp v2p ph1d ph1db vdd vss sumtrim_tg wn=0.5u wp=1u
xrcp crp vcm ph2d ph2db vdd vss sumtrim_tg wn=0.5u wp=1u
xrsn crn v2n ph1d ph1db vdd vss sumtrim_tg wn=0.5u wp=1u
xrcn crn vcm ph2d ph2db vdd vss sumtrim_tg wn=0.5u wp=1u
xcrp1 topn crp cap_cmim w=1.14u l=1.14u
xcrp2 topn crp cap_cmim w=1.14u l=1.14u
xcrp3 topn crp cap_cmim w=1.14u l=1.14u
xcrn1 topp crn cap_cmim w=1.14u l=1.14u
xcrn2 topp crn cap_cmim w=1.14u l=1.14u
xcrn3 topp crn cap_cmim w=1.14u l=1.14u

* integrating capacitors Ci1, 5 pF
xcip v1p summ cap_cmim w=57.68u l=57.68u
xcin v1n sump cap_cmim w=57.68u l=57.68u

* reset of summing nodes and outputs
* The outputs are shorted to each other, not tied to VCM, so that the CMFB keeps running
* through RST and leaves it already settled at the corner's own CMFB level.
xrstm summ vcmi rst rstb vdd vss sumtrim_tg wn=1u wp=1u
xrstp sump vcmi rst rstb vdd vss sumtrim_tg wn=1u wp=1u
xrsto v1p v1n rst rstb vdd vss sumtrim_tg wn=4u wp=8u ; 2.5 pF in 60 ns at ss, 16 time constants in RST

* amplifier, common-mode loop closed here
xota sump summ v1p v1n cmfb cmfb vbp vcm rst rstb ph1 ph1b ph2 ph2b vdd vss sumtrim_ota1

* estimated wiring
xwbp botp vss cparasitic c=25f
xwbn botn vss cparasitic c=25f
xwtp topp vss cparasitic c=15f
xwtn topn vss cparasitic c=15f
xwsp sump vss cparasitic c=15f
xwsm summ vss cparasitic c=15f
xwop v1p vss cparasitic c=40f
xwon v1n vss cparasitic c=40f
xwip insp vss cparasitic c=10f
xwin insn vss cparasitic c=10f
.ends sumtrim_int1
