# magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/bias.tcl, from the
# project root, writes build/bias.gds

set parts bias_parts
cellname create $parts
source layout/draw.tcl

set x0 12.0
set gap 0.8

# rows and channels
set yb1 8.0
set yb2 [expr {$yb1 + 13.0}]
set yb3 [expr {$yb2 + 13.3}]
set yb4 [expr {$yb3 + 11.5}]

set mids {ref_mid ota1_mid ota2_mid trim_mid}
set outputs {IBIAS IOTA1 IOTA2 ITRIM}
below ch0 $yb1 [concat VSS $mids pdb IBIAS]
above ch1g [expr {$yb1 + 4.1}] {IBIAS PD}
below ch1 $yb2 [concat VSS $mids $outputs]
above ch2g [expr {$yb2 + 5.1}] {IBIAS}
below ch2 $yb3 [concat VSS $mids $outputs]
above ch3g [expr {$yb3 + 5.1}] {IBIAS}
below ch3 $yb4 {VDD pdb IOTA1 IOTA2 ITRIM}
above ch4g [expr {$yb4 + 2.1}] {PD pdb}

# the reference and its three copies: R the reference, A ota1's, B ota2's,
# T the trim dac's, D a dummy. The lower devices are single fingers in one
# row, the upper ones pairs of fingers in two rows, both common centroid.
set lower {D R A B T T B A R D}
set upper {
    {D R A B T T B A R D}
    {D T B A R R A B T D}
}
set roles {R {ref_mid IBIAS} A {ota1_mid IOTA1} B {ota2_mid IOTA2} T {trim_mid ITRIM}}

# row 1: lower devices, then the power-down nmos
set xs1 [pieces lo n $yb1 3 4 1 $gap $lower]
centred bias lower [list $lower] [list $xs1] [list $yb1]
set k 0
foreach role $lower {
    if {$role eq "D"} {
        dummy lo$k ch0.VSS
    } else {
        src lo$k ch0.VSS;  drn lo$k ch0.[lindex [dict get $roles $role] 0];  gate lo$k ch1g.IBIAS
    }
    incr k
}
set x [expr {[lindex $xs1 end] + [width 4 1] / 2.0 + 1.5}]
set endlo [expr {$x - 1.5}]
foreach {name drain w} {xpdn pdb 0.5  xclamp IBIAS 1  xmid_ref ref_mid 1  xmid_ota1 ota1_mid 1
                         xmid_ota2 ota2_mid 1  xmid_trim trim_mid 1} {
    set span [width 0.6 1]
    mos $name n $w 0.6 1 [expr {$x + $span / 2.0}] $yb1
    src $name ch0.VSS;  drn $name ch0.$drain;  gate $name ch1g.PD
    set x [expr {$x + $span + 1.5}]
}
set end1 [expr {$x - 1.5}]
ptie [expr {$x0 - 1.0}] [expr {$end1 + 1.0}] [expr {$yb1 - 1.0}]
foreach xt [list [expr {$x0 - 0.4}] [expr {$endlo + 0.75}] [expr {$end1 + 0.5}]] { tap $xt [expr {$yb1 - 1.0}] ch0.VSS }

# rows 2 and 3: upper devices, sources on the outer stripes
set xs2 [pieces hi n $yb2 4 4 2 $gap [lindex $upper 0]]
set xs3 [pieces hj n $yb3 4 4 2 $gap [lindex $upper 1]]
centred bias upper $upper [list $xs2 $xs3] [list $yb2 $yb3]
foreach prefix {hi hj} row {0 1} ch {ch1 ch2} chg {ch2g ch3g} yb [list $yb2 $yb3] {
    set k 0
    foreach role [lindex $upper $row] {
        if {$role eq "D"} {
            dummy $prefix$k $ch.VSS
        } else {
            lassign [dict get $roles $role] middle out
            src $prefix$k $ch.$middle;  drn $prefix$k $ch.$out;  gate $prefix$k $chg.IBIAS
        }
        incr k
    }
    set end [expr {[lindex $xs2 end] + [width 4 2] / 2.0}]
    ptie [expr {$x0 - 1.0}] [expr {$end + 1.0}] [expr {$yb - 1.0}]
    foreach xt [list [expr {$x0 - 0.4}] [expr {$end + 0.4}]] { tap $xt [expr {$yb - 1.0}] $ch.VSS }
}

# row 4: power-down pmos
lassign [mosrow p $yb4 {xpdp 1 0.5 1  xoff1 1 0.5 1  xoff2 1 0.5 1  xoff3 1 0.5 1}] taps4 end4
src xpdp ch3.VDD;   drn xpdp ch3.pdb;     gate xpdp ch4g.PD
src xoff1 ch3.VDD;  drn xoff1 ch3.IOTA1;  gate xoff1 ch4g.pdb
src xoff2 ch3.VDD;  drn xoff2 ch3.IOTA2;  gate xoff2 ch4g.pdb
src xoff3 ch3.VDD;  drn xoff3 ch3.ITRIM;  gate xoff3 ch4g.pdb
ntie [expr {$x0 - 1.0}] [expr {$end4 + 1.0}] [expr {$yb4 - 1.0}]
foreach xt $taps4 { tap $xt [expr {$yb4 - 1.0}] ch3.VDD }
rect nwell [expr {$x0 - 2.0}] [expr {$yb4 - 2.0}] [expr {$end4 + 2.0}] [expr {$yb4 + 3.0}]

# spine of metal4 trunks left of the rows
set xs 1.0
foreach net {VSS IBIAS ref_mid ota1_mid ota2_mid trim_mid IOTA1 IOTA2 ITRIM pdb PD} {
    set keys [net_keys $net]
    if {[llength $keys] > 1} { trunk $xs $keys }
    set xs [expr {$xs + 0.7}]
}

# tracks, then a label on every net at its left end
paint_tracks

label_tracks {VDD VSS IBIAS IOTA1 IOTA2 ITRIM PD}

write_block bias
