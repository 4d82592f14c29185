* sumtrim comparator

.subckt sumtrim_comp inp inm stb q qb vdd vss

* StrongARM latch
* Use an NMOS input pair: at the slow corner VCM sits about at the NMOS threshold but
* below the PMOS one, and the NMOS pair has no body effect once the tail is pulled low.
xtail tail stb vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ weak tail lengthens the input integration
xin1 x1 inp tail vss sg13_lv_nmos w=3u l=0.2u ng=1         $ input pair, 4 to 8 fF per input
xin2 x2 inm tail vss sg13_lv_nmos w=3u l=0.2u ng=1
xn1 o1 o2 x1 vss sg13_lv_nmos w=1u l=0.13u ng=1            $ regeneration
xn2 o2 o1 x2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xp1 o1 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp2 o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr1 o1 stb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        $ reset, 60 ns available
xr2 o2 stb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr3 x1 stb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        $ resets x too, clears the last decision
xr4 x2 stb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* Output inverters
* Buffer the latch: a latch gate loads its node according to the held state, which left
* the previous decision on o1 and o2 and flipped 1 mV decisions at the fast corner.
xa1n a1 o1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        $ small, equal load on o1 and o2
xa1p a1 o1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xa2n a2 o2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa2p a2 o2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* Set-reset latch
* Ratioed: the set and reset pull-downs overpower the small keeper inverters. Unlike a NOR
* or NAND latch it has no stacked node that a decision edge can kick beyond the rails.
xsetn l a2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1          $ about 8 times the keeper
xrsetn lb a1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xkln l lb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xklp l lb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xklbn lb l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xklbp lb l vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* Output buffers
* They drive the DAC steering gates through a pass gate, 0.15 pF each.
xqn q lb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xqp q lb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xqbn qb l vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xqbp qb l vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

.ends sumtrim_comp
