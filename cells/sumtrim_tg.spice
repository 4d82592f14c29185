* sumtrim transmission gate

.subckt sumtrim_tg a b en enb vdd vss wn=1u wp=2u l=0.13u ng=1
xn a en b vss sg13_lv_nmos w={wn} l={l} ng={ng}
xp a enb b vdd sg13_lv_pmos w={wp} l={l} ng={ng}
.ends sumtrim_tg
