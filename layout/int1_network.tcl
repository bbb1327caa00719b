# magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/int1_network.tcl,
# from the project root, writes build/int1_network.gds

set parts int1_network_parts
cellname create $parts
source layout/draw.tcl

set x0 20.0
set gap 1.5

# switch rows and their channels
set yb1 18.0
set yb2 47.5
# the driven plates and the summing-side plates are kept at the two ends
# of every channel, the summing side away from the clock tracks. ota1's
# inputs must never run beside the integrator outputs: 9 fF from OUTP to
# OTAINN, a path that the chopper does not reverse, gave 1 mV of chopped
# offset.
set sdnets {sap dap dan san VINP VINN OUTP OUTN OTAOUTP OTAOUTN VREFP OTAINP SUMP SUMN OTAINN VREFN VCM sbp dbp dbn sbn}
below n $yb1 [concat VSS $sdnets]
above ng [expr {$yb1 + 5.1}] {P1 P1E P2 P2E DP DN CHS CHX CHSO CHXO}
below p $yb2 [concat VDD [lreverse $sdnets]]
above pg [expr {$yb2 + 9.1}] {P1B P1EB P2B P2EB DPB DNB CHSB CHXB CHSOB CHXOB}

# one column for each switch, nmos below pmos, 4 um nmos and 8 um pmos
# fingers; the summing-node switches and the chopper at the right end,
# next to ci1. The switches on the summing nodes and ota1's inputs are
# nmos alone at the shortest length (their charge outside the chopper
# grows with width times overdrive), the others 0.6 um nmos with 0.5 um
# pmos.
set nmos_only {xs4p xd4p xd4n xs4n xchin_sp xchin_sn xchin_xp xchin_xn}
set switches {
    xs2p sbp VCM P1E P1EB 1   xs1p VINP sap P1 P1B 2   xs3 sap san P2 P2B 4
    xs1n VINN san P1 P1B 2    xs2n VCM sbn P1E P1EB 1
    xr1p VCM dap P1 P1B 1     xr1n dan VCM P1 P1B 1
    xd1p dap VREFP DP DPB 4   xd2p dap VREFN DN DNB 4
    xd1n dan VREFN DP DPB 4   xd2n dan VREFP DN DNB 4
    xr2p VCM dbp P1E P1EB 1   xr2n dbn VCM P1E P1EB 1
    xs4p sbp SUMN P2E P2EB 2  xd4p dbp SUMN P2E P2EB 2
    xd4n dbn SUMP P2E P2EB 2  xs4n sbn SUMP P2E P2EB 2
    xchin_sp SUMP OTAINP CHS CHSB 3  xchin_sn SUMN OTAINN CHS CHSB 3
    xchin_xp SUMP OTAINN CHX CHXB 3  xchin_xn SUMN OTAINP CHX CHXB 3
    xchout_sp OTAOUTP OUTP CHSO CHSOB 6  xchout_sn OTAOUTN OUTN CHSO CHSOB 6
    xchout_xp OTAOUTP OUTN CHXO CHXOB 6  xchout_xn OTAOUTN OUTP CHXO CHXOB 6
}
set x $x0
set taps {}
foreach {name a b en enb nf} $switches {
    lappend taps [expr {$x - $gap / 2.0}]
    set ln [expr {$name in $nmos_only ? 0.45 : 0.6}]
    set span [width $ln $nf]
    set xc [expr {$x + $span / 2.0}]
    mos ${name}_n n 4 $ln $nf $xc $yb1
    src ${name}_n n.$a;  drn ${name}_n n.$b;  gate ${name}_n ng.$en
    if {$name ni $nmos_only} {
        mos ${name}_p p 8 0.5 $nf $xc $yb2
        src ${name}_p p.$a;  drn ${name}_p p.$b;  gate ${name}_p pg.$enb
    }
    set x [expr {$x + $span + $gap}]
}
set end [expr {$x - $gap}]
lappend taps [expr {$end + $gap / 2.0}]

ptie [expr {$x0 - 1.0}] [expr {$end + 1.0}] [expr {$yb1 - 1.0}]
ntie [expr {$x0 - 1.0}] [expr {$end + 1.0}] [expr {$yb2 - 1.0}]
foreach xt $taps {
    tap $xt [expr {$yb1 - 1.0}] n.VSS
    tap $xt [expr {$yb2 - 1.0}] p.VDD
}
rect nwell [expr {$x0 - 2.0}] [expr {$yb2 - 2.0}] [expr {$end + 2.0}] [expr {$yb2 + 9.0}]

# capacitor array: 4 x 4 units of cs1 and cd1 of both sides in a ring of
# dummies. Rows 1 to 4 are evenly spaced, so the pattern alone sets the
# centroids.
set unit 18.2
set plate [expr {$unit / 2.0 + 0.6}]
set pitch [expr {2.0 * $plate + 2.0}]
set xa0 34.0
set rowy {75.0}
foreach space {8.0 18.0 18.0 18.0 6.5} {
    lappend rowy [expr {[lindex $rowy end] + 2.0 * $plate + $space}]
}
set pattern {
    {cs1p cd1n cd1p cs1n}
    {cd1p cs1n cs1p cd1n}
    {cd1n cs1p cs1n cd1p}
    {cs1n cd1p cd1n cs1p}
}
set plates {cs1p {sap sbp} cs1n {san sbn} cd1p {dap dbp} cd1n {dan dbn}}

newcell unit
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $unit l $unit doports 0]]

proc colx {i} { global xa0 pitch; return [expr {$xa0 + $i * $pitch}] }

# centroid of every capacitor, which must be one point for all four
set sums {}
for {set r 1} {$r <= 4} {incr r} {
    for {set c 1} {$c <= 4} {incr c} {
        set cap [lindex $pattern [expr {$r - 1}] [expr {$c - 1}]]
        dict lappend sums $cap [list [colx $c] [lindex $rowy $r]]
    }
}
same_centroid "int1_network: cs1 and cd1 units" $sums units

# channel k lies between rows k and k+1: top-plate tracks of row k+1 near
# it, bottom-plate tracks of row k near that, and a vss track between them
set topnets {sap dap dan san}
set botnets {sbp dbp dbn sbn}
for {set k 0} {$k < 5} {incr k} {
    set yhi [expr {[lindex $rowy [expr {$k + 1}]] - $plate}]
    set ylo [expr {[lindex $rowy $k] + $plate}]
    set y [expr {$yhi - 4.0}]
    if {$k < 4} {
        foreach net $topnets { track c$k.$net $y; set y [expr {$y - 1.0}] }
    }
    if {$k > 0 && $k < 4} {
        track c$k.VSS [expr {$y - 2.5}]
        set y [expr {$y - 5.0}]
    }
    if {$k > 0} {
        if {$k == 4} { set y [expr {$ylo + 5.0}] }
        foreach net $botnets { track c$k.$net $y; set y [expr {$y - 1.0}] }
    }
}

proc riser {x yfrom key} {
    set y [reach $key $x]
    rect m4 [expr {$x - 0.15}] [expr {min($y, $yfrom) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yfrom) + 0.15}]
    cut via3 $x $y
}

for {set r 0} {$r <= 5} {incr r} {
    for {set c 0} {$c <= 5} {incr c} {
        set xc [colx $c]
        set yc [lindex $rowy $r]
        place unit $xc $yc
        load $parts
        if {$r == 0 || $r == 5 || $c == 0 || $c == 5} { continue }
        lassign [dict get $plates [lindex $pattern [expr {$r - 1}] [expr {$c - 1}]]] top bottom

        # top plate down into channel r-1
        set xt [expr {$xc + 5.0}]
        set yedge [expr {$yc - $plate}]
        rect m6 [expr {$xt - 1.0}] [expr {$yedge - 2.8}] [expr {$xt + 1.0}] [expr {$yc - 8.0}]
        rect via5 [expr {$xt - 0.32}] [expr {$yedge - 2.12}] [expr {$xt + 0.32}] [expr {$yedge - 1.48}]
        rect m5 [expr {$xt - 0.4}] [expr {$yedge - 3.4}] [expr {$xt + 0.4}] [expr {$yedge - 1.4}]
        cut via4 $xt [expr {$yedge - 3.0}]
        riser $xt [expr {$yedge - 3.0}] c[expr {$r - 1}].$top

        # bottom plate up into channel r
        set xb [expr {$xc - 5.0}]
        set yedge [expr {$yc + $plate}]
        rect m5 [expr {$xb - 0.5}] [expr {$yedge - 0.5}] [expr {$xb + 0.5}] [expr {$yedge + 1.6}]
        cut via4 $xb [expr {$yedge + 1.2}]
        riser $xb [expr {$yedge + 1.2}] c$r.$bottom
    }
}

# dummies: plates joined around the ring on metal5 and topmetal1
proc bridge {x1 y1 x2 y2} {
    rect m5 [expr {$x1 - 2.0}] [expr {$y1 - 2.0}] [expr {$x2 + 2.0}] [expr {$y2 + 2.0}]
    rect m6 [expr {$x1 - 2.0}] [expr {$y1 - 2.0}] [expr {$x2 + 2.0}] [expr {$y2 + 2.0}]
}
for {set c 0} {$c < 5} {incr c} {
    bridge [colx $c] [lindex $rowy 0] [colx [expr {$c + 1}]] [lindex $rowy 0]
    bridge [colx $c] [lindex $rowy 5] [colx [expr {$c + 1}]] [lindex $rowy 5]
}
for {set r 0} {$r < 5} {incr r} {
    bridge [colx 0] [lindex $rowy $r] [colx 0] [lindex $rowy [expr {$r + 1}]]
    bridge [colx 5] [lindex $rowy $r] [colx 5] [lindex $rowy [expr {$r + 1}]]
}

# left spine: inputs and references, then the array nets with a vss trunk
# between the driven plates and the summing-side plates
set xs 1.0
foreach net {VINP VINN VREFP VREFN VCM} {
    trunk $xs [list n.$net p.$net]
    set xs [expr {$xs + 0.7}]
}
set xs 5.0
foreach net {sap dap dan san VSS sbp dbp dbn sbn} {
    if {$net in {VSS sbp}} { set xs [expr {$xs + 2.5}] }
    set keys {}
    foreach key [dict keys $tracks] {
        if {[lindex [split $key .] 1] eq $net} { lappend keys $key }
    }
    if {$net eq "VSS"} {
        # dummy ring tied at the bottom left corner, topmetal1 to metal5
        # 3 um clear of the mim
        set yd [lindex $rowy 0]
        set xv [expr {[colx 0] - $unit / 2.0 - 3.0}]
        rect m5 [expr {$xs - 0.4}] [expr {$yd - 1.0}] [expr {[colx 0] - 8.0}] [expr {$yd + 1.0}]
        rect m6 [expr {$xv - 1.0}] [expr {$yd - 1.0}] [expr {[colx 0] - 8.0}] [expr {$yd + 1.0}]
        rect via5 [expr {$xv - 0.32}] [expr {$yd - 0.32}] [expr {$xv + 0.32}] [expr {$yd + 0.32}]
        cut via4 $xs $yd
        trunk $xs $keys $yd
    } else {
        trunk $xs $keys
    }
    set xs [expr {$xs + 1.5}]
}

# integrating capacitors right of the array, past a spine of the nets that
# reach ota1 and the summing nodes
set ci 59.95
set ciplate [expr {$ci / 2.0 + 0.6}]
set xspine [expr {[colx 5] + $plate + 2.0}]
set spine {OTAOUTP OTAINP SUMP SUMN OTAINN OTAOUTN OUTP OUTN}
set xci [expr {$xspine + 1.5 * ([llength $spine] - 1) + 2.0 + $ciplate}]
set yci1n [expr {[lindex $rowy 0] - $plate + $ciplate}]
set yci1p [expr {$yci1n + 2.0 * $ciplate + 3.0}]
newcell ci1
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $ci l $ci doports 0]]
place ci1 $xci $yci1n
place ci1 $xci $yci1p
load $parts

set tabs {}
foreach {yc top bottom} [list $yci1p OUTP SUMN $yci1n OUTN SUMP] {
    set xtop [expr {$xspine + 1.5 * [lsearch $spine $top]}]
    set xbottom [expr {$xspine + 1.5 * [lsearch $spine $bottom]}]
    set yt [expr {$yc + 15.0}]
    rect m6 [expr {$xtop - 1.0}] [expr {$yt - 1.0}] [expr {$xci - $ci / 2.0 + 2.0}] [expr {$yt + 1.0}]
    rect via5 [expr {$xtop - 0.32}] [expr {$yt - 0.32}] [expr {$xtop + 0.32}] [expr {$yt + 0.32}]
    rect m5 [expr {$xtop - 0.4}] [expr {$yt - 1.6}] [expr {$xtop + 0.4}] [expr {$yt + 0.4}]
    cut via4 $xtop [expr {$yt - 1.2}]
    dict set tabs $top [expr {$yt - 1.2}]
    set yb [expr {$yc - 15.0}]
    rect m5 [expr {$xbottom - 0.4}] [expr {$yb - 1.0}] [expr {$xci - $ciplate + 1.0}] [expr {$yb + 1.0}]
    cut via4 $xbottom $yb
    dict set tabs $bottom $yb
}
# the summing nodes and ota1's inputs reach no pmos: the summing nodes'
# trunks join the nmos row's track to ci1 alone, and ota1's inputs need no
# trunk
set xs $xspine
foreach net $spine {
    if {[dict exists $tabs $net]} {
        set keys [expr {$net in {SUMP SUMN} ? [list n.$net] : [list n.$net p.$net]}]
        trunk $xs $keys [dict get $tabs $net]
    } elseif {$net ni {OTAINP OTAINN}} {
        trunk $xs [list n.$net p.$net]
    }
    set xs [expr {$xs + 1.5}]
}

# tracks, then a label on every net at its left end
paint_tracks

# the vss tracks between driven and summing-side plates are widened to
# 3 um over the whole array. As plain tracks they let 2.7 fF through from
# san to sbp, 0.13 % of cs1p.
for {set k 1} {$k < 4} {incr k} {
    set y [lindex [dict get $tracks c$k.VSS] 0]
    rect m3 [expr {[colx 0] - $plate}] [expr {$y - 1.5}] [expr {[colx 5] + $plate}] [expr {$y + 1.5}]
}

label_tracks {VDD VSS VINP VINN VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B P2E DP DPB DN DNB
    CHS CHX CHSO CHSOB CHXO CHXOB OTAINP OTAINN OTAOUTP OTAOUTN OUTP OUTN SUMP SUMN}

write_block int1_network
