* sumtrim phase generator

.subckt sumtrim_phases clk bit bitb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb stb vdd vss

* Clock inverter
xclkn clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ drives two gates only
xclkp clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Phase 1 start gate
* Start a phase only after the other family is off. The long NMOS stack makes the
* start edge slow on purpose: it sets the non-overlap gap.
xm1na m1 clk m1s vss sg13_lv_nmos w=0.3u l=4u ng=1         $ gap delay
xm1nb m1s ph2db vss vss sg13_lv_nmos w=0.3u l=4u ng=1      $ gap delay
xm1pa m1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      $ fast stop on the clock
xm1pb m1 ph2db vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* Phase 1 drivers
xb1n b1 m1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1          $ restores the slow start edge
xb1p b1 m1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xph1bn ph1b b1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1      $ 0.25 pF, keeps complement skew low
xph1bp ph1b b1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1
xph1n ph1 ph1b vss vss sg13_lv_nmos w=5u l=0.13u ng=1      $ 0.25 pF
xph1p ph1 ph1b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1

* Phase 1 delayed drivers
xs1n s1 ph1b vss vss sg13_lv_nmos w=0.3u l=3.5u ng=1       $ bottom-plate delay
xs1p s1 ph1b vdd vdd sg13_lv_pmos w=0.6u l=3.5u ng=1       $ bottom-plate delay
xs1bn s1b s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1        $ restores the slow edge
xs1bp s1b s1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xph1dn ph1d s1b vss vss sg13_lv_nmos w=5u l=0.13u ng=1     $ 0.3 pF
xph1dp ph1d s1b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1
xph1dbn ph1db ph1d vss vss sg13_lv_nmos w=5u l=0.13u ng=1  $ 0.3 pF, last of the family to stop
xph1dbp ph1db ph1d vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1

* Phase 2 start gate
xm2na m2 clkb m2s vss sg13_lv_nmos w=0.3u l=4u ng=1        $ gap delay
xm2nb m2s ph1db vss vss sg13_lv_nmos w=0.3u l=4u ng=1      $ gap delay
xm2pa m2 clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     $ fast stop on the clock
xm2pb m2 ph1db vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* Phase 2 drivers
xb2n b2 m2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1          $ restores the slow start edge
xb2p b2 m2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xph2bn ph2b b2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1      $ 0.25 pF
xph2bp ph2b b2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1
xph2n ph2 ph2b vss vss sg13_lv_nmos w=5u l=0.13u ng=1      $ 0.25 pF
xph2p ph2 ph2b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1

* Phase 2 delayed drivers
xs2n s2 ph2b vss vss sg13_lv_nmos w=0.3u l=3.5u ng=1       $ bottom-plate delay
xs2p s2 ph2b vdd vdd sg13_lv_pmos w=0.6u l=3.5u ng=1       $ bottom-plate delay
xs2bn s2b s2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1        $ restores the slow edge
xs2bp s2b s2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xph2dn ph2d s2b vss vss sg13_lv_nmos w=4u l=0.13u ng=1     $ 0.2 pF
xph2dp ph2d s2b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
xph2dbn ph2db ph2d vss vss sg13_lv_nmos w=4u l=0.13u ng=1  $ 0.2 pF, last of the family to stop
xph2dbp ph2db ph2d vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1

* Reference steering
* Gate the references from ph2db so that dp and dn line up with ph2d.
xdpna dp ph2db vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1    $ 0.1 pF
xdpnb dp bitb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xdppa dps bitb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1      $ series pair, 0.1 pF
xdppb dp ph2db dps vdd sg13_lv_pmos w=8u l=0.13u ng=1
xdpbn dpb dp vss vss sg13_lv_nmos w=2u l=0.13u ng=1        $ 0.1 pF
xdpbp dpb dp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
xdnna dn ph2db vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1    $ 0.1 pF
xdnnb dn bit vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xdnpa dns bit vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1       $ series pair, 0.1 pF
xdnpb dn ph2db dns vdd sg13_lv_pmos w=8u l=0.13u ng=1
xdnbn dnb dn vss vss sg13_lv_nmos w=2u l=0.13u ng=1        $ 0.1 pF
xdnbp dnb dn vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1

* Comparator strobe
* Strobe with ph1d so that the decision follows the bottom-plate switching of ph1.
xstbn stb s1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ about 10 fF of strobe load
xstbp stb s1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

.ends sumtrim_phases
