# magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/dac_logic.tcl, from
# the project root, writes build/dac_logic.gds

set parts dac_logic_parts
cellname create $parts
source layout/draw.tcl

set gap 1.5

# rows and channels
set yb1 7.0
set yb2 [expr {$yb1 + 14.0}]

below n $yb1 {VSS gpn apm gp dpi dpt DP DPB}
above ng [expr {$yb1 + 3.1}] {P2 D gpn gp VDD dpi dpt}
below p $yb2 {VDD gpn gp dpi dpt DP DPB}
above pg [expr {$yb2 + 5.1}] {P2 D gpn gp VSS dpi dpt}

# the dn half is the dp half moved right, its nets on the same tracks
set twins {gpn gnn apm bnm gp gn dpi dni dpt dnt DP DN DPB DNB D DB}
foreach ch {n ng p pg} {
    foreach {net twin} $twins {
        if {[dict exists $tracks $ch.$net]} {
            track $ch.$twin [lindex [dict get $tracks $ch.$net] 0]
        }
    }
}

# one column for each gate, nmos below pmos, in the order nand, inverter,
# predriver, pass gate, drive, complement; gives the gap centres
proc half {x0 names} {
    global gap yb1 yb2
    set x $x0
    set gaps {}
    foreach {nname wn pname wp nf} $names {
        lappend gaps [expr {$x - $gap / 2.0}]
        set span [width 0.6 $nf]
        set xc [expr {$x + $span / 2.0}]
        mos $nname n $wn 0.6 $nf $xc $yb1
        mos $pname p $wp 0.5 $nf $xc $yb2
        set x [expr {$x + $span + $gap}]
    }
    lappend gaps [expr {$x - $gap / 2.0}]
    return $gaps
}

# each finger of the drives is half the schematic's width
set left 4.0
set gapsp [half $left {
    xana 1 xapa 1 1  xanb 1 xapb 1 1  xgpn 1 xgpp 2 1  xpin 1 xpip 2 1
    xptn 1 xptp 2 1  xpdn 2 xpdp 4 2  xpcn 2 xpcp 4 2
}]
set gapsn [half [expr {[lindex $gapsp end] + 2.25}] {
    xbna 1 xbpa 1 1  xbnb 1 xbpb 1 1  xgnn 1 xgnp 2 1  xnin 1 xnip 2 1
    xntn 1 xntp 2 1  xndn 2 xndp 4 2  xncn 2 xncp 4 2
}]
set right [expr {[lindex $gapsn end] - $gap / 2.0}]

# nand, inverter and predriver of each half
foreach {a b nand mid p2n input gpp gpn pip pin in out fromp} {
    xana xanb xapa apm xapb D xgpp xgpn xpip xpin gpn gp dpi
    xbna xbnb xbpa bnm xbpb DB xgnp xgnn xnip xnin gnn gn dni
} {
    src $a n.$mid;   drn $a n.$in;    gate $a ng.P2
    src $b n.VSS;    drn $b n.$mid;   gate $b ng.$input
    src $nand p.VDD; drn $nand p.$in; gate $nand pg.P2
    src $p2n p.VDD;  drn $p2n p.$in;  gate $p2n pg.$input
    src $gpn n.VSS;  drn $gpn n.$out; gate $gpn ng.$in
    src $gpp p.VDD;  drn $gpp p.$out; gate $gpp pg.$in
    src $pin n.VSS;  drn $pin n.$fromp; gate $pin ng.$out
    src $pip p.VDD;  drn $pip p.$fromp; gate $pip pg.$out
}

# pass gate and the two drives of each half
foreach {tn tp dn dp cn cp g inv pass drive comp} {
    xptn xptp xpdn xpdp xpcn xpcp gp dpi dpt DP DPB
    xntn xntp xndn xndp xncn xncp gn dni dnt DN DNB
} {
    src $tn n.$g;    drn $tn n.$pass; gate $tn ng.VDD
    src $tp p.$g;    drn $tp p.$pass; gate $tp pg.VSS
    src $dn n.VSS;   drn $dn n.$drive; gate $dn ng.$inv
    src $dp p.VDD;   drn $dp p.$drive; gate $dp pg.$inv
    src $cn n.VSS;   drn $cn n.$comp;  gate $cn ng.$pass
    src $cp p.VDD;   drn $cp p.$comp;  gate $cp pg.$pass
}

ptie [expr {$left - 1.0}] [expr {$right + 1.0}] [expr {$yb1 - 1.0}]
ntie [expr {$left - 1.0}] [expr {$right + 1.0}] [expr {$yb2 - 1.0}]
foreach xt [concat $gapsp $gapsn] {
    tap $xt [expr {$yb1 - 1.0}] n.VSS
    tap $xt [expr {$yb2 - 1.0}] p.VDD
}
rect nwell [expr {$left - 2.0}] [expr {$yb2 - 2.0}] [expr {$right + 2.0}] [expr {$yb2 + 5.0}]

# trunks in the gaps of each half, at the same places in both, so that a
# drive and its complement reach their gates over the same lengths
foreach {gaps input in out inv pass drive comp} [list \
    $gapsp D gpn gp dpi dpt DP DPB \
    $gapsn DB gnn gn dni dnt DN DNB] {
    lassign $gaps g0 g1 g2 g3 g4 g5 g6 g7
    trunk [expr {$g0 - 0.4}] {ng.P2 pg.P2}
    trunk [expr {$g0 + 0.4}] [list ng.$input pg.$input]
    trunk $g2 [list n.$in ng.$in p.$in pg.$in]
    trunk $g3 [list n.$out ng.$out p.$out pg.$out]
    trunk [expr {$g4 - 0.4}] {n.VSS pg.VSS}
    trunk [expr {$g4 + 0.4}] {p.VDD ng.VDD}
    trunk [expr {$g5 + 0.45}] [list n.$inv ng.$inv p.$inv pg.$inv]
    trunk [expr {$g6 + 0.45}] [list n.$pass ng.$pass p.$pass pg.$pass]
    trunk [expr {$g6 - 0.45}] [list n.$drive p.$drive]
    trunk [expr {$g7 - 0.45}] [list n.$comp p.$comp]
}

# tracks, then a label on every net at its left end
paint_tracks

label_tracks {VDD VSS P2 D DB DP DPB DN DNB}

write_block dac_logic
