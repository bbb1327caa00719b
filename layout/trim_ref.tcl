# magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/trim_ref.tcl, from
# the project root, writes build/trim_ref.gds

set parts trim_ref_parts
cellname create $parts
source layout/draw.tcl

set x0 12.0

# rows and channels: two nmos mirror rows, two rows of the pair in a well
# of their own, then the tail row
set yb1 6.0
set yb2 [expr {$yb1 + 16.0}]
set ybp1 [expr {$yb2 + 15.0}]
set ybp2 [expr {$ybp1 + 16.2}]
set ybt [expr {$ybp2 + 18.0}]

below ch0 $yb1 {VSS da db IOUT pdb}
below ch1 $yb2 {VSS da db IOUT PD}
below chp1 $ybp1 {tail da db VREFN}
above chp1g [expr {$ybp1 + 11.1}] {ga gb}
below chp2 $ybp2 {tail da db}
above chp2g [expr {$ybp2 + 11.1}] {gb ga}
# pdb and IOUT nearest the tail row, vdd and tail between them and the
# gates of the pair
below cht $ybt {pdb IOUT IREF tail VDD}
above chtg [expr {$ybt + 11.1}] {IREF PD pdb VREFP}

# a row's pieces by role, every source on one net; dummies have all
# their terminals there
proc wire_row {prefix pattern ch chg source nets} {
    set k 0
    foreach role $pattern {
        if {$role eq "D"} {
            dummy $prefix$k $ch.$source
        } else {
            lassign [dict get $nets $role] drain input
            src $prefix$k $ch.$source;  drn $prefix$k $ch.$drain;  gate $prefix$k $chg.$input
        }
        incr k
    }
}

# nmos mirror array: A xnb, B xma, C xnd, O xmo, one 16 um finger a piece
set mirror {
    {D A B C O C B A D}
    {D B A C O C A B D}
}
set loads {A {db db} B {da db} C {da da} O {IOUT da}}
set gapn 0.8
set xn1 [pieces na n $yb1 10 16 1 $gapn [lindex $mirror 0]]
set xn2 [pieces nb n $yb2 10 16 1 $gapn [lindex $mirror 1]]
centred trim_ref mirror $mirror [list $xn1 $xn2] [list $yb1 $yb2]
foreach prefix {na nb} row {0 1} ch {ch0 ch1} chg {ch1 chp1} {
    wire_row $prefix [lindex $mirror $row] $ch $chg VSS $loads
}
set endn [expr {[lindex $xn1 end] + [width 16 1] / 2.0}]

# power-down nmos after the first row
set x [expr {$endn + 1.5}]
foreach {name drain w} {xpdn pdb 0.5  xoff_da da 1  xoff_db db 1} {
    set span [width 0.6 1]
    mos $name n $w 0.6 1 [expr {$x + $span / 2.0}] $yb1
    src $name ch0.VSS;  drn $name ch0.$drain;  gate $name ch1.PD
    set x [expr {$x + $span + 1.5}]
}
set endpd [expr {$x - 1.5}]

foreach yb [list $yb1 $yb2] ch {ch0 ch1} end [list $endpd $endn] xs [list $xn1 $xn2] {
    ptie [expr {$x0 - 1.0}] [expr {$end + 1.0}] [expr {$yb - 1.0}]
    set taps [list [expr {$x0 - 0.4}] [expr {$end + 0.4}]]
    foreach xc [lrange $xs 1 end] { lappend taps [expr {$xc - [width 16 1] / 2.0 - $gapn / 2.0}] }
    foreach xt $taps { tap $xt [expr {$yb - 1.0}] $ch.VSS }
}

# input pair, ABBA in both rows and the other way round in the second,
# A is xpa and B xpb
set pair {
    {D A B B A A B B A A B B A D}
    {D B A A B B A A B B A A B D}
}
set gapp 0.8
set xp1 [pieces pa p $ybp1 10 2.4 2 $gapp [lindex $pair 0]]
set xp2 [pieces pb p $ybp2 10 2.4 2 $gapp [lindex $pair 1]]
centred trim_ref pair $pair [list $xp1 $xp2] [list $ybp1 $ybp2]
set sides {A {da ga} B {db gb}}
foreach prefix {pa pb} row {0 1} ch {chp1 chp2} chg {chp1g chp2g} {
    wire_row $prefix [lindex $pair $row] $ch $chg tail $sides
}
set endp [expr {[lindex $xp1 end] + [width 2.4 2] / 2.0}]
foreach yb [list $ybp1 $ybp2] ch {chp1 chp2} {
    ntie [expr {$x0 - 1.5}] [expr {$endp + 1.5}] [expr {$yb - 1.0}]
    foreach xt [list [expr {$x0 - 0.8}] [expr {$endp + 0.8}]] { tap $xt [expr {$yb - 1.0}] $ch.tail }
}
rect nwell [expr {$x0 - 2.5}] [expr {$ybp1 - 2.0}] [expr {$endp + 2.5}] [expr {$ybp2 + 11.0}]

# gate divider right of the pair: 27 strips in one serpentine with a dummy
# strip at each end. VREFP enters at the top of strip 1, and gb and ga are
# the joints after 13 and 15 strips, both at the bottom in the middle of the
# array.
set strips 29
set rpitch 1.48
set rcx [expr {$endp + 7.5 + ($strips - 1) * $rpitch / 2.0}]
set rcy [expr {$ybp1 - 1.0 + 20.24}]
newcell rdiv
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w 1 l 40 nx $strips bar 0 guard 0 doports 0]]
place rdiv $rcx $rcy
load $parts

set ybot [expr {$rcy - 20.24}]
set ytop [expr {$rcy + 20.24}]

proc link {k y} {
    rect m1 [expr {[strip $k] - 0.48}] [expr {$y - 0.145}] [expr {[strip [expr {$k + 1}]] + 0.48}] [expr {$y + 0.145}]
}

# strip k of the chain runs down when k is odd, so the joint after it lies
# at the bottom
for {set k 1} {$k < $strips - 2} {incr k} {
    link $k [expr {$k % 2 ? $ybot : $ytop}]
}
# the generator's metal2 on each end is under the minimum area
for {set k 0} {$k < $strips} {incr k} {
    foreach y [list $ybot $ytop] {
        rect m2 [expr {[strip $k] - 0.18}] [expr {$y - 0.25}] [expr {[strip $k] + 0.18}] [expr {$y + 0.25}]
    }
}

# dummies shorted along their length and tied to the chain's ends
m2 [strip 0] $ybot $ytop
link 0 $ytop
m2 [strip [expr {$strips - 1}]] $ybot $ytop
link [expr {$strips - 2}] $ybot

drop [strip 1] $ytop chtg.VREFP
drop [strip [expr {$strips - 2}]] $ybot chp1.VREFN
foreach key {chp1g.gb chp2g.gb} { drop [strip 13] $ybot $key }
foreach key {chp1g.ga chp2g.ga} { drop [strip 15] $ybot $key }
set endr [expr {[strip [expr {$strips - 1}]] + 0.5}]

# tail row: R xref, T xtail, then the power-down pmos
set mirror_tail {D T T R T T T D}
set gapt 0.8
set xt [pieces pt p $ybt 10 1 1 $gapt $mirror_tail]
set k 0
foreach role $mirror_tail {
    switch $role {
        D { dummy pt$k cht.VDD }
        R { src pt$k cht.VDD;  drn pt$k cht.IREF;  gate pt$k chtg.IREF }
        T { src pt$k cht.VDD;  drn pt$k cht.tail;  gate pt$k chtg.IREF }
    }
    incr k
}
set x [expr {[lindex $xt end] + [width 1 1] / 2.0 + 1.5}]
foreach {name drain input} {xpdp pdb PD  xoff_ref IREF pdb  xoff_out IOUT pdb} {
    set span [width 0.5 1]
    mos $name p 1 0.5 1 [expr {$x + $span / 2.0}] $ybt
    src $name cht.VDD;  drn $name cht.$drain;  gate $name chtg.$input
    set x [expr {$x + $span + 1.5}]
}
set endt [expr {$x - 1.5}]
ntie [expr {$x0 - 1.0}] [expr {$endt + 1.0}] [expr {$ybt - 1.0}]
foreach xtap [list [expr {$x0 - 0.4}] [expr {$endt + 0.4}]] { tap $xtap [expr {$ybt - 1.0}] cht.VDD }
rect nwell [expr {$x0 - 2.0}] [expr {$ybt - 2.0}] [expr {$endt + 2.0}] [expr {$ybt + 11.0}]

# spine of metal4 trunks left of the rows, where a net with one track
# only runs out on metal3
set xs 1.0
foreach net {VSS VDD IREF VREFP VREFN PD IOUT pdb tail da db} {
    set keys [net_keys $net]
    if {[llength $keys] > 1} { trunk $xs $keys } else { reach [lindex $keys 0] $xs }
    set xs [expr {$xs + 0.7}]
}

# tracks, then a label on every net at its left end
paint_tracks

label_tracks {VDD VSS IREF VREFP VREFN PD IOUT}

write_block trim_ref
