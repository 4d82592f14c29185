* sumtrim second integrator

.subckt sumtrim_int2 v1p v1n v2p v2n vcm vcmi vrefp vrefn vbp
+ rst rstb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb vdd vss

* Cs2a bottom plates, v1 in ph1d and VCM in ph2d
xsap v1p bap ph1d ph1db vdd vss sumtrim_tg wn=20u wp=40u ng=4 ; near VCM, 4.8 kohm on 0.31 pF at ss
xsan v1n ban ph1d ph1db vdd vss sumtrim_tg wn=20u wp=40u ng=4
xcap bap vcm ph2d ph2db vdd vss sumtrim_tg wn=20u wp=40u ng=4
xcan ban vcm ph2d ph2db vdd vss sumtrim_tg wn=20u wp=40u ng=4

* Cs2b bottom plates, VCM in ph1d and the DAC reference in ph2d
xsbp bbp vcm ph1d ph1db vdd vss sumtrim_tg wn=8u wp=16u ng=2 ; VCM at ss, 12 kohm on 0.125 pF
xsbn bbn vcm ph1d ph1db vdd vss sumtrim_tg wn=8u wp=16u ng=2
xdpp bbp vrefp dp dpb vdd vss sumtrim_tg wn=1u wp=2u
xdnp bbp vrefn dn dnb vdd vss sumtrim_tg wn=1u wp=2u
xdpn bbn vrefn dp dpb vdd vss sumtrim_tg wn=1u wp=2u
xdnn bbn vrefp dn dnb vdd vss sumtrim_tg wn=1u wp=2u

* sampling capacitors Cs2a 0.3125 pF and Cs2b 0.125 pF
xcsap top2p bap cap_cmim w=14.38u l=14.38u
xcsan top2n ban cap_cmim w=14.38u l=14.38u
xcsbp top2p bbp cap_cmim w=9.08u l=9.08u
xcsbn top2n bbn cap_cmim w=9.08u l=9.08u

* top plates, VCMI in ph1 and the summing nodes in ph2
xtvp top2p vcmi ph1 ph1b vdd vss sumtrim_tg wn=2u wp=2u
xtvn top2n vcmi ph1 ph1b vdd vss sumtrim_tg wn=2u wp=2u
xtsp top2p summ ph2 ph2b vdd vss sumtrim_tg wn=2u wp=2u
xtsn top2n sump ph2 ph2b vdd vss sumtrim_tg wn=2u wp=2u

* integrating capacitors Ci2, 0.5 pF
xcip v2p summ cap_cmim w=18.2u l=18.2u
xcin v2n sump cap_cmim w=18.2u l=18.2u

* reset of summing nodes and outputs, the outputs shorted to each other as in sumtrim_int1
xrstm summ vcmi rst rstb vdd vss sumtrim_tg wn=1u wp=1u
xrstp sump vcmi rst rstb vdd vss sumtrim_tg wn=1u wp=1u
xrsto v2p v2n rst rstb vdd vss sumtrim_tg wn=2u wp=4u

* amplifier, common-mode loop closed here
xota sump summ v2p v2n cmfb cmfb vbp vcm rst rstb ph1 ph1b ph2 ph2b vdd vss sumtrim_ota2

* estimated wiring
xwbap bap vss cparasitic c=10f
xwban ban vss cparasitic c=10f
xwbbp bbp vss cparasitic c=5f
xwbbn bbn vss cparasitic c=5f
xwtp top2p vss cparasitic c=10f
xwtn top2n vss cparasitic c=10f
xwsp sump vss cparasitic c=10f
xwsm summ vss cparasitic c=10f
xwop v2p vss cparasitic c=30f
xwon v2n vss cparasitic c=30f
.ends sumtrim_int2
