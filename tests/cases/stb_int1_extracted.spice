* a few lines of the drawn first integrator's extraction, for the stability bench's loop breaks
.subckt sumtrim_int1 inp inn v1p v1n v2p v2n topp topn vcm vcmi vrefp vrefn vbp cal calb rst rstb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb vdd vss
XM1 cmfb ph2 xota_bm vss sg13_lv_nmos w=4e-06 l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 pre_layout=0
XM14 vdd cmfb v1n vdd sg13_lv_pmos w=4e-05 l=0.5u ng=4 ad=7.6e-12 as=1.36e-11 pd=4.152e-05 ps=8.272e-05 pre_layout=0
XM20 tail sump x1p vdd sg13_lv_pmos w=6.4e-05 l=0.5u ng=8 ad=1.216e-11 as=1.696e-11 pd=6.704e-05 ps=0.00010024 pre_layout=0
XM21 tail summ x1m vdd sg13_lv_pmos w=6.4e-05 l=0.5u ng=8 ad=1.216e-11 as=1.696e-11 pd=6.704e-05 ps=0.00010024 pre_layout=0
XM23 v1p cmfb vdd vdd sg13_lv_pmos w=4e-05 l=0.5u ng=4 ad=1.36e-11 as=7.6e-12 pd=8.272e-05 ps=4.152e-05 pre_layout=0
XM39 cmfb ph2b xota_bm vdd sg13_lv_pmos w=8e-06 l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05 pre_layout=0
XM40 summ ph2b topp vdd sg13_lv_pmos w=3e-06 l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 pre_layout=0
X192 v1p cmfb cap_cmim l=10u w=10u
Cw172 cmfb cmr 4.57176e-15
Cw189 cmfb sump 4.5267e-16
.ends
