# device sizes: total width, length and the number of parallel devices drawn
array set size {
    XLS   {1.49 1 1}
    XLR1  {1.49 1 1}
    XLR2  {1.49 1 1}
    XMCP  {2.5 0.15 2}
    XMCN  {1.26 0.15 2}
    XMT   {3.5 0.15 2}
    XMTF  {3.5 0.15 2}
    XMIS  {7 0.7 2}
    XMIR  {7 0.7 2}
    XMXS  {2 0.35 1}
    XMXR  {2 0.35 1}
    XMNS  {1.5 0.15 1}
    XMNR  {1.5 0.15 1}
    XMKS  {1.5 0.8 1}
    XMKR  {1.5 0.8 1}
    XMRS  {0.5 0.15 1}
    XMRR  {0.5 0.15 1}
    XMRN  {0.5 0.15 1}
    XMRP  {0.5 0.15 1}
    XMEQ  {0.5 0.15 1}
    XMFPC {1.5 0.15 1}
    XMFPF {1.5 0.15 1}
    XMFNC {2 0.15 1}
    XMFNF {2 0.15 1}
    XINB4 {0.42 0.15 1}
    XIPB4 {0.42 0.15 1}
    XONB4 {6.72 0.15 4}
    XOPB4 {6.72 0.15 4}
    XINB3 {0.42 0.15 1}
    XIPB3 {0.42 0.15 1}
    XONB3 {3.36 0.15 2}
    XOPB3 {3.36 0.15 2}
    XINB2 {0.42 0.15 1}
    XIPB2 {0.42 0.15 1}
    XONB2 {1.68 0.15 1}
    XOPB2 {1.68 0.15 1}
    XINB1 {0.42 0.15 1}
    XIPB1 {0.42 0.15 1}
    XONB1 {0.84 0.15 1}
    XOPB1 {0.84 0.15 1}
    XINB0 {0.42 0.15 1}
    XIPB0 {0.42 0.15 1}
    XONB0 {0.42 0.15 1}
    XOPB0 {0.42 0.15 1}
    XINBH {0.42 0.15 1}
    XIPBH {0.42 0.15 1}
    XONBH {0.42 0.15 1}
    XOPBH {0.42 0.15 1}
    XINBQ {0.42 0.15 1}
    XIPBQ {0.42 0.15 1}
    XONBQ {0.42 0.15 1}
    XOPBQ {0.42 0.15 1}
    XU    {0.42 0.21 1}
    XUHS  {0.42 0.24 1}
    XUHR  {0.42 0.15 1}
    XUQS  {0.42 0.195 1}
    XUQR  {0.42 0.15 1}
}

# units per trim bit, outermost group first
set groups {B4 16 B3 8 B2 4 B1 2 B0 1}

set top gaylux_core
source [file join [file dirname [info script]] draw.tcl]
begin

proc half {inst} { expr {([lof $inst] + 0.58) / 2.0} }

# loads
# dummy, reference, signal, reference, dummy, the gates facing down into their own channel;
# the dummies match the reference loads
set size(XLD) $size(XLR1)
set y [channel g0 0 {HALF QUARTER VDD}]
set wl [wof XLR1]
set pl [expr {[lof XLR1] + 1.0}]
set edge [expr {$y + $wl + 0.44}]
set x -2
foreach inst {XLD.1 XLR1 XLS XLR2 XLD.2} {
    down $inst $nfet [expr {$x * $pl}] $edge
    incr x
}
set y [channel c1 [expr {$edge + 0.13}] {VSS REF SIG VDD}]

tie XLD.1 left
sd XLD.1 left VSS c1
sd XLD.1 right VSS c1
gate XLR1 VDD g0
sd XLR1 left REF c1
sd XLR1 right VSS c1
gate XLS VDD g0
sd XLS left SIG c1
sd XLS right VSS c1
gate XLR2 VDD g0
sd XLR2 left VSS c1
sd XLR2 right REF c1
tie XLD.2 right
sd XLD.2 left VSS c1
sd XLD.2 right VSS c1

set tapload [expr {2 * $pl + ([lof XLR1] + 0.58) / 2.0 + 0.4}]
foreach s {-1 1} {
    tap psd [expr {$s * $tapload}] [expr {$edge - $wl}] $edge VSS c1
}

# input quad and tails
# quad halves on a diagonal, gates facing out and sources and drains facing into one channel,
# with the two tail halves between the upper pair halves on a shared well tap and the fast
# tail's halves mirrored below them. The pair sources take the inner stripes, joined straight
# across the channel, so that the drains of the two sides never face each other.
set wq [expr {max([wof XMIS], [wof XMT])}]
set tq [expr {[lof XMT] / 2.0 + 0.145 + 0.7}]
set aq [expr {$tq + ([lof XMT] + 0.58) / 2.0 + 0.45 + ([lof XMIS] + 0.58) / 2.0}]
set edge [expr {$y + 0.32 + 0.165 + $wq}]
set wellbottom [expr {$edge - $wq - 0.5}]
down XMIR.1 $plvt [expr {-$aq}] $edge
down XMTF.1 $pfet [expr {-$tq}] $edge
down XMTF.2 $pfet $tq $edge
down XMIS.1 $plvt $aq $edge
set lowend $edge
set y [channel cm [expr {$edge + 0.13}] {INTS TAIL INTR}]
set edge [expr {$y + 0.13}]
up XMIS.2 $plvt [expr {-$aq}] $edge
up XMT.1 $pfet [expr {-$tq}] $edge
up XMT.2 $pfet $tq $edge
up XMIR.2 $plvt $aq $edge
set top2 [expr {$edge + $wq}]
set xq [expr {$aq + ([lof XMIS] + 0.58) / 2.0}]
set xrs [expr {$xq + 0.3 + 0.36 + [lof XMRS] / 2.0 + 0.29}]
up XMRS $nfet [expr {-$xrs}] [expr {$top2 - [wof XMRS]}]
up XMRR $nfet $xrs [expr {$top2 - [wof XMRR]}]
set welltop [expr {$top2 + 0.5}]

foreach {s lower tail fast} {-1 XMIR.1 XMT.1 XMTF.1 1 XMIS.1 XMT.2 XMTF.2} {
    set inner [expr {$s < 0 ? "right" : "left"}]
    set outer [expr {$s < 0 ? "left" : "right"}]
    set x [lindex [stripe $lower $inner] 0]
    m1v $x $lowend $edge
    via1 $x [track cm TAIL $x]
    set xt [lindex [stripe $tail $outer] 0]
    rect m1 [expr {min($x, $xt) - 0.115}] $edge [expr {max($x, $xt) + 0.115}] [expr {$edge + 0.26}]
    set xf [lindex [stripe $fast $outer] 0]
    rect m1 [expr {min($x, $xf) - 0.115}] [expr {$lowend - 0.26}] [expr {max($x, $xf) + 0.115}] $lowend

    # tail sources joined straight across the channel
    m1v [lindex [stripe $tail $inner] 0] $lowend $edge
}
sd XMIS.1 right INTS cm
sd XMIR.1 left INTR cm

# the upper drains step outward before coming down, since the lower drains of the other
# side rise at their x
foreach {s inst net} {-1 XMIS.2 INTS 1 XMIR.2 INTR} {
    set x [lindex [stripe $inst [expr {$s < 0 ? "left" : "right"}]] 0]
    set xj [expr {$x + $s * 0.415}]
    rect m1 [expr {min($x, $xj) - 0.115}] $edge [expr {max($x, $xj) + 0.115}] [expr {$edge + 0.26}]
    m1v $xj [expr {$edge + 0.26}] [track cm $net $xj]
    via1 $xj $ty(cm,$net)
}

set y [channel c3 [expr {$top2 + 0.32 + 0.165}] {{SIG REF} VDD CLKB {INTS INTR CLKF}}]
gate XMIR.1 REF c1 -0.22
gate XMIS.1 SIG c1 0.22
gate XMIS.2 SIG c3
gate XMIR.2 REF c3

# the tail gate lines step outward, clear of the stripes that the NAND's pfets above drop to
# the VDD and CLKF tracks. They rise past the top of the pair before the step, because a step
# at the gate contacts ran beside the pair's source stripes and added 0.23 fF to TAIL
foreach inst {XMT.1 XMT.2} {
    lassign [pad $inst] xg yg
    set xj [expr {$xg < 0 ? $xg - 0.58 : $xg + 0.58}]
    set yj [expr {$top2 + 0.3}]
    m1v $xg $yg $yj
    rect m1 [expr {min($xj, $xg) - 0.115}] [expr {$yj - 0.115}] [expr {max($xj, $xg) + 0.115}] [expr {$yj + 0.115}]
    m1v $xj $yj [track c3 CLKB $xj]
    via1 $xj $ty(c3,CLKB)
}
gate XMRS CLKB c3
gate XMRR CLKB c3

# integrating-node resets drained straight onto the upper pair drains
foreach {inst side upper} {XMRS right XMIS.2 XMRR left XMIR.2} {
    set x [lindex [stripe $inst $side] 0]
    set xu [lindex [stripe $upper [expr {$side eq "right" ? "left" : "right"}]] 0]
    set yc [lindex $dev($inst) 4]
    rect m1 [expr {min($x, $xu)}] [expr {$yc - 0.13}] [expr {max($x, $xu)}] [expr {$yc + 0.13}]
}

# upper drains up to the integrating tracks in metal3, past the gate contacts
foreach {inst side net} {XMIS.2 left INTS XMIR.2 right INTR} {
    set x [lindex [stripe $inst $side] 0]
    set yv [expr {$top2 - 0.3}]
    via1 $x $yv
    via2 $x $yv
    set yt [track c3 $net $x]
    m3v $x $yv $yt
    via2 $x $yt
}

# tail sources on a well tap between each row's halves; the lower one takes VDD up from the
# load channel, the upper one passes it on to the clock drivers
foreach {a b ch} {XMTF.1 XMTF.2 "" XMT.1 XMT.2 c3} {
    lassign $dev($a) model w l xt yt
    tap nsd 0 [expr {$yt - $w / 2.0}] [expr {$yt + $w / 2.0}] VDD $ch
    foreach {inst side} [list $a right $b left] {
        set x [lindex [stripe $inst $side] 0]
        rect m1 [expr {min($x, 0)}] [expr {$yt - 0.13}] [expr {max($x, 0)}] [expr {$yt + 0.13}]
    }
}
m1v 0 [track c1 VDD 0] [lindex $dev(XMTF.1) 4]
via1 0 $ty(c1,VDD)
rect nwell [expr {-$xq - 0.3}] $wellbottom [expr {$xq + 0.3}] $welltop

# equaliser
# on the axis between the integrating tracks, each stripe one track away, in a strip of
# substrate that splits the well along the channel (each row keeps its own tap)
set yeq $ty(cm,TAIL)
up XMEQ $nfet 0 [expr {$yeq - [wof XMEQ] / 2.0}] 1 0
sd XMEQ left INTS cm
sd XMEQ right INTR cm

# the strip's edges are flush with the wells that the generator draws 0.31 past each row,
# because a step of 0.01 between the two is a spacing error; the taps keep 0.19
cut nwell [expr {-$xq - 0.3}] [expr {$lowend + 0.31}] [expr {$xq + 0.3}] [expr {$edge - 0.31}]

# the gate is a poly strap from the tail gates above, since the upper tap holds the axis in
# metal1; it adds about 1 ps behind CLKB
set yp [expr {$edge - 0.4}]
rect poly -0.075 [expr {$yeq + [wof XMEQ] / 2.0}] 0.075 [expr {$yp + 0.075}]
set xg [lindex $dev(XMT.2) 3]
rect poly [expr {-$xg - 0.075}] [expr {$yp - 0.075}] [expr {$xg + 0.075}] [expr {$yp + 0.075}]
foreach x [list [expr {-$xg}] $xg] {
    rect poly [expr {$x - 0.075}] [expr {$yp - 0.075}] [expr {$x + 0.075}] $edge
}

riser SIG [expr {-$aq - [lof XMIS] / 2.0 - 0.145 - 0.65}] {c1 c3}
riser REF [expr {$aq + [lof XMIS] / 2.0 + 0.145 + 0.65}] {c1 c3}

# cross-coupled pairs, kickback cancellers, clock inverter and the fast clock's NAND, all pfets
# in one well on VDD. The inverter's two halves share their output stripe on the axis, so that
# the outputs see the clock alike (0.4 fF of difference reads as 45 mV of offset) and CLKB
# carries one drain junction instead of two. The NAND's FAST half stands left of the inverter
# and its CLK half right, each a pfet over an nfet on one gate line and each the mirror image
# of the other
set xcp [expr {[lof XMCP] / 2.0 + 0.145}]
set xfc [expr {$xcp + [half XMCP] + 0.3 + [half XMFPC]}]
set xff [expr {-$xfc}]
set xk [expr {$xfc + [half XMFPC] + 0.45 + [half XMKS]}]
set xx [expr {$xk + [half XMKS] + 0.45 + [half XMXS]}]
set xrn [expr {$xfc + [half XMFNC] + 0.45 + [half XMRN]}]
set xw [expr {$xx + [half XMXS] + 0.2}]
set edge [expr {$y + 0.13}]
set prow $edge
set wx [expr {max([wof XMXS], [wof XMCP], [wof XMKS])}]
up XMXS $plvt [expr {-$xx}] $edge
up XMFPF $pfet $xff $edge
up XMCP.1 $pfet [expr {-$xcp}] $edge 1 0
up XMCP.2 $pfet $xcp $edge
up XMFPC $pfet $xfc $edge
up XMXR $plvt $xx $edge

# cancellers with their gates facing the input tracks and the joined source and drain facing
# the clock track
down XMKS $plvt [expr {-$xk}] [expr {$edge + $wx}]
down XMKR $plvt $xk [expr {$edge + $wx}]

# the clock track runs centred between the two outputs. With the NAND beside the inverter the
# earlier nudge of 0.06 towards OUTN put the nominal sample's untrimmed offset at -2.5 mV
# (ss_n40C_1v62) and -2.7 mV (ff_n40C_1v98), against -0.2 and 1.5 mV centred
set y [channel c4 [expr {$edge + $wx + 0.32 + 0.165}] {OUTP CLKB OUTN}]

# the NAND's 2 um nfets reach below the row, their gate contacts under the OUTN track, so
# the row keeps its height
set wn [expr {max([wof XMNS], [wof XMCN], [wof XMRN])}]
set edge [expr {$y + $wn + 0.275 + 0.165}]
down XMNS $nfet [expr {-$xx}] $edge
down XMRN $nfet [expr {-$xrn}] $edge
down XMFNF $nfet $xff $edge
down XMCN.1 $nfet [expr {-$xcp}] $edge 1 0
down XMCN.2 $nfet $xcp $edge
down XMFNC $nfet $xfc $edge
down XMRP $nfet $xrn $edge
down XMNR $nfet $xx $edge

sd XMXS left INTS c3
sd XMCP.2 left CLKB c3
sd XMCP.1 left VDD c3
sd XMCP.2 right VDD c3
sd XMXR right INTR c3
foreach {inst net} {XMKS SIG XMKR REF} {
    gate $inst $net c3 [expr {[lindex $dev($inst) 3] < 0 ? -0.2 : 0.2}]
    lassign [stripe $inst left] xa yend
    lassign [stripe $inst right] xb
    rect m1 [expr {$xa - 0.115}] [expr {$yend - 0.26}] [expr {$xb + 0.115}] $yend
    set x [expr {[lindex $dev($inst) 3] < 0 ? -$xrn : $xrn}]
    m1v $x [expr {$yend - 0.13}] [track c4 CLKB $x]
    via1 $x $ty(c4,CLKB)
}

rect nwell [expr {-$xw}] [expr {$welltop - 0.1}] $xw [expr {$prow + $wx + 0.6}]

pair XMXS XMNS
pair XMCP.2 XMCN.2

# the left halves have no contact of their own: each gate runs on in poly into the right
# half's contact head, so that no second contact faces the output stripe
foreach inst {XMCP XMCN} {
    lassign [pad $inst.2] xh yh
    lassign $dev($inst.1) model w l x y flip
    set yd [expr {$flip ? $y - $w / 2.0 : $y + $w / 2.0}]
    rect poly [expr {$x - 0.075}] $yd [expr {$x + 0.075}] $yh
    rect poly [expr {$x - 0.075}] [expr {$yh - 0.175}] $xh [expr {$yh + 0.175}]
}
pair XMXR XMNR
foreach inst {XMRN XMRP} { gate $inst CLKB c4 }

# inverter output: both drains and the clock track joined by metal3 on the axis
set ys {}
foreach inst {XMCP.2 XMCN.2} {
    lassign [stack $inst left] x yc
    lappend ys $yc
}
m3v 0 {*}$ys
via2 0 [track c4 CLKB 0]

set y [channel c5 [expr {$edge + 0.13}] {VSS}]
sd XMNS left VSS c5
sd XMRN right VSS c5
sd XMFNF left VSS c5
sd XMCN.1 left VSS c5
sd XMCN.2 right VSS c5
sd XMRP left VSS c5
sd XMNR right VSS c5

# fast clock NAND
# gate lines across the output channel as the inverter's, the CLK one tied to the inverter's
# under the clock track, halfway between the outputs
pair XMFPF XMFNF
pair XMFPC XMFNC
rect m1 [expr {$xcp - 0.115}] [expr {$ty(c4,CLKB) - 0.115}] [expr {$xfc + 0.115}] [expr {$ty(c4,CLKB) + 0.115}]

# nfet stack joined over the inverter's nfet, under the VSS track
set ystack [expr {$edge + 0.055}]
foreach {inst side} {XMFNF right XMFNC left} {
    lassign [stripe $inst $side] x end mid
    m1v $x $mid $ystack
    via1 $x $ystack
    lappend xstack $x
}
rect m2 [expr {[lindex $xstack 0] - 0.16}] [expr {$ystack - 0.07}] [expr {[lindex $xstack 1] + 0.16}] [expr {$ystack + 0.07}]

# CLKF: the CLK half's outer drains joined by metal3 down to the CLKF track, and the FAST pfet's
# outer drain by the mirror image of that riser, which ends over the FAST nfet so that the
# outputs see both alike; from the track CLKF drops on the axis to the fast tail's gates, so the
# integrating nodes see it alike
set ys {}
foreach inst {XMFPC XMFNC} {
    lassign [stack $inst right] x yc
    lappend ys $yc
}
m3v $x [track c3 CLKF $x] [lindex $ys end]
via2 $x $ty(c3,CLKF)

lassign [stack XMFPF left] x
m3v $x [track c3 CLKF $x] [lindex $ys end]
via2 $x $ty(c3,CLKF)

sd XMFPF right VDD c3
sd XMFPC left VDD c3

# fast tail gates
set ybar [lindex [pad XMTF.1] 1]
foreach inst {XMTF.1 XMTF.2} { via1 [lindex [pad $inst] 0] $ybar }
rect m2 [expr {[lindex [pad XMTF.1] 0] - 0.16}] [expr {$ybar - 0.07}] [expr {[lindex [pad XMTF.2] 0] + 0.16}] [expr {$ybar + 0.07}]
via2 0 $ybar
m3v 0 $ybar [track c3 CLKF 0]
via2 0 $ty(c3,CLKF)

# FAST comes up from the bottom edge in metal3, midway between the axis and the FAST pfet's
# CLKF riser, and steps across to the gate contact in metal2
lassign [pad XMFPF] xg yg
set xfast [expr {$x / 2.0}]
via1 $xg $yg
via2 $xfast $yg
rect m2 [expr {$xg - 0.19}] [expr {$yg - 0.14}] [expr {$xfast + 0.19}] [expr {$yg + 0.14}]
set yfastend [expr {$ty(g0,HALF) - 0.17}]
m3v $xfast $yfastend $yg

# outputs: drains joined by metal3 risers that run on to the top edge for the lane, the
# output resets joined in metal1 along the top of their row
foreach {s net p n r} {-1 OUTN XMXS XMNS XMRN 1 OUTP XMXR XMNR XMRP} {
    set inner [expr {$s < 0 ? "right" : "left"}]
    set outer [expr {$s < 0 ? "left" : "right"}]
    lassign [stack $p $inner] x1 y1
    lassign [stack $n $inner] x2 y2
    set yt [expr {$ty(c5,VSS) + 0.5}]
    rect m3 [expr {min($x1, $x2) - 0.17}] $y1 [expr {max($x1, $x2) + 0.17}] $yt
    set xm [expr {($x1 + $x2) / 2.0}]
    via2 $xm [track c4 $net $xm]
    set x [lindex [pad [expr {$s < 0 ? "XMXR" : "XMXS"}]] 0]
    via1 $x [track c4 $net $x]
    set xo [lindex [stripe $r $outer] 0]
    rect m1 [expr {min($x2, $xo) - 0.115}] [expr {$edge - 0.26}] [expr {max($x2, $xo) + 0.115}] $edge
}

# trim arrays
# each array is two rows of units on either side of one node wire (s = -1 for INTS, 1 for INTR),
# with every gate contact on the outer side of its row; the drivers sit below, outward of the quad
proc units {s x0 yd0 dir insts} {
    set w [wof XU]
    set yd1 [expr {$yd0 + $w}]
    set cols [list $x0]
    set xc $x0
    foreach inst $insts {
        set l [lof [lindex [split $inst .] 0]]
        set step [expr {max($l + 0.29, 0.48)}]
        set xg [expr {$xc + $step / 2.0}]
        set xc [expr {$xc + $step}]
        lappend cols $xc
        set x [expr {$s * $xg}]
        if {$dir > 0} {
            set yp [expr {$yd1 + 0.27}]
            rect poly [expr {$x - $l / 2.0}] [expr {$yd0 - 0.13}] [expr {$x + $l / 2.0}] $yp
        } else {
            set yp [expr {$yd0 - 0.44}]
            rect poly [expr {$x - $l / 2.0}] [expr {$yp + 0.17}] [expr {$x + $l / 2.0}] [expr {$yd1 + 0.13}]
        }

        # an odd number of grid steps in l (the quarter unit's 0.195) puts the gate's centre
        # between grid points; its contact is snapped to the grid, so that it stays 0.17 square
        set x [expr {round($x * 200) / 200.0}]
        set hp [expr {max(0.135, $l / 2.0)}]
        rect poly [expr {$x - $hp}] [expr {$yp - 0.08}] [expr {$x + $hp}] [expr {$yp + 0.25}]
        rect pc [expr {$x - 0.085}] $yp [expr {$x + 0.085}] [expr {$yp + 0.17}]
        rect mcon [expr {$x - 0.085}] $yp [expr {$x + 0.085}] [expr {$yp + 0.17}]
        rect li [expr {$x - 0.085}] [expr {$yp - 0.085}] [expr {$x + 0.085}] [expr {$yp + 0.255}]
        set ::upad($inst) [list $x [expr {$dir > 0 ? $yp - 0.06 : $yp + 0.23}]]
    }
    rect ndiff [expr {$s * ($x0 - 0.145)}] $yd0 [expr {$s * ($xc + 0.145)}] $yd1
    set ys [expr {$dir > 0 ? $yd0 - 0.25 : $yd1 + 0.25}]
    foreach xc $cols {
        set x [expr {$s * $xc}]
        set c1 [expr {$yd0 + 0.06}]
        set c2 [expr {$yd1 - 0.06}]
        rect ndc [expr {$x - 0.085}] $c1 [expr {$x + 0.085}] $c2
        rect mcon [expr {$x - 0.085}] $c1 [expr {$x + 0.085}] $c2
        rect li [expr {$x - 0.085}] [expr {$c1 - 0.08}] [expr {$x + 0.085}] [expr {$c2 + 0.08}]
        if {$dir > 0} {
            m1v $x $ys [expr {$c2 + 0.03}]
        } else {
            m1v $x [expr {$c1 - 0.03}] $ys
        }
    }
    return [expr {$xc + 0.145}]
}

# unit gate down or up to its bit's track
proc ugate {inst ch net} {
    lassign $::upad($inst) x y
    set yt [track $ch $net $x]
    m1v $x $y $yt
    via1 $x $yt
}

set bits {BH B0 B1 B2 B3 BQ B4}
set wd 0
foreach bit $bits { set wd [expr {max($wd, [wof XON$bit], [wof XIN$bit])}] }
set wu [wof XU]
set ynode $ty(c3,INTS)
set ux [expr {$xw + 0.55}]
set utap [expr {$xq + 0.3 + 1.3 + 0.4}]
set dstep 1.2

set inputs {B4 TRIM4 B3 TRIM3 B2 TRIM2 B1 TRIM1 B0 TRIM0 BH HALF BQ QUARTER}
set ties {B4 VDD B3 VSS B2 VSS B1 VSS B0 VSS}

foreach s {-1 1} {
    set side [expr {$s < 0 ? "S" : "R"}]
    set out [expr {$s < 0 ? "right" : "left"}]
    set in [expr {$s < 0 ? "left" : "right"}]
    set node [expr {$s < 0 ? "INTS" : "INTR"}]

    # units: the B4 group below the node wire with the quarter unit outermost, the rest above
    # with the half unit outermost
    set lower {}
    set upper {}
    set k 0
    foreach {bit count} $groups {
        for {set j 0} {$j < $count} {incr j} {
            incr k
            if {$bit eq "B4"} { lappend lower XU.$side$k } else { lappend upper XU.$side$k }
            set ubit(XU.$side$k) $bit
        }
    }
    lappend lower XUQ$side
    set ubit(XUQ$side) BQ
    set upper [lreverse $upper]
    lappend upper XUH$side
    set ubit(XUH$side) BH
    set ya [expr {$ynode - 0.25 - $wu}]
    set yb [expr {$ynode + 0.25}]
    set end [expr {max([units $s $ux $ya -1 $lower], [units $s $ux $yb 1 $upper])}]
    rect m1 [expr {$s * ($ux - 0.115)}] [expr {$ynode - 0.115}] [expr {$s * ($end - 0.03)}] [expr {$ynode + 0.115}]
    via1 [expr {$s * $ux}] [track c3 $node [expr {$s * $ux}]]

    channel ub$side [expr {$ya - 0.44 - 0.55 - 0.35 - 2 * $pitch}] {VSS GBQ GB4}
    channel ua$side [expr {$yb + $wu + 0.44 + 0.55 - 0.35}] {GB3 GB2 GB1 GB0 GBH VSS}

    # reset source tapped onto the VSS track below the array
    set inst [expr {$s < 0 ? "XMRS" : "XMRR"}]
    lassign $dev($inst) model w l x yc
    set xt [expr {$x + $s * ([lof $inst] / 2.0 + 0.29 + 0.5)}]
    tap psd $xt [expr {$yc - $w / 2.0}] [expr {$yc + $w / 2.0}] VSS ub$side
    rect m1 [lindex [stripe $inst $in] 0] [expr {$yc - 0.13}] $xt [expr {$yc + 0.13}]
    rect m1 [expr {$xt - 0.13}] [expr {$yc - 0.13}] [expr {$xt + 0.13}] $ty(ub$side,VSS)

    foreach inst $lower { ugate $inst ub$side G$ubit($inst) }
    foreach inst $upper { ugate $inst ua$side G$ubit($inst) }
    tap psd [expr {$s * ($end + 0.45)}] $ya [expr {$yb + $wu}] VSS ua$side
    set uend [expr {$end + 0.45}]

    # drivers: for every bit an input inverter and the output inverter, n row below the p row
    set y [channel nh$side [expr {$ty(c1,VDD) + 0.3}] {{GB0 GB1 GB2 GB3 GBQ GB4 GBH} VSS}]
    set nedge [expr {$y + 0.13}]
    set y [channel dg$side [expr {$nedge + $wd + 0.275 + 0.165}] {{BHN B0N B1N B2N B3N BQN B4N} VSS VDD}]
    set pedge [expr {$y + $wd + 0.32 + 0.165}]
    set y [channel pch$side [expr {$pedge + 0.13}] {{GBH GB0 GB1 GB2 GB3 GBQ GB4} VDD}]

    set u [expr {$utap + 0.8}]
    foreach bit [lreverse $bits] {
        # the upper row's lines rise outside the array, the lower row's stay under it
        if {$bit ni {B4 BQ}} { set u [expr {max($u, $uend + 0.5 + 0.22 - $dstep)}] }
        set at($bit) $u
        set u [expr {$u + $dstep * (1 + [lindex [part XON$bit] 2]) + 0.3}]
    }
    set utapout $u
    set utrunk [expr {$utapout + 1.0}]

    foreach bit $bits {
        set u $at($bit)
        set n [lindex [part XON$bit] 2]
        set a XIN$bit.$side
        set b XIP$bit.$side
        up $a $nfet [expr {$s * $u}] $nedge
        down $b $pfet [expr {$s * $u}] $pedge
        pair $a $b
        sd $a $in VSS nh$side
        sd $b $in VDD pch$side
        set lower [stack $a $out]
        set upper [stack $b $out]
        set x [lindex $lower 0]
        m3v $x [lindex $lower 1] [lindex $upper 1]
        via2 $x [track dg$side ${bit}N $x]

        # HALF and QUARTER drop to the bottom channel in metal3 just inside the driver
        if {$bit in {BH BQ}} {
            lassign [pad $a] x yp
            set yp [expr {$yp + 0.1}]
            set xr [expr {$x - $s * 0.9}]
            via1 $x $yp
            rect m2 [expr {min($x, $xr) - 0.19}] [expr {$yp - 0.14}] [expr {max($x, $xr) + 0.19}] [expr {$yp + 0.14}]
            via2 $xr $yp
            set yt [track g0 [dict get $inputs $bit] $xr]
            via2 $xr $yt
            m3v $xr $yt $yp
        } elseif {$s > 0} {
            set x [lindex [pad $a] 0]
            set net [dict get $ties $bit]
            via1 $x [track dg$side $net $x]
        }

        for {set k 1} {$k <= $n} {incr k} {
            set x [expr {$s * ($u + $k * $dstep)}]
            set a XON$bit.$side$k
            set b XOP$bit.$side$k
            up $a $nfet $x $nedge
            down $b $pfet $x $pedge
            pair $a $b
            gate $a ${bit}N dg$side
            sd $a $in VSS nh$side
            sd $b $in VDD pch$side
            sd $a $out G$bit nh$side
            sd $b $out G$bit pch$side
        }
        riser G$bit [lindex [stripe XON$bit.${side}1 $out] 0] [list nh$side pch$side [expr {$bit in {B4 BQ} ? "ub$side" : "ua$side"}]]
    }

    foreach u [list $utap $utapout] {
        tap psd [expr {$s * $u}] $nedge [expr {$nedge + $wd}] VSS nh$side
        tap nsd [expr {$s * $u}] [expr {$pedge - $wd}] $pedge VDD pch$side
    }
    rect nwell [expr {$s * ($utap - 0.4)}] [expr {$pedge - $wd - 0.7}] [expr {$s * ($utapout + 0.4)}] [expr {$pedge + 0.5}]

    # supply trunks, metal3
    riser VSS [expr {$s * $utrunk}] [list c1 c5 nh$side dg$side ub$side ua$side]
    riser VDD [expr {$s * ($utrunk + 0.8)}] [list g0 c1 dg$side pch$side]
}

tracks

# ports and probe labels
set number 0
pin SIG metal2 -1.1 $ty(c1,SIG) [incr number]
pin REF metal2 1.1 $ty(c1,REF) [incr number]
pin CLK metal1 $xcp [expr {($ty(c4,CLKB) + $ty(c4,OUTP)) / 2.0}] [incr number]
pin OUTP metal2 2 $ty(c4,OUTP) [incr number]
pin OUTN metal2 -2 $ty(c4,OUTN) [incr number]
foreach bit {B4 B3 B2 B1 B0 BH BQ} {
    pin [dict get $inputs $bit] metal1 [lindex [pad XIN$bit.S] 0] [expr {($ty(dgS,VSS) + $ty(dgS,VDD)) / 2.0}] [incr number]
}
pin FAST metal3 $xfast [expr {$yfastend + 0.1}] [incr number]
pin VDD metal3 [expr {-$utrunk - 0.8}] $ty(c1,VDD) [incr number]
pin VSS metal3 [expr {-$utrunk}] $ty(c1,VSS) [incr number]
pin INTS metal2 -1.0 $ty(cm,INTS)
pin INTR metal2 1.0 $ty(cm,INTR)
pin TAIL metal2 0 $ty(cm,TAIL)
pin CLKB metal2 0.4 $ty(c3,CLKB)
pin CLKF metal2 0.2 $ty(c3,CLKF)

finish
