* sumtrim phase generator

.subckt sumtrim_phases clk rst bit bitb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb stb vdd vss

* Clock inverter
xclkn clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ drives one gate and the phase 2 start gate
xclkp clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Phase 1 start gate
* Pass the clock only while the delayed phase 2 is off. A gate with a pull-down has no
* stacked node for a clock edge to kick beyond the rails.
xg1 clk g1 ph2db ph2d vdd vss sumtrim_tg wn=0.5u wp=1u
xg1off g1 ph2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Phase 1 gap delay
* All delays are RC stages of the kit's passives, so they move with the resistor and
* capacitor corners only, and no long-channel gate couples a fast edge into a weak node.
* The gap delays only the start of a phase and the bottom-plate delay only the end of a
* delayed phase, and each drives its phase through two inverters. The simulator's time
* points follow the gate transitions of a cycle, so every stage saved cuts its cost.
xr1 g1 r1 vss rppd w=0.5u l=38u b=1                        $ 40 kohm, 4 ns with 100 fF
xc1 r1 vss cap_cmim w=8u l=8u                              $ 100 fF
xr1off r1 clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ ends ph1 at the clock edge

* Phase 1 drivers
xph1bn ph1b r1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1      $ 0.25 pF
xph1bp ph1b r1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1
xph1n ph1 ph1b vss vss sg13_lv_nmos w=5u l=0.13u ng=1      $ 0.25 pF
xph1p ph1 ph1b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1

* Phase 1 delayed drivers
xr1d ph1 s1 vss rppd w=0.5u l=24u b=1                      $ 25 kohm, 2.5 ns bottom-plate delay
xc1d s1 vss cap_cmim w=8u l=8u
xs1on s1 ph1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ starts ph1d with ph1
xph1dbn ph1db s1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1    $ 0.3 pF
xph1dbp ph1db s1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1
xph1dn ph1d ph1db vss vss sg13_lv_nmos w=5u l=0.13u ng=1   $ 0.3 pF, last of the family to stop
xph1dp ph1d ph1db vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1

* Phase 2 start gate
xg2 clkb g2 ph1db ph1d vdd vss sumtrim_tg wn=0.5u wp=1u
xg2off g2 ph1d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Phase 2 gap delay
xr2 g2 r2 vss rppd w=0.5u l=38u b=1                        $ 40 kohm
xc2 r2 vss cap_cmim w=8u l=8u                              $ 100 fF
xr2off r2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1       $ ends ph2 at the clock edge

* Phase 2 drivers
xph2bn ph2b r2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1      $ 0.25 pF
xph2bp ph2b r2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1
xph2n ph2 ph2b vss vss sg13_lv_nmos w=5u l=0.13u ng=1      $ 0.25 pF
xph2p ph2 ph2b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1

* Phase 2 delayed drivers
xr2d ph2 s2 vss rppd w=0.5u l=24u b=1                      $ 25 kohm
xc2d s2 vss cap_cmim w=8u l=8u
xs2on s2 ph2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ starts ph2d with ph2
xph2dbn ph2db s2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1    $ 0.2 pF
xph2dbp ph2db s2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
xph2dn ph2d ph2db vss vss sg13_lv_nmos w=4u l=0.13u ng=1   $ 0.2 pF, last of the family to stop
xph2dp ph2d ph2db vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1

* Reference steering
* Pass the held decision to the DAC gates during ph2d and pull them low otherwise, so that
* dp and dn line up with ph2d without a stacked gate.
xdpg bit dp ph2d ph2db vdd vss sumtrim_tg wn=2u wp=4u      $ 0.1 pF from the latch buffer
xdpoff dp ph2db vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xdpbn dpb dp vss vss sg13_lv_nmos w=2u l=0.13u ng=1        $ 0.1 pF
xdpbp dpb dp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
xdng bitb dn ph2d ph2db vdd vss sumtrim_tg wn=2u wp=4u
xdnoff dn ph2db vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xdnbn dnb dn vss vss sg13_lv_nmos w=2u l=0.13u ng=1        $ 0.1 pF
xdnbp dnb dn vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1

* Comparator strobe
* Strobe with the phase 1 start gate, as soon as ph2d has shut the steering gates and while
* the second integrator holds its output, and release it with the clock. RST holds the
* strobe low, so the latch stays in reset while the integrators are held: a decision on
* reset outputs is void, and at the slow corner it regenerates for several nanoseconds.
xs3bn s3b g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs3bp s3b g1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xstbn stb s3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ about 10 fF of strobe load
xstbr stb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ holds the strobe low in reset
xstbq stbq rst vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1    $ on the supply side, so stbq is held outside reset
xstbp stb s3b stbq vdd sg13_lv_pmos w=2.4u l=0.13u ng=1    $ twice 1.2u in series keeps the strobe's rise

.ends sumtrim_phases
