* switches through transmission gates only

.subckt sumtrim_tg a b en enb vdd vss wn=1u wp=2u l=0.13u
xn a en b vss sg13_lv_nmos w={wn} l={l} ng=1
xp a enb b vdd sg13_lv_pmos w={wp} l={l} ng=1
.ends sumtrim_tg

.subckt gated_pair inp inn outp outn ph1 ph1b rst vdd vss
* complement of reset
xirn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xirp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u

* switches
xsp inp outp ph1 ph1b vdd vss sumtrim_tg wn=2u wp=4u
xsn inn outn ph1 ph1b
+ vdd vss sumtrim_tg wn = 2u wp = 4u
xrp outp outn rst rstb vdd vss sumtrim_tg

* tail on a bias net and a diode, neither is a switch
xtail tail vbias vss vss sg13_lv_nmos w=2u l=1u
xdiode vbias vbias vss vss sg13_lv_nmos w=1u l=1u
xcap outp outn cap_cmim w=5u l=5u
.ends gated_pair
