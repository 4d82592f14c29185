* a comment ahead of a continuation line

.subckt sumtrim in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp out in vdd vdd                                  $ pull-up
+ sg13_lv_pmos w=2u l=0.13u ng=1
.ends
