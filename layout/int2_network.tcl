# magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/int2_network.tcl,
# from the project root, writes build/int2_network.gds

set parts int2_network_parts
cellname create $parts
source layout/draw.tcl

set gap 1.5

# the first integrator lies to the left: V1 comes in and the resonator's
# charge leaves on that edge, and ota2 takes the summing nodes on the right

# switch rows: nmos below with its gates up, pmos above it turned upside
# down, so that the gates of both face one channel and every phase runs
# beside its complement. Source and drain tracks lie outside the rows, the
# driven nets near them and the summing-side nets beyond a vss track; the
# first summing nodes come last, where no trunk and no clock reaches.
set yb1 20.0
set ytop2 [expr {$yb1 + 15.9}]
set driven {OUTP gap V1P sap dap VREFP VREFN dan san V1N gan OUTN}
set quiet {VSS SUMN sbp dbp gbp gbn dbn sbn SUMP VCM}
below n $yb1 [concat VSS $driven]
below nq [expr {$yb1 - 0.7 * ([llength $driven] + 1)}] [concat $quiet SUM1P SUM1N]
above g [expr {$yb1 + 3.1}] {P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB}
above p [expr {$ytop2 + 1.8}] [concat VDD $driven]
above pq [expr {$ytop2 + 1.8 + 0.7 * ([llength $driven] + 1)}] $quiet

# the same device as mos, turned upside down: its source and drain stripes
# end at ytop and leave upwards, its gate strap lies below
proc mosdown {name kind w l nf x ytop} {
    global dev parts
    newcell $name
    set defaults [sg13g2::sg13_hv_${kind}mos_defaults]
    set params [list w $w l $l nf $nf guard 0 topc 1 botc 0 conn_gates 1 viagate 0 doports 0]
    sg13g2::sg13_hv_${kind}mos_draw [dict merge $defaults $params]
    load $parts
    box 0 0 0 0
    getcell dev_$name v child 0 0 parent [snap $x]um [snap [expr {$ytop - $w / 2.0 - 0.065}]]um
    # sd drops from yb + 0.1, which lies just inside the top of the stripes
    set dev($name) [dict create x $x yb [expr {$ytop - 0.2}] w $w l $l nf $nf pitch [expr {$l + 0.38}] \
        gate [expr {$ytop - $w - 0.19}]]
}

# its gate leaves downwards, so the metal2 over the via is closed above it
proc gatedown {name key} {
    global dev
    gate $name $key
    set y [dict get $dev($name) gate]
    m2 [dict get $dev($name) x] $y [expr {$y + 0.15}]
}

# one column a switch, nmos width then pmos width, 0 for an nmos alone.
# The resonator's switches sit at the left end next to cg, the summing-node
# switches at the right end. xg4 is an nmos alone at the shortest length.
set switches {
    xg2p gbp VCM P1E P1EB 1 2     xg4p gbp SUM1P P2E P2EB 0.3 0
    xg4n SUM1N gbn P2E P2EB 0.3 0   xg2n VCM gbn P1E P1EB 1 2
    xg1p OUTP gap P1 P1B 1 2      xg3 gap gan P2 P2B 1 2       xg1n gan OUTN P1 P1B 1 2
    xs2p sbp VCM P1E P1EB 2 4     xs1p V1P sap P1 P1B 2 4      xs3 sap san P2 P2B 2 4
    xs1n san V1N P1 P1B 2 4       xs2n VCM sbn P1E P1EB 2 4
    xr1p VCM dap P1 P1B 2 4       xr1n dan VCM P1 P1B 2 4
    xd1p dap VREFP DP DPB 2 4     xd2p dap VREFN DN DNB 2 4
    xd1n dan VREFN DP DPB 2 4     xd2n dan VREFP DN DNB 2 4
    xr2p VCM dbp P1E P1EB 2 4     xr2n dbn VCM P1E P1EB 2 4
    xs4p sbp SUMN P2E P2EB 2 4    xd4p dbp SUMN P2E P2EB 2 4
    xd4n dbn SUMP P2E P2EB 2 4    xs4n sbn SUMP P2E P2EB 2 4
}

# left spine: pin nets, then the array's driven plates, vss and its
# summing-side plates; cg and its trunks between the spine and the rows
set pins {V1P V1N VREFP VREFN VCM}
set spine {sap OUTP dap dan OUTN san VSS sbp dbp dbn sbn}
set xspine {}
set xs 5.0
foreach net $spine {
    if {$net in {VSS sbp}} { set xs [expr {$xs + 2.5}] }
    lappend xspine $xs
    set xs [expr {$xs + 1.5}]
}
set cw 2.65
set ycap [expr {$yb1 + 7.0}]
set xcgp [expr {$xs + 5.5}]
set xcgn [expr {$xcgp + 6.0}]
set x0 [expr {$xcgn + 7.0}]

set x $x0
set taps {}
foreach {name a b en enb wn wp} $switches {
    lappend taps [expr {$x - $gap / 2.0}]
    set ln [expr {$wp == 0 ? 0.45 : 0.6}]
    set span [width $ln 1]
    set xc [expr {$x + $span / 2.0}]
    set qa [expr {$a in $quiet || $a in {SUM1P SUM1N} ? "nq" : "n"}]
    set qb [expr {$b in $quiet || $b in {SUM1P SUM1N} ? "nq" : "n"}]
    mos ${name}_n n $wn $ln 1 $xc $yb1
    src ${name}_n $qa.$a;  drn ${name}_n $qb.$b;  gate ${name}_n g.$en
    if {$wn < 0.5} {
        # the stripes of a 0.3 um device are under metal1's least area
        foreach k {0 1} {
            set xk [stripe ${name}_n $k]
            rect m1 [expr {$xk - 0.15}] [expr {$yb1 - 0.3}] [expr {$xk + 0.15}] [expr {$yb1 + 0.2}]
        }
    }
    if {$wp > 0} {
        mosdown ${name}_p p $wp 0.5 1 $xc $ytop2
        src ${name}_p [string map {n p} $qa].$a;  drn ${name}_p [string map {n p} $qb].$b
        gatedown ${name}_p g.$enb
    }
    set x [expr {$x + $span + $gap}]
}
set end [expr {$x - $gap}]
lappend taps [expr {$end + $gap / 2.0}]

ptie [expr {$x0 - 1.0}] [expr {$end + 1.0}] [expr {$yb1 - 1.0}]
ntie [expr {$x0 - 1.0}] [expr {$end + 1.0}] [expr {$ytop2 + 1.0}]
foreach xt $taps {
    tap $xt [expr {$yb1 - 1.0}] n.VSS
    cut via1 $xt [expr {$ytop2 + 1.0}]
    drop $xt [expr {$ytop2 + 0.85}] p.VDD
}
rect nwell [expr {$x0 - 2.0}] [expr {$ytop2 - 5.2}] [expr {$end + 2.0}] [expr {$ytop2 + 2.0}]

# cg of both sides beside the rows, each plate on a trunk that joins the
# tracks of both rows, top plates outward
foreach {name xc side top bottom} [list xcgp $xcgp -1 gap gbp xcgn $xcgn 1 gan gbn] {
    newcell $name
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cw l $cw doports 0]]
    place $name $xc $ycap
    load $parts
    lassign [plate $xc $side] xv yv
    trunk $xv [list n.$top p.$top] $yv
    lassign [bottom $xc] xv yv
    trunk $xv [list nq.$bottom pq.$bottom] $yv
}

# capacitor array: 4, 3 and 10 units of cs2, cd2 and ci2 on each side in 5
# rows of 7 in a ring of dummies. Every side's units mirror the other's
# about the middle column, where the units alternate. The middle unit is a
# dummy, and rows 1 to 5 are evenly spaced, so the pattern alone sets the
# centroids.
set unit 9.95
set plate [expr {$unit / 2.0 + 0.6}]
set pitch [expr {2.0 * $plate + 2.0}]
set pattern {
    {cd2n ci2p ci2n cs2n ci2p ci2n cd2p}
    {cs2n ci2p ci2n cs2p ci2p ci2n cs2p}
    {ci2p ci2n cd2p dummy cd2n ci2p ci2n}
    {cs2p ci2p ci2n cs2p ci2p ci2n cs2n}
    {ci2n cd2p ci2n cs2n ci2p cd2n ci2p}
}
set plates {cs2p {sap sbp} cs2n {san sbn} cd2p {dap dbp} cd2n {dan dbn}
    ci2p {OUTP SUMN} ci2n {OUTN SUMP} dummy {VSS VSS}}
set rows [llength $pattern]
set cols [llength [lindex $pattern 0]]
set xa0 [expr {[lindex $xspine end] + 2.5 + $plate}]

newcell unit
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $unit l $unit doports 0]]

proc colx {i} { global xa0 pitch; return [expr {$xa0 + $i * $pitch}] }
proc cap {r c} { global pattern; return [lindex $pattern [expr {$r - 1}] [expr {$c - 1}]] }

# nets on the driven (top) and summing-side (bottom) plates of a row, in
# the mirrored order of the channel tracks. Vss tracks part the outputs
# and the summing nodes from each other, and the sampling plates from the
# other driven plates. Rows 1 and 5 hold cs2 of one side only, and there
# san beside dan or OUTN took 6 fF more than sap, which the floating
# sampling plates turned into 0.5% between the two sides of b2 or a2.
proc rownets {r side} {
    global plates cols
    set order [expr {$side ? {sap VSS dap OUTP VSS OUTN dan VSS san} : {sbp SUMN dbp VSS dbn SUMP sbn}}]
    set found {VSS}
    for {set c 1} {$c <= $cols} {incr c} {
        set cap [cap $r $c]
        if {$cap ne "dummy"} { lappend found [lindex [dict get $plates $cap] [expr {$side ? 0 : 1}]] }
    }
    set nets {}
    foreach net $order { if {$net in $found} { lappend nets $net } }
    return $nets
}
proc hasdummy {r} { global pattern; return [expr {"dummy" in [lindex $pattern [expr {$r - 1}]]}] }

# channel k lies between rows k and k+1: top-plate tracks of row k+1 near
# it, bottom-plate tracks of row k near that, and a vss shield between
# them. The inner channels have one height, the outer ones what they need;
# a dummy's plates go to the vss tracks above and below it.
set tp 0.7
set inner 0
for {set r 1} {$r < $rows} {incr r} {
    set need [expr {([llength [rownets [expr {$r + 1}] 1]] - 1) * $tp + [llength [rownets $r 0]] + 11.0}]
    set inner [expr {max($inner, $need)}]
}
set first [expr {([llength [rownets 1 1]] - 1) * $tp + 5.5}]
set last [expr {[llength [rownets $rows 0]] + 3.0 + ([hasdummy $rows] ? 2.0 : 0.0)}]
set ptop [lindex [dict get $tracks pq.[lindex $quiet end]] 0]
set rowy [list [expr {$ptop + 2.0 + $plate}]]
lappend rowy [expr {[lindex $rowy end] + 2.0 * $plate + $first}]
for {set r 1} {$r < $rows} {incr r} { lappend rowy [expr {[lindex $rowy end] + 2.0 * $plate + $inner}] }
lappend rowy [expr {[lindex $rowy end] + 2.0 * $plate + $last}]

for {set k 0} {$k <= $rows} {incr k} {
    set yhi [expr {[lindex $rowy [expr {$k + 1}]] - $plate}]
    set ylo [expr {[lindex $rowy $k] + $plate}]
    set y [expr {$yhi - 4.0}]
    if {$k < $rows} {
        set i 0
        foreach net [rownets [expr {$k + 1}] 1] {
            if {$net eq "VSS"} { track c${k}t[incr i].VSS $y } else { track c${k}t.$net $y }
            set y [expr {$y - $tp}]
        }
        set y [expr {$y + $tp - 1.0}]
    }
    if {$k > 0 && $k < $rows} {
        track c$k.VSS [expr {$y - 2.5}]
        set y [expr {$y - 5.0}]
    }
    if {$k == $rows} {
        set y [expr {$ylo + 1.5 + [llength [rownets $k 0]]}]
        if {[hasdummy $k]} { track c$k.VSS [expr {$y + 2.0}] }
    }
    if {$k > 0} {
        foreach net [rownets $k 0] {
            track [expr {$net eq "VSS" ? "c${k}b" : "c$k"}].$net $y
            set y [expr {$y - 1.0}]
        }
    }
}

# centroid of every capacitor, which must be one point for all six
set sums {}
for {set r 1} {$r <= $rows} {incr r} {
    for {set c 1} {$c <= $cols} {incr c} {
        set cap [cap $r $c]
        if {$cap ne "dummy"} { dict lappend sums $cap [list [colx $c] [lindex $rowy $r]] }
    }
}
same_centroid "int2_network: cs2, cd2 and ci2 units" $sums units

proc riser {x yfrom key} {
    set y [reach $key $x]
    rect m4 [expr {$x - 0.15}] [expr {min($y, $yfrom) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yfrom) + 0.15}]
    cut via3 $x $y
}

for {set r 0} {$r <= $rows + 1} {incr r} {
    for {set c 0} {$c <= $cols + 1} {incr c} {
        set xc [colx $c]
        set yc [lindex $rowy $r]
        place unit $xc $yc
        load $parts
        if {$r == 0 || $r > $rows || $c == 0 || $c > $cols} { continue }
        lassign [dict get $plates [cap $r $c]] top bottom

        # top plate down into channel r-1
        set xt [expr {$xc + 2.5}]
        set yedge [expr {$yc - $plate}]
        rect m6 [expr {$xt - 1.0}] [expr {$yedge - 2.8}] [expr {$xt + 1.0}] [expr {$yc - 3.0}]
        rect via5 [expr {$xt - 0.32}] [expr {$yedge - 2.12}] [expr {$xt + 0.32}] [expr {$yedge - 1.48}]
        rect m5 [expr {$xt - 0.4}] [expr {$yedge - 3.4}] [expr {$xt + 0.4}] [expr {$yedge - 1.4}]
        cut via4 $xt [expr {$yedge - 3.0}]
        set key c[expr {$r - 1}]t.$top
        if {$top eq "VSS"} { set key c[expr {$r - 1}]t2.VSS }
        riser $xt [expr {$yedge - 3.0}] $key

        # bottom plate up into channel r
        set xb [expr {$xc - 2.5}]
        set yedge [expr {$yc + $plate}]
        rect m5 [expr {$xb - 0.5}] [expr {$yedge - 0.5}] [expr {$xb + 0.5}] [expr {$yedge + 1.6}]
        cut via4 $xb [expr {$yedge + 1.2}]
        riser $xb [expr {$yedge + 1.2}] c$r.$bottom
    }
}

# dummies of the ring: plates joined around it on metal5 and topmetal1
proc bridge {x1 y1 x2 y2} {
    rect m5 [expr {$x1 - 2.0}] [expr {$y1 - 2.0}] [expr {$x2 + 2.0}] [expr {$y2 + 2.0}]
    rect m6 [expr {$x1 - 2.0}] [expr {$y1 - 2.0}] [expr {$x2 + 2.0}] [expr {$y2 + 2.0}]
}
set top [expr {$rows + 1}]
set right [expr {$cols + 1}]
for {set c 0} {$c < $right} {incr c} {
    bridge [colx $c] [lindex $rowy 0] [colx [expr {$c + 1}]] [lindex $rowy 0]
    bridge [colx $c] [lindex $rowy $top] [colx [expr {$c + 1}]] [lindex $rowy $top]
}
for {set r 0} {$r < $top} {incr r} {
    bridge [colx 0] [lindex $rowy $r] [colx 0] [lindex $rowy [expr {$r + 1}]]
    bridge [colx $right] [lindex $rowy $r] [colx $right] [lindex $rowy [expr {$r + 1}]]
}

proc keys {net} {
    global tracks
    set found {}
    foreach key [dict keys $tracks] {
        if {[lindex [split $key .] 1] eq $net} { lappend found $key }
    }
    return $found
}

set xs 1.0
foreach net $pins {
    trunk $xs [keys $net]
    set xs [expr {$xs + 0.7}]
}
foreach net $spine xs $xspine {
    if {$net eq "VSS"} {
        # ring tied at the bottom left corner, topmetal1 to metal5 3 um
        # clear of the mim
        set yd [lindex $rowy 0]
        set xv [expr {[colx 0] - $unit / 2.0 - 3.0}]
        rect m5 [expr {$xs - 0.4}] [expr {$yd - 1.0}] [expr {[colx 0] - 4.0}] [expr {$yd + 1.0}]
        rect m6 [expr {$xv - 1.0}] [expr {$yd - 1.0}] [expr {[colx 0] - 4.0}] [expr {$yd + 1.0}]
        rect via5 [expr {$xv - 0.32}] [expr {$yd - 0.32}] [expr {$xv + 0.32}] [expr {$yd + 0.32}]
        cut via4 $xs $yd
        trunk $xs [keys $net] $yd
    } else {
        trunk $xs [keys $net]
    }
}

# the first summing nodes leave on the left edge
reach nq.SUM1P 1.0
reach nq.SUM1N 1.0

# right spine: the summing nodes past the end of every clock track, with
# a vss trunk on the shields between them
set xs [expr {[colx $right] + $plate + 2.0}]
trunk $xs [keys SUMN]
set shields {}
for {set k 1} {$k < $rows} {incr k} { lappend shields c$k.VSS }
trunk [expr {$xs + 1.5}] $shields
trunk [expr {$xs + 3.0}] [keys SUMP]

# the vss tracks run over the whole array; those between driven and
# summing-side plates are 3 um wide there, each reached from its trunk so
# that it is tied
for {set k 0} {$k <= $rows} {incr k} {
    foreach key [list c${k}t1.VSS c${k}t2.VSS c${k}t3.VSS c${k}b.VSS] {
        if {[dict exists $tracks $key]} { reach $key [expr {[colx $right] + $plate}] }
    }
}
for {set k 1} {$k < $rows} {incr k} { reach c$k.VSS [expr {[colx 0] - $plate}] }
paint_tracks
for {set k 1} {$k < $rows} {incr k} {
    set y [lindex [dict get $tracks c$k.VSS] 0]
    rect m3 [expr {[colx 0] - $plate}] [expr {$y - 1.5}] [expr {[colx $right] + $plate}] [expr {$y + 1.5}]
}

label_tracks {VDD VSS V1P V1N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB
    OUTP OUTN SUMP SUMN SUM1P SUM1N}

write_block int2_network
