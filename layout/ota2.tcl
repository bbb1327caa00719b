# magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/ota2.tcl, from the
# project root, writes build/ota2.gds

set parts ota2_parts
cellname create $parts
source layout/draw.tcl

set x0 15.4
set gap 1.5

# rows and channels
set yb1 8.4
set yb2 [expr {$yb1 + 18.5}]
set yb3 [expr {$yb2 + 17.8}]
set yb4 [expr {$yb3 + 34.1}]
set yb5 [expr {$yb4 + 18.5}]

below ch0 $yb1 {VSS OUTPF nbc OUTP nbias OUTN nref OUTNF pbc csb pdb}
above ch1g [expr {$yb1 + 11.1}] {nbc nbias PD}
below ch1 $yb2 {VSS s1a s1b csb s2a s2b}
above ch2g [expr {$yb2 + 11.1}] {csb}
below ch2 $yb3 {VSS s1a s1b s2a s2b cml cmfb}
above ch3g [expr {$yb3 + 18.3}] {OUTP VCM OUTN topg ccp ccn}
below ch3 $yb4 {VDD pbc IREF nbias nbc csb cml cmfb OUTP topp tail topn OUTN topg pdb}
above ch4g [expr {$yb4 + 11.1}] {pbc IREF cml topg PD pdb}
below ch4 $yb5 {OUTNF tail OUTPF}
above ch5g [expr {$yb5 + 11.1}] {INP INN tail}


# row 1: nmos bias, folded sinks and cascodes
lassign [mosrow n $yb1 {
    xb7 1 6 1  xb5 1.5 0.6 1  xb6 3.3 2 1  xb9 3.3 2 1
    xm5 6 0.6 2  xm3 8 2 6  xm4 8 2 6  xm6 6 0.6 2
    xpdi_n 0.5 0.6 1  xpd_nbias 1 0.6 1  xpd_nbc 1 0.6 1  xpd_csb 1 0.6 1
    xpd_nref 1 0.6 1
}] taps1 end1

src xb7 ch0.VSS;    drn xb7 ch0.nbc;    gate xb7 ch1g.nbc
src xb5 ch0.nref;   drn xb5 ch0.nbias;  gate xb5 ch1g.nbc
src xb6 ch0.VSS;    drn xb6 ch0.nref;   gate xb6 ch1g.nbias
src xb9 ch0.VSS;    drn xb9 ch0.pbc;    gate xb9 ch1g.nbias
src xm5 ch0.OUTPF;  drn xm5 ch0.OUTP;   gate xm5 ch1g.nbc
src xm3 ch0.VSS;    drn xm3 ch0.OUTPF;  gate xm3 ch1g.nbias
src xm4 ch0.VSS;    drn xm4 ch0.OUTNF;  gate xm4 ch1g.nbias
src xm6 ch0.OUTNF;  drn xm6 ch0.OUTN;   gate xm6 ch1g.nbc

src xpdi_n ch0.VSS;     drn xpdi_n ch0.pdb;      gate xpdi_n ch1g.PD
src xpd_nbias ch0.VSS;  drn xpd_nbias ch0.nbias; gate xpd_nbias ch1g.PD
src xpd_nbc ch0.VSS;    drn xpd_nbc ch0.nbc;     gate xpd_nbc ch1g.PD
src xpd_csb ch0.VSS;    drn xpd_csb ch0.csb;     gate xpd_csb ch1g.PD
src xpd_nref ch0.VSS;   drn xpd_nref ch0.nref;   gate xpd_nref ch1g.PD

ptie [expr {$x0 - 1.0}] [expr {$end1 + 1.0}] [expr {$yb1 - 1.0}]
foreach xt $taps1 { tap $xt [expr {$yb1 - 1.0}] ch0.VSS }

# row 2: cmfb tail sinks, the two of each pair either side of the diode
set x $x0
set taps2 {}
foreach name {xc5 xc7 xc9 xc8 xc6} {
    lappend taps2 [expr {$x - $gap / 2.0}]
    set span [width 2 4]
    mos $name n 10 2 4 [expr {$x + $span / 2.0}] $yb2
    set x [expr {$x + $span + $gap}]
    src $name ch1.VSS
    gate $name ch2g.csb
}
set end2 [expr {$x - $gap}]
lappend taps2 [expr {$end2 + $gap / 2.0}]
drn xc5 ch1.s1a
drn xc6 ch1.s1b
drn xc9 ch1.csb
drn xc7 ch1.s2a
drn xc8 ch1.s2b

ptie [expr {$x0 - 1.0}] [expr {$end2 + 1.0}] [expr {$yb2 - 1.0}]
foreach xt $taps2 { tap $xt [expr {$yb2 - 1.0}] ch1.VSS }

# row 3: cmfb sense pairs, every device split in single fingers about one
# centre
set x $x0
set taps3 {}
set sense {
    xc1a s1a cml OUTP  xc3a s2a cml OUTN  xc2a s1b cmfb VCM  xc4a s2b cmfb VCM
    xc4b s2b cmfb VCM  xc2b s1b cmfb VCM  xc3b s2a cml OUTN  xc1b s1a cml OUTP
}
set gap3 1.0
foreach {name source drain input} $sense {
    lappend taps3 [expr {$x - $gap3 / 2.0}]
    set span [width 1 1]
    mos $name n 10 1 1 [expr {$x + $span / 2.0}] $yb3
    set x [expr {$x + $span + $gap3}]
    src $name ch2.$source
    drn $name ch2.$drain
    gate $name ch3g.$input
}
set end3 [expr {$x - $gap3}]
lappend taps3 [expr {$end3 + $gap3 / 2.0}]

ptie [expr {$x0 - 1.0}] [expr {$end3 + 1.0}] [expr {$yb3 - 1.0}]
foreach xt $taps3 { tap $xt [expr {$yb3 - 1.0}] ch2.VSS }

# degeneration resistors, xr1 and xr2 interleaved strip by strip, each
# sixteen 11.875 um segments in series
set seglen 11.875
set strips 32
set rpitch 0.98
set rcx [expr {$end3 + 4.0 + ($strips - 1) * $rpitch / 2.0}]
set rcy [expr {$yb3 + 8.34}]
newcell rdeg
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w 0.5 l $seglen nx $strips bar 0 guard 0 doports 0]]
place rdeg $rcx $rcy

load ota2_parts
set pad [expr {$seglen / 2.0 + 0.24}]

# xr1 takes the even strips and links on metal1, xr2 the odd strips and
# links on metal2 further out, so the links cross without touching
for {set i 0} {$i < $strips / 2 - 1} {incr i} {
    set sign [expr {$i % 2 == 0 ? 1 : -1}]
    set ypad [expr {$rcy + $sign * $pad}]
    set y1 [expr {$ypad + $sign * 0.7}]
    set y2 [expr {$ypad + $sign * 1.4}]
    set xa [strip [expr {2 * $i}]]
    set xb [strip [expr {2 * $i + 2}]]
    rect m1 [expr {$xa - 0.15}] [expr {min($ypad, $y1) - 0.15}] [expr {$xa + 0.15}] [expr {max($ypad, $y1) + 0.15}]
    rect m1 [expr {$xb - 0.15}] [expr {min($ypad, $y1) - 0.15}] [expr {$xb + 0.15}] [expr {max($ypad, $y1) + 0.15}]
    rect m1 [expr {$xa - 0.15}] [expr {$y1 - 0.15}] [expr {$xb + 0.15}] [expr {$y1 + 0.15}]
    set xa [strip [expr {2 * $i + 1}]]
    set xb [strip [expr {2 * $i + 3}]]
    m2 $xa $ypad [expr {$y2 + $sign * 0.1}]
    m2 $xb $ypad [expr {$y2 + $sign * 0.1}]
    rect m2 [expr {$xa - 0.1}] [expr {$y2 - 0.1}] [expr {$xb + 0.1}] [expr {$y2 + 0.1}]
}
# the generator's metal2 on each end is under the minimum area
for {set k 0} {$k < $strips} {incr k} {
    foreach sign {1 -1} {
        set ypad [expr {$rcy + $sign * $pad}]
        rect m2 [expr {[strip $k] - 0.18}] [expr {$ypad - 0.25}] [expr {[strip $k] + 0.18}] [expr {$ypad + 0.25}]
    }
}
set ybot [expr {$rcy - $pad}]
drop [strip 0] $ybot ch2.s1a
drop [strip [expr {$strips - 2}]] $ybot ch2.s1b
drop [strip 1] $ybot ch2.s2a
drop [strip [expr {$strips - 1}]] $ybot ch2.s2b
set endr [expr {[strip [expr {$strips - 1}]] + 0.5}]

# gate resistor and the two nulling resistors, all from cmfb
set x [expr {$endr + 3.0}]
foreach {name w l top} {xrg 2 8 topg  xrz1 1 12 ccp  xrz2 1 12 ccn} {
    newcell $name
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l bar 0 guard 0 doports 0]]
    set rx [expr {$x + $w / 2.0}]
    place $name $rx $rcy
    load ota2_parts
    set half [expr {$l / 2.0 + 0.24}]
    drop $rx [expr {$rcy - $half}] ch2.cmfb
    drop $rx [expr {$rcy + $half}] ch3g.$top
    set x [expr {$x + $w + 3.0}]
}

# row 4: pmos mirrors, cmfb load, top sources and cascodes
lassign [mosrow p $yb4 {
    xb8 1 2.4 1  xb1 10 1 1  xb2 5 1 1  xb3 3.5 1 1  xb4 4 1 1
    xc10 10 2 1  xc11 10 2 1
    xm9 5 0.5 3  xm7 6 1 3  xm0 10 1 6  xm8 6 1 3  xm10 5 0.5 3
    xpdi_p 1 0.5 1  xpd_pbc 1 0.5 1  xpd_cml 1 0.5 1  xpd_topg 1 0.5 1
    xpd_topp 1 0.5 1  xpd_topn 1 0.5 1
}] taps4 end4

src xb8 ch3.VDD;   drn xb8 ch3.pbc;    gate xb8 ch4g.pbc
src xb1 ch3.VDD;   drn xb1 ch3.IREF;   gate xb1 ch4g.IREF
src xb2 ch3.VDD;   drn xb2 ch3.nbias;  gate xb2 ch4g.IREF
src xb3 ch3.VDD;   drn xb3 ch3.nbc;    gate xb3 ch4g.IREF
src xb4 ch3.VDD;   drn xb4 ch3.csb;    gate xb4 ch4g.IREF
src xc10 ch3.VDD;  drn xc10 ch3.cml;   gate xc10 ch4g.cml
src xc11 ch3.VDD;  drn xc11 ch3.cmfb;  gate xc11 ch4g.cml
src xm9 ch3.topp;  drn xm9 ch3.OUTP;   gate xm9 ch4g.pbc
src xm7 ch3.VDD;   drn xm7 ch3.topp;   gate xm7 ch4g.topg
src xm0 ch3.VDD;   drn xm0 ch3.tail;   gate xm0 ch4g.IREF
src xm8 ch3.VDD;   drn xm8 ch3.topn;   gate xm8 ch4g.topg
src xm10 ch3.topn; drn xm10 ch3.OUTN;  gate xm10 ch4g.pbc

src xpdi_p ch3.VDD;    drn xpdi_p ch3.pdb;    gate xpdi_p ch4g.PD
src xpd_pbc ch3.VDD;   drn xpd_pbc ch3.pbc;   gate xpd_pbc ch4g.pdb
src xpd_cml ch3.VDD;   drn xpd_cml ch3.cml;   gate xpd_cml ch4g.pdb
src xpd_topg ch3.VDD;  drn xpd_topg ch3.topg; gate xpd_topg ch4g.pdb
src xpd_topp ch3.VDD;  drn xpd_topp ch3.topp; gate xpd_topp ch4g.pdb
src xpd_topn ch3.VDD;  drn xpd_topn ch3.topn; gate xpd_topn ch4g.pdb

ntie [expr {$x0 - 1.0}] [expr {$end4 + 1.0}] [expr {$yb4 - 1.0}]
foreach xt $taps4 { tap $xt [expr {$yb4 - 1.0}] ch3.VDD }
rect nwell [expr {$x0 - 2.0}] [expr {$yb4 - 2.0}] [expr {$end4 + 2.0}] [expr {$yb4 + 11.0}]

# row 5: input pair, common centroid in the order ABBA with a dummy at each
# end; A is xm1, B is xm2
set x $x0
set taps5 [list [expr {$x - 0.8}]]
set units {dl D xm1a A xm2a B xm2b B xm1b A dr D}
set gap5 0.8
foreach {name role} $units {
    set nf [expr {$role eq "D" ? 2 : 3}]
    set span [width 0.6 $nf]
    mos $name p 10 0.6 $nf [expr {$x + $span / 2.0}] $yb5
    set x [expr {$x + $span + $gap5}]
    src $name ch4.tail
    switch $role {
        A { drn $name ch4.OUTNF; gate $name ch5g.INP }
        B { drn $name ch4.OUTPF; gate $name ch5g.INN }
        D { drn $name ch4.tail;  gate $name ch5g.tail }
    }
}
set end5 [expr {$x - $gap5}]
lappend taps5 [expr {$end5 + 0.8}]

ntie [expr {$x0 - 1.5}] [expr {$end5 + 1.5}] [expr {$yb5 - 1.0}]
foreach xt $taps5 { tap $xt [expr {$yb5 - 1.0}] ch4.tail }
rect nwell [expr {$x0 - 2.5}] [expr {$yb5 - 2.0}] [expr {$end5 + 2.5}] [expr {$yb5 + 11.0}]

# compensation capacitors right of the pair, top plates to the outputs
set cw 14.0
set ycap [expr {$yb5 + 10.0}]
set xcap1 [expr {$end5 + 18.0}]
set xcap2 [expr {$xcap1 + $cw + 8.0}]
foreach {name xc} [list xcc1 $xcap1 xcc2 $xcap2] {
    newcell $name
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cw l $cw doports 0]]
    place $name $xc $ycap
}
load ota2_parts



foreach {end key} [list [plate $xcap1 -1] ch3.OUTP [plate $xcap2 1] ch3.OUTN \
                        [bottom $xcap1] ch3g.ccp [bottom $xcap2] ch3g.ccn] {
    lassign $end x y
    trunk $x [list $key] $y
}

# spine of vertical metal4 trunks left of the rows, with a bias net between
# any two of the outputs and folding nodes, which would otherwise couple
# over the whole height
set spine {
    VSS {ch0.VSS ch1.VSS ch2.VSS}
    OUTPF {ch0.OUTPF ch4.OUTPF}
    nbc {ch0.nbc ch1g.nbc ch3.nbc}
    OUTP {ch0.OUTP ch3g.OUTP ch3.OUTP}
    nbias {ch0.nbias ch1g.nbias ch3.nbias}
    OUTN {ch0.OUTN ch3g.OUTN ch3.OUTN}
    pbc {ch0.pbc ch3.pbc ch4g.pbc}
    OUTNF {ch0.OUTNF ch4.OUTNF}
    csb {ch0.csb ch1.csb ch2g.csb ch3.csb}
    s1a {ch1.s1a ch2.s1a}
    s1b {ch1.s1b ch2.s1b}
    s2a {ch1.s2a ch2.s2a}
    s2b {ch1.s2b ch2.s2b}
    cml {ch2.cml ch3.cml ch4g.cml}
    cmfb {ch2.cmfb ch3.cmfb}
    topg {ch3g.topg ch3.topg ch4g.topg}
    PD {ch1g.PD ch4g.PD}
    pdb {ch0.pdb ch3.pdb ch4g.pdb}
    IREF {ch3.IREF ch4g.IREF}
    tail {ch3.tail ch4.tail ch5g.tail}
}
set xs 1.0
foreach {net keys} $spine {
    trunk $xs $keys
    set xs [expr {$xs + 0.7}]
}

# tracks, then a label on every net at its left end
paint_tracks

label_tracks {VDD VSS INP INN OUTP OUTN VCM IREF PD}

write_block ota2
