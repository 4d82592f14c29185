* capacitor groups: parallel units, a bridged pair, a continuation line and a lone plate

.subckt groups top a b mid c vss
xpar1 top a cap_cmim w=12.85u l=12.85u ; first unit
xpar2 top a
+ cap_cmim w=12.85u l=12.85u
xser1 top mid cap_cmim w=1.16u l=1.16u $ bridged half
xser2 mid b cap_cmim w=1.16u l=1.16u
xlone c vss cap_cmim w=2u l=2u
* xdead top c cap_cmim w=2u l=2u
xsw a vss top vss vss vss sumtrim_tg
.ends groups
