comparator decision

.param vcm={vdd/2} vin=1m
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* Clock and strobe from the phase generator
vclk clks 0 pulse(0 {vdd} 10n 0.1n 0.1n 62.4n 125n)
rclk clks clk 50
xph clk 0 q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb stb vdd 0 sumtrim_phases
c1 ph1 0 0.25p
c2 ph1b 0 0.25p
c3 ph2 0 0.25p
c4 ph2b 0 0.25p
c5 ph1d 0 0.3p
c6 ph1db 0 0.3p
c7 ph2d 0 0.2p
c8 ph2db 0 0.2p
c9 dp 0 0.1p
c10 dpb 0 0.1p
c11 dn 0 0.1p
c12 dnb 0 0.1p

* Held integrator outputs
* Set the input sign of the six decisions to - + + - - +, changing it in ph2. Repeated
* signs catch a latch that remembers or toggles its last decision.
vinp inps 0 pwl(0 {vcm - vin/2} 90n {vcm - vin/2} 90.1n {vcm + vin/2} 340n {vcm + vin/2}
+ 340.1n {vcm - vin/2} 590n {vcm - vin/2} 590.1n {vcm + vin/2})
vinm inms 0 pwl(0 {vcm + vin/2} 90n {vcm + vin/2} 90.1n {vcm - vin/2} 340n {vcm - vin/2}
+ 340.1n {vcm + vin/2} 590n {vcm + vin/2} 590.1n {vcm - vin/2})
rinp inps inp 2k
rinm inms inm 2k
cinp inp 0 0.5p
cinm inm 0 0.5p

xcmp inp inm stb q qb vddc 0 sumtrim_comp

.save v(vdd) v(stb) v(q) v(qb) v(inp) v(inm) v(inps) v(inms) i(vddc)
* the one setting of every clocked bench: gear, with a charge tolerance small enough
* that the step follows the charge of small devices (solver stops, design notes)
.option method=gear chgtol=1e-16 itl4=100 rshunt=1e12
* Keep the 20 ps step: from 0.1 ns up, numerical error outweighs 1 mV and every decision
* comes out inverted.
.tran 20p 700n

.control
run
let vh = v(vdd)[0] / 2
let worst = 0
let wrong = 0

* Check all six decisions and time those that flip the latch
foreach k 1 2 3 4 5 6
  let tstart = 10n + ($k - 1) * 125n
  let tsample = tstart + 55n
  let expect = ($k = 2) + ($k = 3) + ($k = 6)
  let flip = ($k = 2) + ($k = 4) + ($k = 6)
  let tstb = -1
  meas tran tstb when v(stb)=$&vh rise=1 td=$&tstart
  let vq = -1
  meas tran vq find v(q) at=$&tsample
  let vqb = -1
  meas tran vqb find v(qb) at=$&tsample
  if tstb lt tstart or tstb gt tsample or vq lt 0 or vqb lt 0
    echo "comp: no strobe or output in cycle $k"
    let wrong = wrong + 1
  else
    if (vq gt vh) ne expect or abs(vq - vqb) lt vh
      echo "comp: cycle $k decided wrong"
      let wrong = wrong + 1
    end
  end
  if flip
    let tq = -1
    meas tran tq when v(q)=$&vh cross=1 td=$&tstart
    let tqb = -1
    meas tran tqb when v(qb)=$&vh cross=1 td=$&tstart
    let tdec = tq - tstb
    if tqb - tstb gt tdec
      let tdec = tqb - tstb
    end
    if tq lt tstb or tqb lt tstb or tdec gt 50n
      echo "comp: cycle $k did not flip the latch"
      let wrong = wrong + 1
    else
      if tdec gt worst
        let worst = tdec
      end
    end
  end
end

* Measure kickback and supply current
let kickp = abs(v(inp) - v(inps))
let kickm = abs(v(inm) - v(inms))
let kickmax = -1
meas tran kickmax max kickp from=135n to=695n
let kickmaxm = -1
meas tran kickmaxm max kickm from=135n to=695n
if kickmaxm gt kickmax
  let kickmax = kickmaxm
end
let iavg = -1
meas tran iavg avg i(vddc) from=135n to=635n
if kickmax lt 0 or iavg ge 0
  echo "comp: a measure failed"
  quit 1
end

let decision_ns = worst * 1e9
let wrong_decisions = wrong
let kick_mv = kickmax * 1e3
let iavg_ua = -iavg * 1e6
echo "decision_ns = $&decision_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "kick_mv = $&kick_mv"
echo "iavg_ua = $&iavg_ua"
.endc
.end
