# magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/comparator.tcl, from
# the project root, writes build/comparator.gds

set parts comparator_parts
cellname create $parts
source layout/draw.tcl

set axis 30.0
set gap 0.8
set pitch 0.9

# rows and channels
set yb1 5.0
set yb2 [expr {$yb1 + 9.8}]
set yb3 [expr {$yb2 + 10.7}]

below ch0 $yb1 {VSS tail dm}
above ch1g [expr {$yb1 + 3.1}] {VSS INP CLK}
below ch1 $yb2 {VSS om dm om1 om2}
above ch2g [expr {$yb2 + 2.6}] {om1 VSS om op VSS.2}
below ch2 $yb3 {VDD om dm om1 om2}
# om runs below op over row 2 and above it over row 3, so that the gate
# drops of both come out the same length. A tenth of a femtofarad more on om
# than on op moves the threshold by about 2 mV.
above ch3g [expr {$yb3 + 2.1}] {om1 CLK VDD op om VDD.2}
above top [expr {$yb3 + 6.3}] {Q QB}

# the two sides of the latch share their channels at the same heights, om
# on the left and op on the right, and the halves of the sr latch beyond
# them likewise
proc twin {ch left right {from ""}} {
    global tracks
    if {$from eq ""} { set from $left }
    set y [lindex [dict get $tracks $ch.$from] 0]
    track $ch.$left $y
    track $ch.$right $y
}
foreach {ch left right} {ch0 dm dp  ch1g INP INN
                         ch1 om op  ch1 dm dp  ch1 om1 op1  ch1 om2 op2  ch2g om1 op1
                         ch2 om op  ch2 dm dp  ch2 om1 op1  ch2 om2 op2  ch3g om1 op1} {
    twin $ch $left $right
}
foreach {ch left right from} {ch1 Q QB om  ch1 qs bs dm  ch2g om2 op2 om1  ch2g QB Q VSS
                              ch2 Q QB om  ch3g om2 op2 om1  ch3g QB Q CLK} {
    twin $ch $left $right $from
}

# a row centred on the axis from a list that mirrors about it; gives the
# row's left and right ends
proc mirrored {kind yb devices} {
    global axis gap
    set span [expr {-$gap}]
    foreach {name w l nf} $devices { set span [expr {$span + [width $l $nf] + $gap}] }
    set x [expr {$axis - $span / 2.0}]
    foreach {name w l nf} $devices {
        set size [width $l $nf]
        mos $name $kind $w $l $nf [expr {$x + $size / 2.0}] $yb
        set x [expr {$x + $size + $gap}]
    }
    return [list [expr {$axis - $span / 2.0}] [expr {$axis + $span / 2.0}]]
}

# even and odd stripes and the gate. The gate of a two-finger device right
# of the axis is taken on its left finger, so that the input pair mirrors.
proc wire {name ch even odd chg input} {
    global dev axis
    src $name $ch.$even
    drn $name $ch.$odd
    set d $dev($name)
    if {[dict get $d nf] % 2 == 0 && [dict get $d x] > $axis} {
        dict set dev($name) x [expr {[dict get $d x] - [dict get $d pitch]}]
        gate $name $chg.$input
        set dev($name) $d
    } else {
        gate $name $chg.$input
    }
}

# row 1: input pair about the tail
lassign [mirrored n $yb1 {
    xd1 1.5 0.6 1  xinp 1.5 0.6 2  xtail 2 0.6 1  xinn 1.5 0.6 2  xd2 1.5 0.6 1
}] left1 right1

wire xd1   ch0 VSS  VSS  ch1g VSS
wire xinp  ch0 tail dm   ch1g INP
wire xtail ch0 VSS  tail ch1g CLK
wire xinn  ch0 tail dp   ch1g INN
wire xd2   ch0 VSS  VSS  ch1g VSS

ptie [expr {$left1 - 1.0}] [expr {$right1 + 1.0}] [expr {$yb1 - 1.0}]
foreach xt [list [expr {$left1 - 0.5}] [expr {$right1 + 0.5}]] { tap $xt [expr {$yb1 - 1.0}] ch0.VSS }

# row 2: latch nmos between dummies, inverters outside
lassign [mirrored n $yb2 {
    xim2n 0.5 0.6 1  xim1n 0.5 0.6 1  xd3 1.5 0.6 1  xnm 1.5 0.6 1
    xnp 1.5 0.6 1  xd4 1.5 0.6 1  xip1n 0.5 0.6 1  xip2n 0.5 0.6 1
}] left2 right2

wire xim2n ch1 VSS om2 ch2g om1
wire xim1n ch1 VSS om1 ch2g om
wire xd3   ch1 VSS VSS ch2g VSS
wire xnm   ch1 dm  om  ch2g op
wire xnp   ch1 op  dp  ch2g om
wire xd4   ch1 VSS VSS ch2g VSS
wire xip1n ch1 op1 VSS ch2g op
wire xip2n ch1 op2 VSS ch2g op1

# row 3: latch pmos and precharge between dummies, inverters outside
lassign [mirrored p $yb3 {
    xim2p 1 0.5 1  xim1p 1 0.5 1  xd5 0.6 0.5 1  xrdm 0.6 0.5 1  xrom 0.6 0.5 1  xpm 1 0.5 1
    xpp 1 0.5 1  xrop 0.6 0.5 1  xrdp 0.6 0.5 1  xd6 0.6 0.5 1  xip1p 1 0.5 1  xip2p 1 0.5 1
}] left3 right3

wire xim2p ch2 VDD om2 ch3g om1
wire xim1p ch2 VDD om1 ch3g om
wire xd5   ch2 VDD VDD ch3g VDD
wire xrdm  ch2 VDD dm  ch3g CLK
wire xrom  ch2 VDD om  ch3g CLK
wire xpm   ch2 VDD om  ch3g op
wire xpp   ch2 op  VDD ch3g om
wire xrop  ch2 op  VDD ch3g CLK
wire xrdp  ch2 dp  VDD ch3g CLK
wire xd6   ch2 VDD VDD ch3g VDD
wire xip1p ch2 op1 VDD ch3g op
wire xip2p ch2 op2 VDD ch3g op1

# spines of metal4 trunks either side, mirrored, then the halves of the sr
# latch; q and qb cross over the top
set spine {
    dm {ch0.dm ch1.dm ch2.dm}
    om {ch1.om ch2g.om ch2.om ch3g.om}
    om1 {ch1.om1 ch2g.om1 ch2.om1 ch3g.om1}
    CLK {ch1g.CLK ch3g.CLK}
    VSS {ch0.VSS ch1g.VSS ch1.VSS ch2g.VSS ch2g.VSS.2}
    VDD {ch2.VDD ch3g.VDD ch3g.VDD.2}
    om2 {ch1.om2 ch2.om2 ch2g.om2 ch3g.om2}
    Q {ch1.Q ch2.Q top.Q}
    QB {ch2g.QB ch3g.QB top.QB}
}
set k 0
foreach {net keys} $spine {
    set offset [expr {$axis - $left3 + 1.0 + $k * $pitch}]
    set twins {}
    set ys {}
    foreach key $keys {
        set twin [string map {.QB .Q .Q .QB .om2 .op2 .om1 .op1 .om .op .dm .dp} $key]
        lappend twins $twin
        lappend ys [lindex [dict get $tracks $key] 0] [lindex [dict get $tracks $twin] 0]
    }
    # both trunks of a pair run to the higher end
    set ytop [lindex [lsort -real $ys] end]
    trunk [expr {$axis - $offset}] $keys $ytop
    trunk [expr {$axis + $offset}] $twins $ytop
    incr k
}
set outer [expr {$axis - $left3 + 1.0 + ($k - 1) * $pitch}]

# inputs out to the supply trunks
reach ch1g.INP [expr {$left3 - 1.0 - 5 * $pitch}]
reach ch1g.INN [expr {$right3 + 1.0 + 5 * $pitch}]

# sr latch halves, each from the spine outwards
proc outwards {kind yb l names side} {
    global axis outer gap
    set x [expr {$outer + 1.5}]
    foreach name $names {
        set size [width $l 1]
        mos $name $kind 1 $l 1 [expr {$axis + $side * ($x + $size / 2.0)}] $yb
        set x [expr {$x + $size + $gap}]
    }
    return [expr {$axis + $side * ($x - $gap)}]
}
set srl2 [outwards n $yb2 0.6 {xqn1 xqn2} -1]
outwards n $yb2 0.6 {xbn1 xbn2} 1
set srl3 [outwards p $yb3 0.5 {xqp1 xqp2} -1]
outwards p $yb3 0.5 {xbp1 xbp2} 1
set srr2 [expr {2 * $axis - $srl2}]
set srr3 [expr {2 * $axis - $srl3}]

wire xqn2 ch1 VSS qs  ch2g QB
wire xqn1 ch1 qs  Q   ch2g om2
wire xbn1 ch1 QB  bs  ch2g op2
wire xbn2 ch1 bs  VSS ch2g Q
wire xqp2 ch2 VDD Q   ch3g QB
wire xqp1 ch2 Q   VDD ch3g om2
wire xbp1 ch2 VDD QB  ch3g op2
wire xbp2 ch2 QB  VDD ch3g Q

# substrate ties under the nmos rows, one well and its tie under the pmos
ptie [expr {$srl2 - 1.0}] [expr {$srr2 + 1.0}] [expr {$yb2 - 1.0}]
foreach xt [list [expr {$srl2 - 0.5}] [expr {$left2 - 0.5}] [expr {$right2 + 0.5}] [expr {$srr2 + 0.5}]] {
    tap $xt [expr {$yb2 - 1.0}] ch1.VSS
}

ntie [expr {$srl3 - 1.0}] [expr {$srr3 + 1.0}] [expr {$yb3 - 1.0}]
foreach xt [list [expr {$srl3 - 0.5}] [expr {$left3 - 0.5}] [expr {$right3 + 0.5}] [expr {$srr3 + 0.5}]] {
    tap $xt [expr {$yb3 - 1.0}] ch2.VDD
}
rect nwell [expr {$srl3 - 2.0}] [expr {$yb3 - 2.0}] [expr {$srr3 + 2.0}] [expr {$yb3 + 2.0}]

# tracks, then a label on every net at its left end
paint_tracks

label_tracks {VDD VSS INP INN CLK Q QB}

write_block comparator
