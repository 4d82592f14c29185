# sumtrim first integrator core: placement and wiring of cells/sumtrim_int1.spice
#
# Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     ../../layout/sumtrim_int1.tcl
# It writes sumtrim_int1.gds (make layout).
#
# Plan: on the left, bottom to top,
#   channel 0   gates and body ties of the NMOS row
#   NMOS row    ota1's NMOS, its nulling resistors, the NMOS halves of the switches
#   channel 1   drains and sources of the NMOS row
#   channel 2   gates and body ties of the PMOS row
#   PMOS row    ota1's PMOS, the PMOS halves of the switches
#   channel 3   drains and sources of the PMOS row, and the plates of the row above
#   capacitors  ota1's Miller, sense and refresh capacitors and Cr, and its common-mode
#               resistors
# then a column of links, then on the right, bottom to top,
#   channel 4   bottom edge of the array
#   array       Cs1 and Ci1 as one common-centroid array of 250 fF units in a ring of dummies
#   channel 5   top edge of the array
# Each channel has one Metal3 track for each net that reaches it; devices reach their tracks
# by vertical Metal2 stubs, capacitor plates by Metal5 or Metal7 strips and a stack of vias.
# A net in more than one channel has a vertical Metal4 link between the two halves, so that
# no track runs farther than its own half. Tracks are ordered so that the halves of a
# differential pair (v1p and v1n, summ and sump, x1p and x1m) are never neighbours.

units microns
drc off
snap internal
load sumtrim_int1 -silent
select top cell
erase *

proc r2 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box values [r2 $x0] [r2 $y0] [r2 $x1] [r2 $y1]
    paint $layer
}
# a square contact (Magic draws the cuts and both metals)
proc via {layer x y {s 0.4}} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ---------------------------------------------------------------- devices
# name kind nets params; MOS nets are drain gate source (body: vss for n, vdd for p),
# params are finger width, length, fingers. Matched pairs are split in two halves and placed
# A B B A, so that a linear gradient along the row cancels, for these budgets:
#   input pair (xinp, xinm) and stage-1 loads (xload): the offset before trim, at most 15 mV
#     in the specification and 2.8 mV worst of 20 seeds from random mismatch alone, which a
#     gradient would add to directly, and which the trim must cover (about 24 mV a side)
#   stage-2 drivers (xdrv) and sources (xsrc): the outputs' common mode and the second
#     stage's share of the offset, divided by the first stage's gain
# The switches of the P and N sides sit in mirror order at the two ends of each row; their
# tracks differ in length, since the links are on the right (the extracted netlist has it).
set nrow {
    {xcalp1 n {inp calb insp} {5 0.13 8}}
    {xcalp0 n {vcm cal insp} {5 0.13 8}}
    {xsinp n {insp ph1d botp} {5 0.13 8}}
    {xdpp n {botp dp vrefp} {4 0.13 1}}
    {xdnp n {botp dn vrefn} {4 0.13 1}}
    {xtvp n {topp ph1 vcmi} {3 0.13 1}}
    {xtsp n {topp ph2 summ} {3 0.13 1}}
    {xrsp n {crp ph1d v2p} {0.5 0.13 1}}
    {xrcp n {crp ph2d vcm} {0.5 0.13 1}}
    {xrstm n {summ rst vcmi} {1 0.13 1}}
    {xrsto n {v1p rst v1n} {4 0.13 1}}
    {xs1ap n {ap ph1 vcm} {1 0.13 1}}
    {xs2ap n {ap ph2 v1p} {4 0.13 1}}
    {xs1bp n {bp ph1 cmr} {1 0.13 1}}
    {xs2bp n {bp ph2 cmfb} {1 0.13 1}}
    {xrepn n {cmr cm1 vss} {8 1 1}}
    {xloadp_a n {x1p cm1 vss} {8 1 1}}
    {xloadm_a n {x1m cm1 vss} {8 1 1}}
    {xloadm_b n {x1m cm1 vss} {8 1 1}}
    {xloadp_b n {x1p cm1 vss} {8 1 1}}
    {xcrossp n {x1p x1m vss} {0.5 1 1}}
    {xcrossm n {x1m x1p vss} {0.5 1 1}}
    {xdrvp_a n {v1p x1p vss} {8 1 2}}
    {xdrvm_a n {v1n x1m vss} {8 1 2}}
    {xdrvm_b n {v1n x1m vss} {8 1 2}}
    {xdrvp_b n {v1p x1p vss} {8 1 2}}
    {xsdiff n {x1p rst x1m} {1 0.13 1}}
    {xrzp r {x1p zp} {0.5 3}}
    {xrzm r {x1m zm} {0.5 3}}
    {xs1am n {am ph1 vcm} {1 0.13 1}}
    {xs2am n {am ph2 v1n} {4 0.13 1}}
    {xs1bm n {bm ph1 cmr} {1 0.13 1}}
    {xs2bm n {bm ph2 cmfb} {1 0.13 1}}
    {xrsn n {crn ph1d v2n} {0.5 0.13 1}}
    {xrcn n {crn ph2d vcm} {0.5 0.13 1}}
    {xrstp n {sump rst vcmi} {1 0.13 1}}
    {xtvn n {topn ph1 vcmi} {3 0.13 1}}
    {xtsn n {topn ph2 sump} {3 0.13 1}}
    {xdpn n {botn dp vrefn} {4 0.13 1}}
    {xdnn n {botn dn vrefp} {4 0.13 1}}
    {xsinn n {insn ph1d botn} {5 0.13 8}}
    {xcaln0 n {vcm cal insn} {5 0.13 8}}
    {xcaln1 n {inn calb insn} {5 0.13 8}}
}
set prow {
    {xcalp1 p {inp cal insp} {10 0.13 8}}
    {xcalp0 p {vcm calb insp} {10 0.13 8}}
    {xsinp p {insp ph1db botp} {10 0.13 8}}
    {xdpp p {botp dpb vrefp} {8 0.13 1}}
    {xdnp p {botp dnb vrefn} {8 0.13 1}}
    {xtvp p {topp ph1b vcmi} {3 0.13 1}}
    {xtsp p {topp ph2b summ} {3 0.13 1}}
    {xrsp p {crp ph1db v2p} {1 0.13 1}}
    {xrcp p {crp ph2db vcm} {1 0.13 1}}
    {xrstm p {summ rstb vcmi} {1 0.13 1}}
    {xrsto p {v1p rstb v1n} {8 0.13 1}}
    {xs1ap p {ap ph1b vcm} {2 0.13 1}}
    {xs2ap p {ap ph2b v1p} {8 0.13 1}}
    {xs1bp p {bp ph1b cmr} {2 0.13 1}}
    {xs2bp p {bp ph2b cmfb} {2 0.13 1}}
    {xrepp p {cmr cmr vdd} {10 0.5 1}}
    {xsrcp_a p {v1p cmfb vdd} {10 0.5 2}}
    {xsrcm_a p {v1n cmfb vdd} {10 0.5 2}}
    {xinp_a p {x1p sump tail} {8 0.5 4}}
    {xinm_a p {x1m summ tail} {8 0.5 4}}
    {xtail p {tail vbp vdd} {10 0.5 4}}
    {xinm_b p {x1m summ tail} {8 0.5 4}}
    {xinp_b p {x1p sump tail} {8 0.5 4}}
    {xsrcm_b p {v1n cmfb vdd} {10 0.5 2}}
    {xsrcp_b p {v1p cmfb vdd} {10 0.5 2}}
    {xsdiff p {x1p rstb x1m} {2 0.13 1}}
    {xs1am p {am ph1b vcm} {2 0.13 1}}
    {xs2am p {am ph2b v1n} {8 0.13 1}}
    {xs1bm p {bm ph1b cmr} {2 0.13 1}}
    {xs2bm p {bm ph2b cmfb} {2 0.13 1}}
    {xrsn p {crn ph1db v2n} {1 0.13 1}}
    {xrcn p {crn ph2db vcm} {1 0.13 1}}
    {xrstp p {sump rstb vcmi} {1 0.13 1}}
    {xtvn p {topn ph1b vcmi} {3 0.13 1}}
    {xtsn p {topn ph2b sump} {3 0.13 1}}
    {xdpn p {botn dpb vrefn} {8 0.13 1}}
    {xdnn p {botn dnb vrefp} {8 0.13 1}}
    {xsinn p {insn ph1db botn} {10 0.13 8}}
    {xcaln0 p {vcm calb insn} {10 0.13 8}}
    {xcaln1 p {inn cal insn} {10 0.13 8}}
}

# ---------------------------------------------------------------- capacitors
set pattern {A B A B A S T B A B A B}
array set top_net {A summ B sump S topp T topn}
array set bot_net {A v1p B v1n S botp T botn}
set unit 12.85          ;# 249.7 fF: 1.5 fF/um2 and 40 aF/um of edge
set plate [expr {$unit + 1.2}]
set pitch [expr {$plate + 2.4}]
# ota1's own capacitors and Cr, each {name top bottom side}
set singles {
    {xccp zp v1p 30} {xccm zm v1n 30}
    {xsensep v1p cmfb 10} {xsensem v1n cmfb 10}
    {xrefp ap bp 7} {xrefm am bm 7}
    {xcrp topn crp 2} {xcrn topp crn 2}
}

# ---------------------------------------------------------------- channel contents
proc row_nets {row} {
    set below {}
    set above {}
    foreach dev $row {
        lassign $dev name kind nets
        if {$kind eq "r"} {
            lappend below {*}$nets
            lappend above vss
        } else {
            lassign $nets d g s
            lappend above $d $s
            lappend below $g [expr {$kind eq "p" ? "vdd" : "vss"}]
        }
    }
    return [list $below $above]
}
# positive halves first, negative halves last, everything else between
proc side {net} {
    switch -regexp -- $net { {^(ph|dp|calb?$|rstb?$)} { return 1 } {p$} { return 0 } {[nm]$} { return 2 } }
    return 1
}
proc order {nets} { return [lsort -unique -command {apply {{a b} {
    set d [expr {[side $a] - [side $b]}]
    expr {$d != 0 ? $d : [string compare $a $b]}}}} $nets] }
lassign [row_nets $nrow] chnets(0) chnets(1)
lassign [row_nets $prow] chnets(2) chnets(3)
foreach s $singles { lappend chnets(3) [lindex $s 1] [lindex $s 2] }
lappend chnets(3) x1p x1m cm1 vss
set chnets(4) {botn botp sump summ topn topp v1n v1p}
set chnets(5) $chnets(4)
# ota1's high-impedance nodes each run between vss shields, so that no clock, reference or
# switched node couples into them; the first shield is the channel's own vss track.
set quiet_not {x1p x1m tail cm1 zp zm cmr cmfb}
foreach c {0 1 2 3 4 5} {
    set nets [order $chnets($c)]
    set sens [lmap n $nets {expr {$n in $quiet_not ? $n : [continue]}}]
    if {[llength $sens]} {
        set rest [lmap n $nets {expr {$n in $sens || $n eq "vss" ? [continue] : $n}}]
        set nets [list vss]
        set k 0
        foreach n $sens { lappend nets $n vss.[incr k] }
        lappend nets {*}$rest
    }
    set chnets($c) $nets
}

set tp 1.0              ;# track pitch: 0.3 um Metal3, 0.7 um apart
proc chan_height {c} { global chnets tp; return [expr {([llength $chnets($c)] + 1) * $tp}] }
proc track_y {c net} {
    global chnets chy tp
    set k [lsearch -exact $chnets($c) $net]
    if {$k < 0} { error "net $net has no track in channel $c" }
    return [expr {$chy($c) + ($k + 1) * $tp}]
}

# stubs: channel -> list of {net x y layer}; a stub runs vertically from y to its track
foreach c {0 1 2 3 4 5} { set stubs($c) {} }
proc stub {c net x y {layer m2}} { global stubs; lappend stubs($c) [list $net $x $y $layer] }

# ---------------------------------------------------------------- transistor rows
set gap 1.5
proc place_row {row y0 below above} {
    global gap
    set x 0.0
    set top $y0
    foreach dev $row {
        lassign $dev name kind nets par
        set inst [string range $name 1 end]$kind
        box values $x $y0 $x $y0
        if {$kind eq "r"} {
            lassign $par w l
            # turned a quarter, so that the resistor does not set the row's height
            magic::gencell sg13g2::rppd $inst w $w l $l viagl 100 bar 0
            select cell $inst
            rotate 90
        } else {
            lassign $par w l nf
            set gen [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            magic::gencell sg13g2::$gen $inst w $w l $l nf $nf botc 1 topc 0 \
                conn_gates 1 viagate 0 guard 1 viagl 100 set_y_to_guard 1.0
        }
        select cell $inst
        lassign [box values] bx0 by0 bx1 by1
        set cx [expr {($bx0 + $bx1) / 2.0}]
        set cy [expr {($by0 + $by1) / 2.0}]
        if {$kind eq "r"} {
            # ends down to the channel below; the ring's Metal2 side is now on top
            lassign $nets a b
            stub $below $a [expr {$cx + $l / 2.0 + 0.24}] $cy
            stub $below $b [expr {$cx - $l / 2.0 - 0.24}] $cy
            stub $above vss $cx [expr {$by1 - 0.46}]
        } else {
            # body ring: its left side carries Metal2 (viagl)
            stub $below [expr {$kind eq "p" ? "vdd" : "vss"}] [expr {$bx0 + 0.46}] $cy
            lassign $nets d g s
            set fp [expr {$l + 0.38}]
            for {set i 0} {$i <= $nf} {incr i} {
                stub $above [expr {$i % 2 ? $s : $d}] [expr {$cx + ($i - $nf / 2.0) * $fp}] $cy
            }
            # The gate bar is Metal1 (the generator's Metal2 on it comes too close to the drain
            # and source vias): Metal1 down from the first finger's contact to a Via1 below the bar.
            set gx [expr {$cx + (0.5 - $nf / 2.0) * $fp}]
            set gy [expr {$cy - $w / 2.0 - 0.125}]
            rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.6}] [expr {$gx + 0.15}] $gy
            via via1 $gx [expr {$gy - 0.45}] 0.3
            stub $below $g $gx [expr {$gy - 0.45}]
        }
        set x [expr {$bx1 + $gap}]
        if {$by1 > $top} { set top $by1 }
    }
    return [list $x $top]
}

set chy(0) 0.0
lassign [place_row $nrow [expr {[chan_height 0] + 0.5}] 0 1] xn ytop
set chy(1) [expr {$ytop + 0.5}]
set chy(2) [expr {$chy(1) + [chan_height 1]}]
lassign [place_row $prow [expr {$chy(2) + [chan_height 2] + 0.5}] 2 3] xp ytop
set chy(3) [expr {$ytop + 0.5}]

# ---------------------------------------------------------------- capacitors above the rows
# a stack from Metal7 or Metal5 down to a Metal3 track
proc stack {from x y} {
    if {$from eq "m7"} { via via6 $x $y 1.9; via via5 $x $y 0.62 }
    via via4 $x $y
    via via3 $x $y
}
set ys [expr {$chy(3) + [chan_height 3] + 1.0}]
set x 0.0
foreach s $singles {
    lassign $s name tnet bnet side
    box values $x $ys $x $ys
    set inst [string range $name 1 end]
    magic::gencell sg13g2::cap_cmim $inst w $side l $side
    select cell $inst
    lassign [box values] bx0 by0 bx1 by1
    # bottom plate: its left edge runs down to the channel
    rect metal5 $bx0 [expr {$ys - 1.0}] [expr {$bx0 + 1.0}] $by0
    stub 3 $bnet [expr {$bx0 + 0.5}] [expr {$ys - 1.0}] m5
    # top plate: TopVia2 and a Metal7 strip down to the channel
    set cx [expr {max(($bx0 + $bx1) / 2.0, $bx0 + 3.0)}]
    set cy [expr {($by0 + $by1) / 2.0}]
    via via6 $cx $cy 1.9
    rect metal7 [expr {$cx - 1.5}] [expr {$ys - 1.0}] [expr {$cx + 1.5}] [expr {$cy + 1.5}]
    stub 3 $tnet $cx [expr {$ys - 1.0}] m7
    set x [expr {max($bx1, $cx + 1.5) + 3.0}]
}
# ota1's common-mode resistors, 400 um of rppd each (b = 9 in the schematic), as ten 40 um
# segments in one guard ring joined end to end by Metal2, both ends down to channel 3.
# They sit right of the PMOS row, so that their stubs never meet the row's own.
set x [expr {max($x, $xp) + 2.0}]
foreach {name a b} {xrcmp x1p cm1 xrcmm x1m cm1} {
    set inst [string range $name 1 end]
    box values $x $ys $x $ys
    magic::gencell sg13g2::rppd $inst w 0.5 l 40 nx 10 bar 0 viagl 100
    select cell $inst
    lassign [box values] bx0 by0 bx1 by1
    set yb [expr {$by0 + 1.21}]
    set yt [expr {$by1 - 1.21}]
    for {set i 0} {$i < 9} {incr i} {
        set x0 [expr {$bx0 + 1.27 + 0.98 * $i}]
        set yy [expr {$i % 2 ? $yb : $yt}]
        rect metal2 [expr {$x0 - 0.18}] [expr {$yy - 0.185}] [expr {$x0 + 1.16}] [expr {$yy + 0.185}]
    }
    stub 3 $a [expr {$bx0 + 1.27}] $yb
    stub 3 $b [expr {$bx0 + 1.27 + 0.98 * 9}] $yb
    stub 3 vss [expr {$bx0 + 0.46}] [expr {$by0 + 1.0}]
    set x [expr {$bx1 + 3.0}]
}


# ---------------------------------------------------------------- links
# a Metal4 column for each net that is in more than one channel
set lp 1.2              ;# link pitch: 0.3 um Metal4, 0.9 um apart
foreach c {0 1 2 3 4 5} { foreach n $chnets($c) { if {![string match vss.* $n]} { lappend seen($n) $c } } }
set links [order [lmap n [array names seen] {expr {[llength $seen($n)] > 1 ? $n : [continue]}}]]
set xlink [expr {max($xn, $xp, $x) + 2.0}]
proc link_x {net} { global links xlink lp; return [expr {$xlink + [lsearch -exact $links $net] * $lp}] }
set xarray [expr {$xlink + [llength $links] * $lp + 3.0}]

# ---------------------------------------------------------------- array
# Cs1 (4 units a side) and Ci1 (20 units a side) share one array of 12 columns and 4 rows of
# 250 fF units. Each column is two halves of two units; half (c, top) and half (11 - c, bottom)
# hold the same capacitor, so every capacitor's centroid is the array's centre (the Cs1/Ci1
# ratio sets the loop's first coefficient, 0.2, and Cs1 mismatch sets the gain error between
# the halves). Ci1 has its bottom plate, the larger parasitic, on the OTA output.
# Its channels sit at heights where the rows on the left have no track, so that a track of
# the array and a track of the rows never meet at the links.
set ah [expr {6 * $pitch + 2.0}]
proc free {y0 y1} {
    global chy
    foreach c {0 1 2 3} {
        set c0 [expr {$chy($c) - 0.5}]
        set c1 [expr {$chy($c) + [chan_height $c] + 0.5}]
        if {$y0 < $c1 && $y1 > $c0} { return 0 }
    }
    return 1
}
for {set y4 [chan_height 0]} {1} {set y4 [expr {$y4 + 0.5}]} {
    set y5 [expr {$y4 + [chan_height 4] + $ah}]
    if {[free $y4 [expr {$y4 + [chan_height 4]}]] && [free $y5 [expr {$y5 + [chan_height 5]}]]} break
}
set chy(4) $y4
set chy(5) $y5
set ay0 [expr {$y4 + [chan_height 4] + 1.0}]
set ax0 $xarray
for {set row 0} {$row < 6} {incr row} {
    for {set col 0} {$col < 14} {incr col} {
        set x [expr {$ax0 + $col * $pitch}]
        set y [expr {$ay0 + $row * $pitch}]
        set name u${row}_$col
        if {$row == 0 || $row == 5 || $col == 0 || $col == 13} {
            # dummy: a smaller MIM on the same plate, both plates tied by TopVia1
            box values [expr {$x + 2.0}] [expr {$y + 2.0}] [expr {$x + 2.0}] [expr {$y + 2.0}]
            magic::gencell sg13g2::cap_cmim $name w [expr {$unit - 4.0}] l [expr {$unit - 4.0}]
            rect metal5 $x $y [expr {$x + $plate}] [expr {$y + $plate}]
            via via5 [expr {$x + 0.9}] [expr {$y + 0.9}] 0.62
            rect metal6 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 4.6}] [expr {$y + 4.6}]
            continue
        }
        box values $x $y $x $y
        magic::gencell sg13g2::cap_cmim $name w $unit l $unit
        set c [expr {$col - 1}]
        set tophalf [expr {$row >= 3}]
        set g [lindex $pattern [expr {$tophalf ? $c : 11 - $c}]]
        set cx [expr {$x + $plate / 2.0}]
        set cy [expr {$y + $plate / 2.0}]
        # top plate: TopVia2 on the unit, a Metal7 strip along the column to the edge channel
        via via6 $cx $cy 1.9
        # bottom plate: a Metal5 tab to a strip in the gap left of the column
        rect metal5 [expr {$x - 0.7}] [expr {$cy - 0.5}] $x [expr {$cy + 0.5}]
        set sx [expr {$x - 1.2}]
        if {$tophalf} {
            set ye [expr {$ay0 + 6 * $pitch + 1.0}]
            rect metal7 [expr {$cx - 1.5}] [expr {$cy - 1.5}] [expr {$cx + 1.5}] $ye
            rect metal5 [expr {$sx - 0.5}] [expr {$cy - 0.5}] [expr {$sx + 0.5}] $ye
            if {$row == 4} {
                stub 5 $top_net($g) $cx $ye m7
                stub 5 $bot_net($g) $sx $ye m5
            }
        } else {
            set ye [expr {$ay0 - 1.0}]
            rect metal7 [expr {$cx - 1.5}] $ye [expr {$cx + 1.5}] [expr {$cy + 1.5}]
            rect metal5 [expr {$sx - 0.5}] $ye [expr {$sx + 0.5}] [expr {$cy + 0.5}]
            if {$row == 1} {
                stub 4 $top_net($g) $cx $ye m7
                stub 4 $bot_net($g) $sx $ye m5
            }
        }
    }
}

# ---------------------------------------------------------------- tracks, stubs and links
foreach c {0 1 2 3 4 5} {
    foreach n $chnets($c) { set xmin($c,$n) 1e9; set xmax($c,$n) -1e9 }
    foreach s $stubs($c) {
        lassign $s n x y layer
        set ty [track_y $c $n]
        switch $layer {
            m2 { rect metal2 [expr {$x - 0.1}] [expr {min($y, $ty)}] [expr {$x + 0.1}] [expr {max($y, $ty)}]
                 via via2 $x $ty 0.3 }
            m5 { rect metal5 [expr {$x - 0.5}] [expr {min($y, $ty) - 0.3}] [expr {$x + 0.5}] [expr {max($y, $ty) + 0.3}]
                 stack m5 $x $ty }
            m7 { rect metal7 [expr {$x - 1.5}] [expr {min($y, $ty) - 1.0}] [expr {$x + 1.5}] [expr {max($y, $ty) + 1.0}]
                 stack m7 $x $ty }
        }
        if {$x < $xmin($c,$n)} { set xmin($c,$n) $x }
        if {$x > $xmax($c,$n)} { set xmax($c,$n) $x }
    }
    # the channel's extent, for vss and its shields
    set cx0 [tcl::mathfunc::min {*}[lmap s $stubs($c) {lindex $s 1}]]
    set cx1 [tcl::mathfunc::max {*}[lmap s $stubs($c) {lindex $s 1}]]
    foreach n $chnets($c) {
        set ty [track_y $c $n]
        set base [lindex [split $n .] 0]
        if {$base eq "vss"} {
            set xmin($c,$n) [expr {min($xmin($c,$n), $cx0)}]
            set xmax($c,$n) [expr {max($xmax($c,$n), $cx1)}]
        }
        set x0 $xmin($c,$n)
        set x1 [expr {max($xmax($c,$n), $x0 + 1.0)}]
        if {[lsearch -exact $links $base] >= 0} {
            set lx [link_x $base]
            via via3 $lx $ty 0.3
            if {$lx > $x1} { set x1 $lx }
            if {$lx < $x0} { set x0 $lx }
        }
        rect metal3 [expr {$x0 - 0.15}] [expr {$ty - 0.15}] [expr {$x1 + 0.15}] [expr {$ty + 0.15}]
    }
}
foreach n $links {
    set ys [lmap c $seen($n) {track_y $c $n}]
    foreach c {0 1 2 3 4 5} {
        foreach m $chnets($c) { if {[string match $n.* $m]} { lappend ys [track_y $c $m] } }
    }
    set x [link_x $n]
    rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# ---------------------------------------------------------------- ports
set ports {inp inn v1p v1n v2p v2n topp topn vcm vcmi vrefp vrefn vbp cal calb rst rstb
    ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb vdd vss}
set i 0
foreach n $ports {
    incr i
    set c [lindex $seen($n) 0]
    set ty [track_y $c $n]
    set x $xmin($c,$n)
    box values [r2 [expr {$x - 0.15}]] [r2 [expr {$ty - 0.15}]] [r2 [expr {$x + 0.15}]] [r2 [expr {$ty + 0.15}]]
    label $n c metal3
    port make $i
}

select top cell
gds write sumtrim_int1.gds

# Magic writes rppd without its EXTBlock (111/0), the tip and halo implant block that marks the
# resistor; add it as the kit's Magic rules define it: the resistor's body and heads grown by
# 0.18 um, merged across gaps under 0.31 um.
exec $::env(PYTHON_EXE) - << {
import klayout.db as db
ly = db.Layout()
ly.read("sumtrim_int1.gds")
top = ly.top_cell()
poly = db.Region(top.begin_shapes_rec(ly.layer(5, 0)))
res = db.Region(top.begin_shapes_rec(ly.layer(128, 0)))
block = (poly.interacting(res) + res).sized(180).merged()
top.shapes(ly.layer(111, 0)).insert(block.sized(155).sized(-155))  # merged across gaps under 0.31 um (EXTB.b)
ly.write("sumtrim_int1.gds")
}
quit -noprompt
