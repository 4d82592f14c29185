* sumtrim offset trim array

.subckt sumtrim_trim topp topn trim0 trim1 trim2 trim3 trim4 trim5 vcm vrefp vrefn ph1d ph1db ph2d ph2db rst rstb vdd vss

* complements of the static code
xi0n trimb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi0p trimb0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi1n trimb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1p trimb1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi2n trimb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2p trimb2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi3n trimb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi3p trimb3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi4n trimb4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi4p trimb4 trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi5n trimb5 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi5p trimb5 trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* clocked buses, positive weights
* A set bit on the P side steps from VCM down to VREFN in ph2, which reads as a
* positive input, so a higher code raises the mean of BIT. A bit that is not
* selected has its bottom plates tied to VCM by a static gate, so no plate floats
* and leakage cannot move its charge. The tie must also return a plate kicked by the
* top plate well within ph2: at minimum size (325 kohm at VCM at the slow corner)
* the kick of bit 5 decayed with 11 ns and the settling bench read 0.086 % at slow.
xbpp1 posp vcm ph1d ph1db vdd vss sumtrim_tg wn=1u wp=2u
xbpp2 posp vrefn ph2d ph2db vdd vss sumtrim_tg wn=1u wp=2u
xbpn1 posn vcm ph1d ph1db vdd vss sumtrim_tg wn=1u wp=2u
xbpn2 posn vrefp ph2d ph2db vdd vss sumtrim_tg wn=1u wp=2u

* clocked buses, inverted MSB
xbmp1 negp vcm ph1d ph1db vdd vss sumtrim_tg wn=1u wp=2u
xbmp2 negp vrefp ph2d ph2db vdd vss sumtrim_tg wn=1u wp=2u
xbmn1 negn vcm ph1d ph1db vdd vss sumtrim_tg wn=1u wp=2u
xbmn2 negn vrefn ph2d ph2db vdd vss sumtrim_tg wn=1u wp=2u

* bit 0, two units in series (1 LSB = 1.107 fF)
* The middle node has no other DC path: RST sets it to VCM before every conversion.
xc0pa topp mid0p cap_cmim w=1.16u l=1.16u
xc0pb mid0p b0p cap_cmim w=1.16u l=1.16u
xc0na topn mid0n cap_cmim w=1.16u l=1.16u
xc0nb mid0n b0n cap_cmim w=1.16u l=1.16u
xs0p1 b0p posp trim0 trimb0 vdd vss sumtrim_tg wn=0.3u wp=0.6u
xt0p1 b0p vcm trimb0 trim0 vdd vss sumtrim_tg wn=1u wp=2u ; 97 kohm at VCM at slow: 3.4 ns on the 35 fF of bit 5
xs0n1 b0n posn trim0 trimb0 vdd vss sumtrim_tg wn=0.3u wp=0.6u
xt0n1 b0n vcm trimb0 trim0 vdd vss sumtrim_tg wn=1u wp=2u ; 97 kohm at VCM at slow: 3.4 ns on the 35 fF of bit 5

xm0p mid0p vcm rst rstb vdd vss sumtrim_tg wn=0.3u wp=0.6u ; minimum gate, 2 fF to charge in 8 cycles
xm0n mid0n vcm rst rstb vdd vss sumtrim_tg wn=0.3u wp=0.6u ; minimum gate, 2 fF to charge in 8 cycles

* bit 1, one unit (2 LSB)
xc1p1 topp b1p cap_cmim w=1.16u l=1.16u
xc1n1 topn b1n cap_cmim w=1.16u l=1.16u
xs1p1 b1p posp trim1 trimb1 vdd vss sumtrim_tg wn=0.3u wp=0.6u
xt1p1 b1p vcm trimb1 trim1 vdd vss sumtrim_tg wn=1u wp=2u ; 97 kohm at VCM at slow: 3.4 ns on the 35 fF of bit 5
xs1n1 b1n posn trim1 trimb1 vdd vss sumtrim_tg wn=0.3u wp=0.6u
xt1n1 b1n vcm trimb1 trim1 vdd vss sumtrim_tg wn=1u wp=2u ; 97 kohm at VCM at slow: 3.4 ns on the 35 fF of bit 5

* bit 2, two units (4 LSB)
xc2p1 topp b2p cap_cmim w=1.16u l=1.16u
xc2p2 topp b2p cap_cmim w=1.16u l=1.16u
xc2n1 topn b2n cap_cmim w=1.16u l=1.16u
xc2n2 topn b2n cap_cmim w=1.16u l=1.16u
xs2p1 b2p posp trim2 trimb2 vdd vss sumtrim_tg wn=0.3u wp=0.6u
xt2p1 b2p vcm trimb2 trim2 vdd vss sumtrim_tg wn=1u wp=2u ; 97 kohm at VCM at slow: 3.4 ns on the 35 fF of bit 5
xs2n1 b2n posn trim2 trimb2 vdd vss sumtrim_tg wn=0.3u wp=0.6u
xt2n1 b2n vcm trimb2 trim2 vdd vss sumtrim_tg wn=1u wp=2u ; 97 kohm at VCM at slow: 3.4 ns on the 35 fF of bit 5

* bit 3, four units (8 LSB)
xc3p1 topp b3p cap_cmim w=1.16u l=1.16u
xc3p2 topp b3p cap_cmim w=1.16u l=1.16u
xc3p3 topp b3p cap_cmim w=1.16u l=1.16u
xc3p4 topp b3p cap_cmim w=1.16u l=1.16u
xc3n1 topn b3n cap_cmim w=1.16u l=1.16u
xc3n2 topn b3n cap_cmim w=1.16u l=1.16u
xc3n3 topn b3n cap_cmim w=1.16u l=1.16u
xc3n4 topn b3n cap_cmim w=1.16u l=1.16u
xs3p1 b3p posp trim3 trimb3 vdd vss sumtrim_tg wn=0.3u wp=0.6u
xt3p1 b3p vcm trimb3 trim3 vdd vss sumtrim_tg wn=1u wp=2u ; 97 kohm at VCM at slow: 3.4 ns on the 35 fF of bit 5
xs3n1 b3n posn trim3 trimb3 vdd vss sumtrim_tg wn=0.3u wp=0.6u
xt3n1 b3n vcm trimb3 trim3 vdd vss sumtrim_tg wn=1u wp=2u ; 97 kohm at VCM at slow: 3.4 ns on the 35 fF of bit 5

* bit 4, eight units (16 LSB)
xc4p1 topp b4p cap_cmim w=1.16u l=1.16u
xc4p2 topp b4p cap_cmim w=1.16u l=1.16u
xc4p3 topp b4p cap_cmim w=1.16u l=1.16u
xc4p4 topp b4p cap_cmim w=1.16u l=1.16u
xc4p5 topp b4p cap_cmim w=1.16u l=1.16u
xc4p6 topp b4p cap_cmim w=1.16u l=1.16u
xc4p7 topp b4p cap_cmim w=1.16u l=1.16u
xc4p8 topp b4p cap_cmim w=1.16u l=1.16u
xc4n1 topn b4n cap_cmim w=1.16u l=1.16u
xc4n2 topn b4n cap_cmim w=1.16u l=1.16u
xc4n3 topn b4n cap_cmim w=1.16u l=1.16u
xc4n4 topn b4n cap_cmim w=1.16u l=1.16u
xc4n5 topn b4n cap_cmim w=1.16u l=1.16u
xc4n6 topn b4n cap_cmim w=1.16u l=1.16u
xc4n7 topn b4n cap_cmim w=1.16u l=1.16u
xc4n8 topn b4n cap_cmim w=1.16u l=1.16u
xs4p1 b4p posp trim4 trimb4 vdd vss sumtrim_tg wn=0.3u wp=0.6u
xt4p1 b4p vcm trimb4 trim4 vdd vss sumtrim_tg wn=1u wp=2u ; 97 kohm at VCM at slow: 3.4 ns on the 35 fF of bit 5
xs4n1 b4n posn trim4 trimb4 vdd vss sumtrim_tg wn=0.3u wp=0.6u
xt4n1 b4n vcm trimb4 trim4 vdd vss sumtrim_tg wn=1u wp=2u ; 97 kohm at VCM at slow: 3.4 ns on the 35 fF of bit 5

* bit 5, sixteen units on the inverted buses (-32 LSB while clear)
xc5p1 topp b5p cap_cmim w=1.16u l=1.16u
xc5p2 topp b5p cap_cmim w=1.16u l=1.16u
xc5p3 topp b5p cap_cmim w=1.16u l=1.16u
xc5p4 topp b5p cap_cmim w=1.16u l=1.16u
xc5p5 topp b5p cap_cmim w=1.16u l=1.16u
xc5p6 topp b5p cap_cmim w=1.16u l=1.16u
xc5p7 topp b5p cap_cmim w=1.16u l=1.16u
xc5p8 topp b5p cap_cmim w=1.16u l=1.16u
xc5p9 topp b5p cap_cmim w=1.16u l=1.16u
xc5p10 topp b5p cap_cmim w=1.16u l=1.16u
xc5p11 topp b5p cap_cmim w=1.16u l=1.16u
xc5p12 topp b5p cap_cmim w=1.16u l=1.16u
xc5p13 topp b5p cap_cmim w=1.16u l=1.16u
xc5p14 topp b5p cap_cmim w=1.16u l=1.16u
xc5p15 topp b5p cap_cmim w=1.16u l=1.16u
xc5p16 topp b5p cap_cmim w=1.16u l=1.16u
xc5n1 topn b5n cap_cmim w=1.16u l=1.16u
xc5n2 topn b5n cap_cmim w=1.16u l=1.16u
xc5n3 topn b5n cap_cmim w=1.16u l=1.16u
xc5n4 topn b5n cap_cmim w=1.16u l=1.16u
xc5n5 topn b5n cap_cmim w=1.16u l=1.16u
xc5n6 topn b5n cap_cmim w=1.16u l=1.16u
xc5n7 topn b5n cap_cmim w=1.16u l=1.16u
xc5n8 topn b5n cap_cmim w=1.16u l=1.16u
xc5n9 topn b5n cap_cmim w=1.16u l=1.16u
xc5n10 topn b5n cap_cmim w=1.16u l=1.16u
xc5n11 topn b5n cap_cmim w=1.16u l=1.16u
xc5n12 topn b5n cap_cmim w=1.16u l=1.16u
xc5n13 topn b5n cap_cmim w=1.16u l=1.16u
xc5n14 topn b5n cap_cmim w=1.16u l=1.16u
xc5n15 topn b5n cap_cmim w=1.16u l=1.16u
xc5n16 topn b5n cap_cmim w=1.16u l=1.16u
xs5p1 b5p negp trimb5 trim5 vdd vss sumtrim_tg wn=0.3u wp=0.6u
xt5p1 b5p vcm trim5 trimb5 vdd vss sumtrim_tg wn=1u wp=2u ; 97 kohm at VCM at slow: 3.4 ns on the 35 fF of bit 5
xs5n1 b5n negn trimb5 trim5 vdd vss sumtrim_tg wn=0.3u wp=0.6u
xt5n1 b5n vcm trim5 trimb5 vdd vss sumtrim_tg wn=1u wp=2u ; 97 kohm at VCM at slow: 3.4 ns on the 35 fF of bit 5

* bus wiring
xwpp posp vss cparasitic c=15f
xwpn posn vss cparasitic c=15f
xwmp negp vss cparasitic c=10f
xwmn negn vss cparasitic c=10f
.ends sumtrim_trim
