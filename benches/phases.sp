phase generator timing

vdd vdd 0 {vdd}

* Clock and decision inputs
vclk clks 0 pulse(0 {vdd} 10n 0.1n 0.1n 62.4n 125n)
rclk clks clk 50
vbit bits 0 pulse(0 {vdd} 30n 0.1n 0.1n 124.9n 250n)
rbit bits bit 50
vbitb bitbs 0 pulse({vdd} 0 30n 0.1n 0.1n 124.9n 250n)
rbitb bitbs bitb 50

xph clk 0 bit bitb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb stb vdd 0 sumtrim_phases

* Switch gate loads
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

* Comparator strobe load
c13 stb 0 10f

.save v(vdd) v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db)
.save v(dp) v(dpb) v(dn) v(dnb) v(stb) i(vdd)
* the one setting of every clocked bench: gear, with a charge tolerance small enough
* that the step follows the charge of small devices (solver stops, design notes)
.option method=gear chgtol=1e-16 itl4=100 rshunt=1e12
* Keep the 20 ps step: ngspice never steps further, and the edge times need it.
.tran 20p 290n

.control
run
let vh = v(vdd)[0] / 2
let gap = 1
let delay = 1
let lag = 1
let skew = 0
let stblead = 1
let fails = 0

* Walk the four phase changes: ph1 to ph2 with dp and with dn active, then back
foreach k 1 2 3 4
  if $k = 1
    set td = 72n
    set offfall = ( ph1 ph1d stb )
    set offrise = ( ph1b ph1db )
    set onrise = ( ph2 ph2d dp )
    set onfall = ( ph2b ph2db dpb )
    set offpairs = ( ph1 ph1d )
    set onpairs = ( ph2 ph2d dp )
  end
  if $k = 2
    set td = 197n
    set onrise = ( ph2 ph2d dn )
    set onfall = ( ph2b ph2db dnb )
    set onpairs = ( ph2 ph2d dn )
  end
  if $k = 3
    set td = 134.5n
    set offfall = ( ph2 ph2d dp )
    set offrise = ( ph2b ph2db dpb )
    set onrise = ( ph1 ph1d stb )
    set onfall = ( ph1b ph1db )
    set offpairs = ( ph2 ph2d dp )
    set onpairs = ( ph1 ph1d )
  end
  if $k = 4
    set td = 259.5n
    set offfall = ( ph2 ph2d dn )
    set offrise = ( ph2b ph2db dnb )
    set offpairs = ( ph2 ph2d dn )
  end
  let tstart = $td
  let tend = tstart + 30n

  * Time every edge of this change
  foreach s $offfall $onfall
    let tx = -1
    meas tran tx when v($s)=$&vh fall=1 td=$td
    if tx lt tstart or tx gt tend
      echo "phases: no falling edge of $s after $td"
      let fails = fails + 1
    end
    let fall_$s = tx
  end
  foreach s $offrise $onrise
    let tx = -1
    meas tran tx when v($s)=$&vh rise=1 td=$td
    if tx lt tstart or tx gt tend
      echo "phases: no rising edge of $s after $td"
      let fails = fails + 1
    end
    let rise_$s = tx
  end

  * Find the last switch off and the first switch on
  let toff = 0
  foreach s $offfall
    if fall_$s gt toff and $s ne stb
      let toff = fall_$s
    end
  end
  foreach s $offrise
    if rise_$s gt toff
      let toff = rise_$s
    end
  end
  let ton = 1
  foreach s $onrise
    if rise_$s lt ton and $s ne stb
      let ton = rise_$s
    end
  end
  foreach s $onfall
    if fall_$s lt ton
      let ton = fall_$s
    end
  end
  if ton - toff lt gap
    let gap = ton - toff
  end

  * Check delayed phases, strobe and complements
  if $k le 2
    let dx = fall_ph1d - fall_ph1
    let lx = rise_ph2d - rise_ph2
    if fall_stb gt ton
      echo "phases: strobe still high when ph2 starts"
      let fails = fails + 1
    end
  else
    let dx = fall_ph2d - fall_ph2
    let lx = rise_ph1d - rise_ph1
    if rise_stb lt fall_ph2d
      echo "phases: strobe rises before ph2d ends"
      let fails = fails + 1
    end
    if rise_ph1 - rise_stb lt stblead
      let stblead = rise_ph1 - rise_stb
    end
  end
  if dx lt delay
    let delay = dx
  end
  if lx lt lag
    let lag = lx
  end
  foreach s $offpairs
    let sx = abs(fall_$s - rise_{$s}b)
    if sx gt skew
      let skew = sx
    end
  end
  foreach s $onpairs
    let sx = abs(rise_$s - fall_{$s}b)
    if sx gt skew
      let skew = sx
    end
  end
end

* Average supply current over two clock periods
let iavg = -1
meas tran iavg avg i(vdd) from=10.05n to=260.05n

if fails gt 0 or iavg ge 0
  echo "phases: $&fails checks failed"
  quit 1
end
let gap_ns = gap * 1e9
let delay_ns = delay * 1e9
let rise_lag_ns = lag * 1e9
let skew_ns = skew * 1e9
let stb_lead_ns = stblead * 1e9
let iavg_ua = -iavg * 1e6
echo "gap_ns = $&gap_ns"
echo "delay_ns = $&delay_ns"
echo "rise_lag_ns = $&rise_lag_ns"
echo "skew_ns = $&skew_ns"
echo "stb_lead_ns = $&stb_lead_ns"
echo "iavg_ua = $&iavg_ua"
.endc
.end
