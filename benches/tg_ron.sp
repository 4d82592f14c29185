transmission gate on-resistance
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* Bias each gate with 1 mV across it at its level
va1 a1 0 0.3
vb1 b1 0 {0.3 + 1m}
x1 a1 b1 en enb vdd 0 sumtrim_tg wn=2u wp=4u
va2 a2 0 {vdd/2}
vb2 b2 0 {vdd/2 + 1m}
x2 a2 b2 en enb vdd 0 sumtrim_tg wn=2u wp=4u
va3 a3 0 {vdd/2 + 0.35}
vb3 b3 0 {vdd/2 + 0.35 + 1m}
x3 a3 b3 en enb vdd 0 sumtrim_tg wn=2u wp=4u
va4 a4 0 {vdd/2 - 0.35}
vb4 b4 0 {vdd/2 - 0.35 + 1m}
x4 a4 b4 en enb vdd 0 sumtrim_tg wn=2u wp=4u

.control
op
let ron_vcmi = 1m / abs(i(vb1))
let ron_vcm = 1m / abs(i(vb2))
let ron_refp = 1m / abs(i(vb3))
let ron_refn = 1m / abs(i(vb4))

* Fail on a gate that does not conduct
let bad = (ron_vcmi gt 1e6) + (ron_vcm gt 1e6) + (ron_refp gt 1e6) + (ron_refn gt 1e6)
if bad gt 0
  echo "tg_ron: a gate does not conduct"
  quit 1
end
echo "ron_vcmi_ohm = $&ron_vcmi"
echo "ron_vcm_ohm = $&ron_vcm"
echo "ron_refp_ohm = $&ron_refp"
echo "ron_refn_ohm = $&ron_refn"
.endc
.end
