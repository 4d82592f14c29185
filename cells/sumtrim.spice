* sumtrim modulator

.subckt sumtrim inp inn bit clk rst cal trim0 trim1 trim2 trim3 trim4 trim5
+ ibias vcm vcmi vrefp vrefn vdd vss

* bias mirror diode, 10 uA from IBIAS
xbias ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* complements of reset and calibrate
xirn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xirp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xicn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xicp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u

* clock phases and DAC steering
xphases clk rst bit bitb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb stb vdd vss sumtrim_phases

* loop
xint1 inp inn v1p v1n v2p v2n topp topn vcm vcmi vrefp vrefn ibias
+ cal calb rst rstb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb vdd vss sumtrim_int1
xint2 v1p v1n v2p v2n vcm vcmi vrefp vrefn ibias
+ rst rstb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb vdd vss sumtrim_int2
xtrim topp topn trim0 trim1 trim2 trim3 trim4 trim5 vcm vrefp vrefn ph1d ph1db ph2d ph2db rst rstb vdd vss sumtrim_trim
xcomp v2p v2n stb bit bitb vdd vss sumtrim_comp

* estimated wiring of the clock tree
xwph1 ph1 vss cparasitic c=40f
xwph1b ph1b vss cparasitic c=40f
xwph1d ph1d vss cparasitic c=60f
xwph1db ph1db vss cparasitic c=60f
xwph2 ph2 vss cparasitic c=40f
xwph2b ph2b vss cparasitic c=40f
xwph2d ph2d vss cparasitic c=40f
xwph2db ph2db vss cparasitic c=40f
xwdp dp vss cparasitic c=30f
xwdpb dpb vss cparasitic c=30f
xwdn dn vss cparasitic c=30f
xwdnb dnb vss cparasitic c=30f
xwstb stb vss cparasitic c=5f
xwbit bit vss cparasitic c=10f
.ends sumtrim
