* a small extraction in Magic's form, written for tests/test_merge_fingers.py
.subckt blk a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 a g b vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X3 a b cap_cmim l=12.85u w=12.85u
X4 net_1_2_m5 net_1_2_m5 cap_cmim l=8.85u w=8.85u
Cw0 a b 2e-15
Cw1 a g 3e-16
Cw2 b g 2e-16
Cw3 a vss 1e-14
Rfloat0 net_1_2_m5 0 1e15
.ends blk
