# magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/trim_dac.tcl, from
# the project root, writes build/trim_dac.gds

set parts trim_dac_parts
cellname create $parts
source layout/draw.tcl

# unit array: every unit is a 16 um source finger with its 1 um cascode
# finger above it in the same column. R is the reference, 0 to 4 the bits,
# D a dummy. The pattern is point-symmetric about bit 0 in the middle, and
# every row has a dummy at each end.
set pattern {
    {D R 4 R 3 R 4 R R 2 R 4 R 3 R R D}
    {D 4 R R 4 R 1 R 3 R 4 R R 4 R 2 D}
    {D D R 4 R 3 R R 0 R R 3 R 4 R D D}
    {D 2 R 4 R R 4 R 3 R 1 R 4 R R 4 D}
    {D R R 3 R 4 R 2 R R 4 R 3 R 4 R D}
}
set roles {R {ref_mid IREF} 0 {u0 bit0} 1 {u1 bit1} 2 {u2 bit2} 3 {u3 bit3} 4 {u4 bit4}}
set units {R 42 0 1 1 2 2 4 3 8 4 16}

set ucell [width 16 1]
set upitch [expr {$ucell + 1.0}]
set x0 12.0
set yb0 11.0
set rowpitch 15.2
set rise 7.2
set rows [llength $pattern]
set cols [llength [lindex $pattern 0]]

proc colx {c} { global x0 upitch ucell; return [expr {$x0 + $c * $upitch + $ucell / 2.0}] }
proc rowy {r} { global yb0 rowpitch; return [expr {$yb0 + $r * $rowpitch}] }

# every role's unit count and centroid, which must be the array's centre
set centre [format "%.4f %.4f" [expr {([colx 0] + [colx [expr {$cols - 1}]]) / 2.0}] \
    [expr {([rowy 0] + [rowy [expr {$rows - 1}]]) / 2.0}]]
dict for {role count} $units {
    set n 0
    set sx 0.0
    set sy 0.0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            if {[lindex $pattern $r $c] ne $role} { continue }
            incr n
            set sx [expr {$sx + [colx $c]}]
            set sy [expr {$sy + [rowy $r]}]
        }
    }
    if {$n != $count} { error "trim_dac: role $role has $n units, not $count" }
    set centroid [format "%.4f %.4f" [expr {$sx / $n}] [expr {$sy / $n}]]
    puts "centroid $role $centroid um, $n units"
    if {$centroid ne $centre} { error "trim_dac: role $role centroid $centroid is not the centre $centre" }
}

# channel a between the source and cascode rows takes the gates of the
# source fingers and the middle nodes, channel b above the cascodes their
# gates and drains. The bottom channel joins the array to the logic.
set shared {VDD ref_mid u0 u1 u2 u3 u4 bit0 bit1 bit2 bit3 bit4}
below bot $yb0 $shared
for {set r 0} {$r < $rows} {incr r} {
    set yl [rowy $r]
    above a$r [expr {$yl + 2.1}] {IREF ref_mid u0 u1 u2 u3 u4}
    above b$r [expr {$yl + $rise + 2.1}] {IREF bit0 bit1 bit2 bit3 bit4 VDD}
}

# sources of the 16 um fingers go straight down to the row's well tie
proc totie {x ytop ytie} {
    cut via1 $x $ytie
    m2 $x [expr {$ytie - 0.15}] $ytop
}

for {set r 0} {$r < $rows} {incr r} {
    set yl [rowy $r]
    set yc [expr {$yl + $rise}]
    set ytie [expr {$yl - 1.0}]
    for {set c 0} {$c < $cols} {incr c} {
        set role [lindex $pattern $r $c]
        set xc [colx $c]
        set low u${r}_${c}
        set high c${r}_${c}
        mos $low p 1 16 1 $xc $yl
        mos $high p 1 1 1 $xc $yc
        if {$role eq "D"} {
            totie [stripe $low 0] [expr {$yl + 0.1}] $ytie
            totie [stripe $low 1] [expr {$yl + 0.1}] $ytie
            set yg [dict get $dev($low) gate]
            cut via1 $xc $yg
            rect m1 [expr {$xc - 0.15}] [expr {$yg - 0.105}] [expr {$xc + 0.15}] [expr {$yg + 0.105}]
            totie $xc [expr {$yg + 0.15}] $ytie
            src $high b$r.VDD
            drn $high b$r.VDD
            gate $high b$r.VDD
            continue
        }
        lassign [dict get $roles $role] middle drain
        totie [stripe $low 0] [expr {$yl + 0.1}] $ytie
        drn $low a$r.$middle
        gate $low a$r.IREF
        src $high a$r.$middle
        drn $high b$r.$drain
        gate $high b$r.IREF
    }
    set xend [expr {$x0 + $cols * $upitch - 1.0}]
    ntie [expr {$x0 - 1.0}] [expr {$xend + 1.0}] $ytie
    set below [expr {$r == 0 ? "bot" : "b[expr {$r - 1}]"}]
    foreach xt [list [expr {$x0 - 0.5}] [expr {$xend + 0.5}]] { tap $xt $ytie $below.VDD }
}
set arrayend [expr {$x0 + $cols * $upitch - 1.0}]
set arraytop [expr {[rowy [expr {$rows - 1}]] + $rise + 1.0}]
rect nwell [expr {$x0 - 2.0}] [expr {$yb0 - 2.0}] [expr {$arrayend + 2.0}] [expr {$arraytop + 1.0}]

# steering switches, code inverters and power-down right of the array, one
# column a device or an inverter, nmos below pmos
set xl0 [expr {$arrayend + 26.0}]
set gap 1.5
set yn [expr {$yb0 + 11.0}]
set yp [expr {$yn + 28.6}]
below n $yn {VSS T0_n T0_b T1_n T1_b T2_n T2_b T3_n T3_b T4_n T4_b pdb}
above ng [expr {$yn + 1.6}] {T0 T1 T2 T3 T4 T0_n T1_n T2_n T3_n T4_n PD}
below p $yp {VDD T0_n T0_b T1_n T1_b T2_n T2_b T3_n T3_b T4_n T4_b pdb OUTP OUTN
    bit0 bit1 bit2 bit3 bit4 ref_mid u0 u1 u2 u3 u4}
above pg [expr {$yp + 2.1}] {T0 T1 T2 T3 T4 T0_n T1_n T2_n T3_n T4_n T0_b T1_b T2_b T3_b T4_b PD pdb}

# inverters: input, output, then the supply sides
set inverters {
    inv0a T0 T0_n  inv0b T0_n T0_b  inv1a T1 T1_n  inv1b T1_n T1_b
    inv2a T2 T2_n  inv2b T2_n T2_b  inv3a T3 T3_n  inv3b T3_n T3_b
    inv4a T4 T4_n  inv4b T4_n T4_b  pd PD pdb
}
# pmos alone: drain, gate, source. The sign bit's pair is steered by the
# opposite polarities.
set singles {
    sw0_p OUTP T0_n bit0  sw0_n OUTN T0_b bit0  sw1_p OUTP T1_n bit1  sw1_n OUTN T1_b bit1
    sw2_p OUTP T2_n bit2  sw2_n OUTN T2_b bit2  sw3_p OUTP T3_n bit3  sw3_n OUTN T3_b bit3
    sw4_p OUTP T4_b bit4  sw4_n OUTN T4_n bit4
    hold_ref ref_mid pdb VDD  hold0 u0 pdb VDD  hold1 u1 pdb VDD  hold2 u2 pdb VDD
    hold3 u3 pdb VDD  hold4 u4 pdb VDD
}
set x $xl0
set taps {}
foreach {name in out} $inverters {
    lappend taps [expr {$x - $gap / 2.0}]
    set span [width 0.6 1]
    set xc [expr {$x + $span / 2.0}]
    mos x${name}_n n 0.5 0.6 1 $xc $yn
    src x${name}_n n.VSS;  drn x${name}_n n.$out;  gate x${name}_n ng.$in
    mos x${name}_p p 1 0.5 1 $xc $yp
    src x${name}_p p.VDD;  drn x${name}_p p.$out;  gate x${name}_p pg.$in
    set x [expr {$x + $span + $gap}]
}
set endn [expr {$x - $gap}]
lappend taps [expr {$endn + $gap / 2.0}]
foreach {name drain input source} $singles {
    set span [width 0.5 1]
    set xc [expr {$x + $span / 2.0}]
    mos x$name p 1 0.5 1 $xc $yp
    src x$name p.$source;  drn x$name p.$drain;  gate x$name pg.$input
    set x [expr {$x + $span + $gap}]
}
set endp [expr {$x - $gap}]

ptie [expr {$xl0 - 1.0}] [expr {$endn + 1.0}] [expr {$yn - 1.0}]
foreach xt $taps { tap $xt [expr {$yn - 1.0}] n.VSS }
ntie [expr {$xl0 - 1.0}] [expr {$endp + 1.0}] [expr {$yp - 1.0}]
foreach xt [list [lindex $taps 0] [expr {$endp + $gap / 2.0}]] { tap $xt [expr {$yp - 1.0}] p.VDD }
rect nwell [expr {$xl0 - 2.0}] [expr {$yp - 2.0}] [expr {$endp + 2.0}] [expr {$yp + 3.0}]

# two spines of metal4 trunks: the array's left of it, the logic's between
# the array and the logic. The bottom channel reaches both.
proc keys_of {net prefixes} {
    global tracks
    set keys {}
    foreach key [dict keys $tracks] {
        lassign [split $key .] channel name
        if {$name ne $net} { continue }
        if {[regsub {[0-9]+$} $channel {}] ni $prefixes} { continue }
        if {[llength [lindex [dict get $tracks $key] 1]] == 0} { continue }
        lappend keys $key
    }
    return $keys
}

set xs 1.0
foreach net {VDD IREF ref_mid u0 u1 u2 u3 u4 bit0 bit1 bit2 bit3 bit4} {
    set keys [keys_of $net {a b}]
    if {$net in $shared} { lappend keys bot.$net }
    trunk $xs $keys
    set xs [expr {$xs + 0.7}]
}
set xs [expr {$arrayend + 4.0}]
foreach net [concat $shared {T0 T1 T2 T3 T4 T0_n T1_n T2_n T3_n T4_n T0_b T1_b T2_b T3_b T4_b PD pdb}] {
    set keys [keys_of $net {n ng p pg}]
    if {$net in $shared} { lappend keys bot.$net }
    trunk $xs $keys
    set xs [expr {$xs + 0.7}]
}
if {$xs > $xl0 - 1.0} { error "trim_dac: the logic spine runs into the logic at $xs um" }

# tracks, then a label on every net at its left end
paint_tracks

label_tracks {VDD VSS IREF T0 T1 T2 T3 T4 PD OUTP OUTN}

write_block trim_dac
