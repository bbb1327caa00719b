# magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/out_buffer.tcl, from
# the project root, writes build/out_buffer.gds

set parts out_buffer_parts
cellname create $parts
source layout/draw.tcl

set x0 4.0
set gap 1.5

# rows and channels
set yb1 6.0
set yb2 [expr {$yb1 + 13.0}]

below n $yb1 {VSS pdb nand_mid db DOUT}
above ng [expr {$yb1 + 6.1}] {PD pdb D db}
below p $yb2 {VDD pdb db DOUT}
above pg [expr {$yb2 + 7.1}] {PD pdb D db}

# one column for each gate input, nmos below pmos: nmos name, width and
# fingers, then the same for the pmos, - where the column has none
set columns {
    xhold 0.5 1 - 0 0
    xpdn 0.5 1  xpdp 1 1
    xand 2 1    xapd 2 1
    xan 2 1     xap 2 1
    xbn 5 2     xbp 6 4
}
set x $x0
set taps {}
foreach {nname wn nfn pname wp nfp} $columns {
    lappend taps [expr {$x - $gap / 2.0}]
    set span [expr {$pname eq "-" ? [width 0.6 $nfn] : max([width 0.6 $nfn], [width 0.5 $nfp])}]
    set xc [expr {$x + $span / 2.0}]
    mos $nname n $wn 0.6 $nfn $xc $yb1
    if {$pname ne "-"} { mos $pname p $wp 0.5 $nfp $xc $yb2 }
    set x [expr {$x + $span + $gap}]
}
set end [expr {$x - $gap}]
lappend taps [expr {$end + $gap / 2.0}]

src xpdn n.VSS;       drn xpdn n.pdb;   gate xpdn ng.PD
src xpdp p.VDD;       drn xpdp p.pdb;   gate xpdp pg.PD
src xhold n.VSS;      drn xhold n.nand_mid; gate xhold ng.PD
src xand n.nand_mid;  drn xand n.db;    gate xand ng.pdb
src xapd p.VDD;       drn xapd p.db;    gate xapd pg.pdb
src xan n.VSS;        drn xan n.nand_mid;   gate xan ng.D
src xap p.VDD;        drn xap p.db;     gate xap pg.D
src xbn n.VSS;        drn xbn n.DOUT;   gate xbn ng.db
src xbp p.VDD;        drn xbp p.DOUT;   gate xbp pg.db

ptie [expr {$x0 - 1.0}] [expr {$end + 1.0}] [expr {$yb1 - 1.0}]
ntie [expr {$x0 - 1.0}] [expr {$end + 1.0}] [expr {$yb2 - 1.0}]
foreach xt $taps {
    tap $xt [expr {$yb1 - 1.0}] n.VSS
    tap $xt [expr {$yb2 - 1.0}] p.VDD
}
rect nwell [expr {$x0 - 2.0}] [expr {$yb2 - 2.0}] [expr {$end + 2.0}] [expr {$yb2 + 7.0}]

# trunks in the gaps next to the devices that each net joins
lassign $taps gap0 gap1 gap2 gap3 gap4 gap5
trunk [expr {$gap0 - 0.5}] {ng.PD pg.PD}
trunk $gap2 {n.pdb ng.pdb p.pdb pg.pdb}
trunk $gap3 {ng.D pg.D}
trunk $gap4 {n.db ng.db p.db pg.db}
trunk [expr {$gap5 + 0.5}] {n.DOUT p.DOUT}

# tracks, then a label on every net at its left end
paint_tracks

label_tracks {VDD VSS D PD DOUT}

write_block out_buffer
