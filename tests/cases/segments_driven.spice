* sources at the top and inside a cell

.param vdd=1.2
VDD vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 31.25n 100p 100p 62.4n 125n)
rclk clks clk 50
vref ref gnd 0.6
vbias nbias vss 0.3
bdrive drive 0 v=v(clk)
edrive copy 0 clk 0 1
iin 0 tone 1u
* vspare spare 0 1

.subckt cell a b vss
vinner a inner 0
rinner inner b 1k
.ends cell

xcell clk out vss cell
