* inverter, buffer and a clamped chain

.subckt inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ pull-down
xp out in vdd vdd sg13_lv_pmos
+ w=2u l=0.13u ng=1
.ends

.SUBCKT BUFFER in out vdd vss
x1 in mid vdd vss inverter
x2 mid out vdd vss
+ inverter ; second stage
xload out vss cap_cmim w=8u l=8u                   $ 100 fF
xr mid vss rppd w=0.5u l=38u b=1
.ENDS

.subckt chain in out vdd vss
xb1 in a vdd vss buffer
xb2 a out vdd vss
+ buffer
* xspare a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xclamp out vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ clamp, thick oxide
xvar a vss sg13_hv_svaricap w=3.74u l=0.3u
.ends chain
