# magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/level_down.tcl, from
# the project root, writes build/level_down.gds

set parts level_down_parts
cellname create $parts
source layout/draw.tcl

set gap 1.5

# rows and channels
set yb1 6.0
set yb2 [expr {$yb1 + 11.0}]

below n $yb1 {VSS rx tx bx OUT}
above ng [expr {$yb1 + 2.6}] {IN rx tx bx}
below p $yb2 {VDD DVDD rx tx bx OUT}
above pg [expr {$yb2 + 5.1}] {IN rx tx bx}

# columns of one region from x0, nmos below pmos, as name, width and
# length of each; gives the region's two ends
proc region {x0 flavour columns} {
    global gap yb1 yb2
    set x $x0
    foreach {nname wn ln pname wp lp} $columns {
        set span [expr {max([width $ln 1], [width $lp 1])}]
        set xc [expr {$x + $span / 2.0}]
        mos $nname n $wn $ln 1 $xc $yb1 $flavour
        mos $pname p $wp $lp 1 $xc $yb2 $flavour
        set x [expr {$x + $span + $gap}]
    }
    return [list $x0 [expr {$x - $gap}]]
}

# receiver in a well on VDD, then the translating inverter and the thin
# oxide output stage in one well on DVDD. The two wells are 3 um apart
# (1.8 um between wells on different nets), and the thin-oxide devices
# and their ties 4 um from any thick-oxide diffusion, so that the
# thick-oxide marker stays off them.
lassign [region 4.0 hv {xrn 1 0.6 xrp 2 0.5}] rxl rxr
lassign [region [expr {$rxr + 7.0}] hv {xtn 1 0.6 xtp 4 0.5}] txl txr
lassign [region [expr {$txr + 4.0}] lv {xbn 0.5 0.13 xbp 1 0.13  xon 1 0.13 xop 2 0.13}] lvl lvr

src xrn n.VSS;    drn xrn n.rx;    gate xrn ng.IN
src xrp p.VDD;    drn xrp p.rx;    gate xrp pg.IN
src xtn n.VSS;    drn xtn n.tx;    gate xtn ng.rx
src xtp p.DVDD;   drn xtp p.tx;    gate xtp pg.rx

# at 0.13 um the stripes lie 0.255 um either side of the gate contact, too
# close for a via beside their metal2, so the gate is taken up on metal1
# half a micron first
proc thin {name key} {
    global dev
    set x [dict get $dev($name) x]
    set y [dict get $dev($name) gate]
    set yv [expr {$y + 0.5}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$yv + 0.105}]
    cut via1 $x $yv
    m2 $x [expr {$yv - 0.15}] $yv
    drop $x $yv $key
}

src xbn n.VSS;    drn xbn n.bx;    thin xbn ng.tx
src xbp p.DVDD;   drn xbp p.bx;    thin xbp pg.tx
src xon n.VSS;    drn xon n.OUT;   thin xon ng.bx
src xop p.DVDD;   drn xop p.OUT;   thin xop pg.bx

# ties of each region's flavour, tapped at both ends
foreach {left right flavour supply} [list $rxl $rxr hv VDD  $txl $txr hv DVDD  $lvl $lvr lv DVDD] {
    ptie [expr {$left - 1.0}] [expr {$right + 1.0}] [expr {$yb1 - 1.0}] $flavour
    ntie [expr {$left - 1.0}] [expr {$right + 1.0}] [expr {$yb2 - 1.0}] $flavour
    foreach xt [list [expr {$left - 0.5}] [expr {$right + 0.5}]] {
        tap $xt [expr {$yb1 - 1.0}] n.VSS
        tap $xt [expr {$yb2 - 1.0}] p.$supply
    }
}
rect nwell [expr {$rxl - 2.0}] [expr {$yb2 - 2.0}] [expr {$rxr + 2.0}] [expr {$yb2 + 5.0}]
rect nwell [expr {$txl - 2.0}] [expr {$yb2 - 2.0}] [expr {$lvr + 2.0}] [expr {$yb2 + 5.0}]

# trunks between the regions and the columns
trunk [expr {$rxl - 1.5}] {ng.IN pg.IN}
trunk [expr {$rxr + 1.5}] {n.rx ng.rx p.rx pg.rx}
trunk [expr {$txr + 1.5}] {n.tx ng.tx p.tx pg.tx}
trunk [expr {$lvl + [width 0.13 1] + $gap / 2.0}] {n.bx ng.bx p.bx pg.bx}
trunk [expr {$lvr + 1.5}] {n.OUT p.OUT}

# tracks, then a label on every net at its left end
paint_tracks

label_tracks {DVDD VSS VDD IN OUT}

write_block level_down
