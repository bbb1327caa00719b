# magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/clock_gen.tcl, from
# the project root, writes build/clock_gen.gds

set parts clock_gen_parts
cellname create $parts
source layout/draw.tcl

set gap 1.0
set left 4.0

# sizes and nets of every transistor, as in the schematic
set deck [open circuits/clock_gen.spice]
foreach line [split [read $deck] \n] {
    if {[regexp {^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_([np])mos\s+w=([0-9.]+)u\s+l=([0-9.]+)u} \
            $line -> name drain gate source kind w l]} {
        set device($name) [list $kind [expr {double($w)}] $l $drain $gate $source]
    }
}
close $deck

# wide devices are folded into fingers of at most 3 um (pmos) or 2.5 um
# (nmos), each on the 5 nm grid
proc fingers {kind w} {
    set most [expr {$kind eq "p" ? 3.0 : 2.5}]
    set nf [expr {int(ceil($w / $most - 1e-6))}]
    while {abs($w * 200.0 / $nf - round($w * 200.0 / $nf)) > 1e-6} { incr nf }
    return $nf
}

set outputs {P1 P1B P1E P1EB P2 P2B P2E P2EB CHS CHSB CHX CHXB CHSO CHSOB CHXO CHXOB}
set inputs {CLK PD CHOP}

# bands from the bottom, each a row of nmos below a row of pmos with four
# channels of its own. Each gate has a column, and the drivers stand at the
# right
set bands {
    {
        {xpdn xpdp} {xianc xian xiap xiapd} {xibn xibp}
        {xnor1na xnor1nb xnor1pa xnor1pb xhold_nor1m} {xnor2na xnor2nb xnor2pa xnor2pb}
    }
    {
        {xa1n xa1p} {xd1an xd1ap} {xd1bn xd1bp} {xb1n xb1p} {xs1n xs1p} {xe1na xe1nb xe1pa xe1pb}
        {xp1in xp1ip} {xp1tn xp1tp} {xp1dn xp1dp} {xp1cn xp1cp}
        {xp1ein xp1eip} {xp1etn xp1etp} {xp1edn xp1edp} {xp1ecn xp1ecp}
    }
    {
        {xa2n xa2p} {xd2an xd2ap} {xd2bn xd2bp} {xb2n xb2p} {xs2n xs2p} {xe2na xe2nb xe2pa xe2pb}
        {xp2in xp2ip} {xp2tn xp2tp} {xp2dn xp2dp} {xp2cn xp2cp}
        {xp2ein xp2eip} {xp2etn xp2etp} {xp2edn xp2edp} {xp2ecn xp2ecp}
    }
    {
        {xcke1n xcke1p} {xcke2n xcke2p} {xdnna xdnnb xdnpa xdnpb}
        {xmtn xmtp} {xmin xmip} {xmkna xmknb xmkpa xmkpb}
        {xstn xstp} {xsin xsip} {xskna xsknb xskpa xskpb}
        {xnorsna xnorsnb xnorspa xnorspb} {xnorxna xnorxnb xnorxpa xnorxpb}
        {xasn xasp} {xssn xssp} {xaxn xaxp} {xsxn xsxp}
    }
    {
        {xdso1n xdso1p} {xdso2n xdso2p} {xdso3n xdso3p} {xdso4n xdso4p}
        {xdxo1n xdxo1p} {xdxo2n xdxo2p} {xdxo3n xdxo3p} {xdxo4n xdxo4p}
        {xchsin xchsip} {xchstn xchstp} {xchsdn xchsdp} {xchscn xchscp}
        {xchxin xchxip} {xchxtn xchxtp} {xchxdn xchxdp} {xchxcn xchxcp}
    }
    {
        {xchsoin xchsoip} {xchsotn xchsotp} {xchsodn xchsodp} {xchsocn xchsocp}
        {xchxoin xchxoip} {xchxotn xchxotp} {xchxodn xchxodp} {xchxocn xchxocp}
    }
}

# supplies nearest the rows, then the outputs in pin order, so that each
# phase lies beside its complement, then the rest as met
proc ordered {first found} {
    global outputs
    set nets $first
    foreach net $outputs { if {$net in $found} { lappend nets $net } }
    foreach net $found { if {$net ni $nets} { lappend nets $net } }
    return $nets
}

set ybase 0.0
set right $left
set b 0
foreach band $bands {
    foreach ch {n ng p pg} { set found($ch) {} }
    set wn 0.0
    set wp 0.0
    foreach column $band {
        foreach name $column {
            lassign $device($name) kind w l drain gate source
            set finger [expr {$w / [fingers $kind $w]}]
            if {$kind eq "n"} { set wn [expr {max($wn, $finger)}] } else { set wp [expr {max($wp, $finger)}] }
            foreach {ch net} [list $kind $source $kind $drain ${kind}g $gate] {
                if {$net ni $found($ch)} { lappend found($ch) $net }
            }
        }
    }

    # channels
    set nets(n) [ordered VSS $found(n)]
    set nets(ng) [ordered {} $found(ng)]
    set nets(p) [ordered VDD $found(p)]
    set nets(pg) [ordered {} $found(pg)]
    set yb1 [expr {$ybase + 2.8 + 0.7 * ([llength $nets(n)] - 1)}]
    set yng [expr {$yb1 + $wn + 1.1}]
    set yb2 [expr {$yng + 0.7 * ([llength $nets(ng)] - 1) + 2.8 + 0.7 * ([llength $nets(p)] - 1)}]
    set ypg [expr {$yb2 + $wp + 1.1}]
    below $b.n $yb1 $nets(n)
    above $b.ng $yng $nets(ng)
    below $b.p $yb2 $nets(p)
    above $b.pg $ypg $nets(pg)
    set ybase [expr {$ypg + 0.7 * ([llength $nets(pg)] - 1)}]

    # columns, each row packed from the column's left
    set x $left
    set taps {}
    foreach column $band {
        lappend taps [expr {$x - $gap / 2.0}]
        set span 0.0
        foreach row {n p} yb [list $yb1 $yb2] {
            set xd $x
            foreach name $column {
                lassign $device($name) kind w l drain gate source
                if {$kind ne $row} { continue }
                set nf [fingers $kind $w]
                set size [width $l $nf]
                mos $name $kind [expr {$w / $nf}] $l $nf [expr {$xd + $size / 2.0}] $yb
                # the contact stripes of a 0.4 um device are under the metal1
                # minimum area, so they are lengthened below the active area
                if {$w / $nf < 0.5} {
                    for {set k 0} {$k <= $nf} {incr k} {
                        set xs [stripe $name $k]
                        rect m1 [expr {$xs - 0.15}] [expr {$yb - 0.35}] [expr {$xs + 0.15}] [expr {$yb + 0.1}]
                    }
                }
                src $name $b.$kind.$source
                drn $name $b.$kind.$drain
                gate $name $b.${kind}g.$gate
                set xd [expr {$xd + $size + $gap}]
            }
            set span [expr {max($span, $xd - $gap - $x)}]
        }
        set x [expr {$x + $span + $gap}]
    }
    lappend taps [expr {$x - $gap / 2.0}]
    set end [expr {$x - $gap}]
    set right [expr {max($right, $end)}]

    # ties and well
    ptie [expr {$left - 1.0}] [expr {$end + 1.0}] [expr {$yb1 - 1.0}]
    ntie [expr {$left - 1.0}] [expr {$end + 1.0}] [expr {$yb2 - 1.0}]
    foreach xt $taps {
        tap $xt [expr {$yb1 - 1.0}] $b.n.VSS
        tap $xt [expr {$yb2 - 1.0}] $b.p.VDD
    }
    rect nwell [expr {$left - 2.0}] [expr {$yb2 - 2.0}] [expr {$end + 2.0}] [expr {$yb2 + $wp + 1.0}]
    incr b
}

# supply trunks in pairs over the whole height, every 14 um
set placed {}
set supplies {VSS {} VDD {}}
dict for {key entry} $tracks {
    set net [lindex [split $key .] end]
    if {$net in {VDD VSS}} { dict lappend supplies $net $key }
}
for {set xs [expr {$left - 1.4}]} {$xs < $right} {set xs [expr {$xs + 14.0}]} {
    foreach net {VSS VDD} offset {0.0 0.7} {
        set xt [expr {$xs + $offset}]
        trunk $xt [dict get $supplies $net]
        lappend placed [list $xt -1e9 1e9]
    }
}

# one trunk for every other net in more than one channel, at the first free
# place nearest the middle of what it reaches
proc free {x lo hi} {
    global placed
    foreach t $placed {
        lassign $t xt low high
        if {abs($x - $xt) < 0.69 && $lo < $high + 1.0 && $hi > $low - 1.0} { return 0 }
    }
    return 1
}

set spans {}
set reached [dict create]
dict for {key entry} $tracks {
    lassign $entry y xs
    set net [lindex [split $key .] end]
    if {[llength $xs] == 0 || $net in {VDD VSS}} { continue }
    dict lappend reached $net $key
}
dict for {net keys} $reached {
    if {[llength $keys] < 2} { continue }
    set ys {}
    set all {}
    foreach key $keys {
        lassign [dict get $tracks $key] y xs
        lappend ys $y
        set all [concat $all $xs]
    }
    set ys [lsort -real $ys]
    set mean [expr {[tcl::mathop::+ {*}$all] / [llength $all]}]
    lappend spans [list [expr {[lindex $ys end] - [lindex $ys 0]}] $net [lindex $ys 0] [lindex $ys end] $mean $keys]
}
foreach item [lsort -real -decreasing -index 0 $spans] {
    lassign $item span net lo hi mean keys
    set home [expr {round(($mean - $left - 0.35) / 0.7)}]
    set slot ""
    for {set d 0} {$d < 200 && $slot eq ""} {incr d} {
        foreach k [list [expr {$home + $d}] [expr {$home - $d}]] {
            set xt [expr {$left + 0.35 + 0.7 * $k}]
            if {$xt < $left - 0.5 || $xt > $right + 0.5} { continue }
            if {[free $xt $lo $hi]} { set slot $xt; break }
        }
    }
    if {$slot eq ""} { error "no place for the trunk of $net" }
    trunk $slot $keys
    lappend placed [list $slot $lo $hi]
}

# inputs out to the left edge, outputs to the right one
set xleft [expr {$left - 2.0}]
set xright [expr {$right + 2.0}]
set pins {}
dict for {key entry} $tracks {
    set net [lindex [split $key .] end]
    set ch [lindex [split $key .] 1]
    if {$net in $outputs && $ch eq "p"} {
        dict set pins $net [list [reach $key $xright] [expr {$xright + 0.2}]]
    } elseif {$net in $inputs && $ch eq "ng" && ![dict exists $pins $net]} {
        dict set pins $net [list [reach $key $xleft] [expr {$xleft - 0.2}]]
    }
}

paint_tracks

# pins at the edges, then every other net labelled at the left end of its
# first track, so that the extracted nets keep the schematic's names
set labelled {}
dict for {net pin} $pins {
    lassign $pin y x
    tag $net m3 $x $y 1
    lappend labelled $net
}
dict for {key entry} $tracks {
    lassign $entry y xs
    set net [lindex [split $key .] end]
    if {[llength $xs] == 0 || $net in $labelled} { continue }
    lappend labelled $net
    tag $net m3 [expr {[lindex [lsort -real $xs] 0] - 0.1}] $y [expr {$net in {VDD VSS}}]
}

write_block clock_gen
