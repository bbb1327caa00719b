# drawing procedures shared by the block scripts, sourced after parts is set
# to the name of the cell that the devices are placed in

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc cut {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

proc m2 {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc tag {name layer x y {port 0}} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# every device is drawn by the kit's generator in a cell of its own, then
# placed by its centre in the cell named by parts; the top is flattened
# before writing
proc place {name x y} {
    global parts
    load $parts
    box 0 0 0 0
    getcell dev_$name child 0 0 parent [snap $x]um [snap $y]um
}

proc newcell {name} {
    cellname create dev_$name
    load dev_$name
    box 0 0 0 0
}

# only top gate contacts, so that source and drain leave at the bottom.
# With these settings the generator puts the metal2 of the source and drain
# stripes 0.065 um below the active area, the gate strap 0.19 um above it,
# and the stripes at the gate length plus 0.38 um, for thin-oxide devices
# (flavour lv) too.
proc mos {name kind w l nf x yb {flavour hv}} {
    global dev
    newcell $name
    set defaults [sg13g2::sg13_${flavour}_${kind}mos_defaults]
    set params [list w $w l $l nf $nf guard 0 topc 1 botc 0 conn_gates 1 viagate 0 doports 0]
    sg13g2::sg13_${flavour}_${kind}mos_draw [dict merge $defaults $params]
    set cy [expr {$yb + $w / 2.0 + 0.065}]
    place $name $x $cy
    set dev($name) [dict create x $x yb $yb w $w l $l nf $nf pitch [expr {$l + 0.38}] \
        gate [expr {$yb + $w + 0.19}]]
}

proc width {l nf} { return [expr {$nf * ($l + 0.38) + 0.3}] }

proc stripe {name k} {
    global dev
    set d $dev($name)
    return [expr {[dict get $d x] + ($k - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
}

# tracks are horizontal metal3 lines, one for a net in a channel, drawn
# at the end over every x that reaches them
proc track {key y} {
    global tracks
    dict set tracks $key [list $y {}]
}

proc reach {key x} {
    global tracks
    lassign [dict get $tracks $key] y xs
    lappend xs $x
    dict set tracks $key [list $y $xs]
    return $y
}

proc drop {x yfrom key} {
    set y [reach $key $x]
    if {$yfrom > $y} { m2 $x [expr {$y - 0.15}] $yfrom } else { m2 $x [expr {$y + 0.15}] $yfrom }
    cut via2 $x $y
}

proc sd {name parity key} {
    global dev
    set nf [dict get $dev($name) nf]
    set yb [dict get $dev($name) yb]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        drop [stripe $name $k] [expr {$yb + 0.1}] $key
    }
}

proc src {name key} { sd $name 0 $key }
proc drn {name key} { sd $name 1 $key }

# the gate leaves through a via on the contact strap over a finger, clear
# of the source and drain metal2 below the strap
proc gate {name key} {
    global dev
    set d $dev($name)
    set x [dict get $d x]
    if {[dict get $d nf] % 2 == 0} { set x [expr {$x + [dict get $d pitch] / 2.0}] }
    set y [dict get $d gate]
    cut via1 $x $y
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    m2 $x [expr {$y - 0.15}] $y
    drop $x $y $key
}

proc trunk {x keys {ytop ""}} {
    set ys $ytop
    foreach key $keys {
        set y [reach $key $x]
        lappend ys $y
        cut via3 $x $y
    }
    set ys [lsort -real $ys]
    rect m4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# ties of flavour lv keep the thick-oxide marker off thin-oxide devices
proc ptie {x1 x2 y {flavour hv}} {
    box [snap $x1]um [snap [expr {$y - 0.15}]]um [snap $x2]um [snap [expr {$y + 0.15}]]um
    if {$flavour eq "lv"} { sg13g2::subconn_draw } else { sg13g2::hvsubconn_draw }
}

proc ntie {x1 x2 y {flavour hv}} {
    set prefix [expr {$flavour eq "lv" ? "" : "hv"}]
    rect ${prefix}nsd [expr {$x1 - 0.07}] [expr {$y - 0.22}] [expr {$x2 + 0.07}] [expr {$y + 0.22}]
    rect ${prefix}nsc $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
}

proc tap {x ytie key} {
    cut via1 $x $ytie
    drop $x [expr {$ytie + 0.15}] $key
}

# tracks below a row (sources and drains) are listed from the row down,
# those above (gates) from the row up
proc below {ch yb nets} {
    set y [expr {$yb - 1.8}]
    foreach net $nets {
        track $ch.$net $y
        set y [expr {$y - 0.7}]
    }
}

proc above {ch y nets} {
    foreach net $nets {
        track $ch.$net $y
        set y [expr {$y + 0.7}]
    }
}

# every track as one metal3 line over the x that reach it
proc paint_tracks {} {
    global tracks
    dict for {key entry} $tracks {
        lassign $entry y xs
        if {[llength $xs] == 0} { continue }
        set xs [lsort -real $xs]
        rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
    }
}

# a label on every net at the left end of its first track, a port for
# those in ports
proc label_tracks {ports} {
    global tracks
    set labelled {}
    dict for {key entry} $tracks {
        lassign $entry y xs
        set net [lindex [split $key .] 1]
        if {[llength $xs] == 0 || $net in $labelled} { continue }
        lappend labelled $net
        tag $net m3 [expr {[lindex [lsort -real $xs] 0] - 0.1}] $y [expr {$net in $ports}]
    }
}

# flatten, so that implants and thick oxide are derived once over the block
proc write_block {name} {
    flatten $name
    load $name
    select top cell
    puts "$name bounding box [box values] um"
    gds write build/$name.gds
    quit -noprompt
}

# procedures that read the script's own globals: x0 and gap for mosrow,
# ycap and cw for plate and bottom, rcx, strips and rpitch for strip

# a row of devices of their own sizes from x0, with a tap in every gap;
# gives the tap positions and the row's right end
proc mosrow {kind yb devices} {
    global x0 gap
    set x $x0
    set taps {}
    foreach {name w l nf} $devices {
        lappend taps [expr {$x - $gap / 2.0}]
        set span [width $l $nf]
        mos $name $kind $w $l $nf [expr {$x + $span / 2.0}] $yb
        set x [expr {$x + $span + $gap}]
    }
    set end [expr {$x - $gap}]
    lappend taps [expr {$end + $gap / 2.0}]
    return [list $taps $end]
}

# top plate: topmetal1 tab out to the side, down to metal4 through metal5
proc plate {xc side} {
    global ycap cw
    set edge [expr {$xc + $side * ($cw / 2.0 - 0.2)}]
    set xv [expr {$xc + $side * ($cw / 2.0 + 3.0)}]
    rect m6 [expr {min($edge, $xv) - 1.0}] [expr {$ycap - 1.0}] [expr {max($edge, $xv) + 1.0}] [expr {$ycap + 1.0}]
    rect via5 [expr {$xv - 0.32}] [expr {$ycap - 0.32}] [expr {$xv + 0.32}] [expr {$ycap + 0.32}]
    rect m5 [expr {$xv - 0.4}] [expr {$ycap - 2.0}] [expr {$xv + 0.4}] [expr {$ycap + 0.4}]
    cut via4 $xv [expr {$ycap - 1.6}]
    return [list $xv [expr {$ycap - 1.6}]]
}

# bottom plate: metal5 tab down to metal4
proc bottom {xc} {
    global ycap cw
    set yedge [expr {$ycap - $cw / 2.0 - 0.4}]
    rect m5 [expr {$xc - 0.5}] [expr {$yedge - 2.5}] [expr {$xc + 0.5}] [expr {$yedge + 0.2}]
    cut via4 $xc [expr {$yedge - 2.1}]
    return [list $xc [expr {$yedge - 2.1}]]
}

proc strip {k} {
    global rcx strips rpitch
    return [expr {$rcx + ($k - ($strips - 1) / 2.0) * $rpitch}]
}

# stops unless every entry of sums (name -> list of {x y}) has the same
# centroid
proc same_centroid {what sums unit} {
    set centroids {}
    dict for {name points} $sums {
        set sx 0.0
        set sy 0.0
        foreach point $points {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        set n [llength $points]
        lappend centroids [format "%.4f %.4f" [expr {$sx / $n}] [expr {$sy / $n}]]
        puts "centroid $name [lindex $centroids end] um, $n $unit"
    }
    if {[llength [lsort -unique $centroids]] != 1} {
        error "$what do not share one centroid: $centroids"
    }
}

# a row of pieces from x0, which gives the centre of each piece
proc pieces {prefix kind yb w l nf gap pattern} {
    global x0
    set x $x0
    set centres {}
    set k 0
    foreach role $pattern {
        set span [width $l $nf]
        lappend centres [expr {$x + $span / 2.0}]
        mos $prefix$k $kind $w $l $nf [lindex $centres end] $yb
        set x [expr {$x + $span + $gap}]
        incr k
    }
    return $centres
}

# every device's pieces must share the centre of their rows
proc centred {block what patterns xs ys} {
    set sums {}
    foreach pattern $patterns xrow $xs y $ys {
        foreach role $pattern x $xrow {
            if {$role eq "D"} { continue }
            dict lappend sums $role [list $x $y]
        }
    }
    same_centroid "$block: $what pieces" $sums pieces
}

# a dummy with every terminal on key. Its gate drops down, so the via on
# the strap needs metal2 past it on top as well
proc dummy {name key} {
    global dev
    src $name $key
    drn $name $key
    gate $name $key
    set d $dev($name)
    set x [dict get $d x]
    if {[dict get $d nf] % 2 == 0} { set x [expr {$x + [dict get $d pitch] / 2.0}] }
    m2 $x [dict get $d gate] [expr {[dict get $d gate] + 0.15}]
}

# every channel key where net has a track that something reaches
proc net_keys {net} {
    global tracks
    set keys {}
    dict for {key entry} $tracks {
        if {[lindex [split $key .] 1] eq $net && [llength [lindex $entry 1]] > 0} { lappend keys $key }
    }
    return $keys
}
