* two chains and a bias diode

.subckt sumtrim in out bias vdd vss
xbias bias bias vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xfirst in mid vdd vss chain
xsecond mid out vdd
+ vss chain
.ends sumtrim
