* sumtrim transmission gate

.subckt sumtrim_tg a b en enb vdd vss wn=1u wp=2u l=0.13u
xn a en b vss sg13_lv_nmos w={wn} l={l} ng=1
xp a enb b vdd sg13_lv_pmos w={wp} l={l} ng=1
.ends sumtrim_tg
