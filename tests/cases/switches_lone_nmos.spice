* one NMOS switch without its PMOS half

.subckt sumtrim_tg a b en enb vdd vss
xn a en b vss sg13_lv_nmos w=1u l=0.13u
xp a enb b vdd sg13_lv_pmos w=2u l=0.13u
.ends sumtrim_tg

.subckt sample_hold in out ph1d ph1db vdd vss
xgood in mid ph1d ph1db vdd vss sumtrim_tg
xlone mid PH1D
+ out vss sg13_lv_nmos w=1u l=0.13u
xinv ph1x ph1d vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends sample_hold
