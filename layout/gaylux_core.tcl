# device sizes: total width, length and the number of parallel devices drawn
array set size {
    XLS   {1.49 1 1}
    XLR1  {1.49 1 1}
    XLR2  {1.49 1 1}
    XMCP  {2.5 0.15 1}
    XMCN  {1.25 0.15 1}
    XMT   {3.5 0.15 2}
    XMIS  {8 0.8 2}
    XMIR  {8 0.8 2}
    XMXS  {2 0.35 1}
    XMXR  {2 0.35 1}
    XMNS  {1.5 0.15 1}
    XMNR  {1.5 0.15 1}
    XMKS  {2 0.8 1}
    XMKR  {2 0.8 1}
    XMRS  {0.5 0.15 1}
    XMRR  {0.5 0.15 1}
    XMRN  {0.5 0.15 1}
    XMRP  {0.5 0.15 1}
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
    XU    {0.42 0.24 1}
    XUH   {0.42 0.15 1}
}

# units per trim bit, outermost group first
set groups {B4 16 B3 8 B2 4 B1 2 B0 1}

set top gaylux_core
source [file join [file dirname [info script]] draw.tcl]
begin

# loads
# dummy, reference, signal, reference, dummy, the gates facing down into their own channel;
# the dummies match the reference loads
set size(XLD) $size(XLR1)
set y [channel g0 0 {VDD}]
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

# input quad, tail and kickback cancellers
# quad halves on a diagonal, with the gates facing out and the sources and drains facing into one
# channel. The lower row's sources take the bottom track and the upper row's the top one, because
# a drain stripe from each row lands at the same x.
set wq [expr {max([wof XMIS], [wof XMT])}]
set aq [expr {([lof XMIS] + 0.58 + 0.6) / 2.0}]
set tq [expr {$aq + ([lof XMIS] + 0.58) / 2.0 + 0.45 + ([lof XMT] + 0.58) / 2.0}]
set tk [expr {$tq + ([lof XMT] + 0.58) / 2.0 + 0.45 + ([lof XMKS] + 0.58) / 2.0}]
set tapquad [expr {$tk + ([lof XMKS] + 0.58) / 2.0 + 0.4}]
set edge [expr {$y + 0.32 + 0.165 + $wq}]
set wellbottom [expr {$edge - $wq - 0.5}]
down XMIS.1 $plvt [expr {-$aq}] $edge
down XMIR.1 $plvt $aq $edge
set y [channel cm [expr {$edge + 0.13}] {TAILB INTS INTR TAIL}]
set edge [expr {$y + 0.13}]
up XMT.1 $pfet [expr {-$tq}] $edge
up XMIR.2 $plvt [expr {-$aq}] $edge
up XMIS.2 $plvt $aq $edge
up XMT.2 $pfet $tq $edge
set top2 [expr {$edge + $wq}]
up XMKR $plvt [expr {-$tk}] [expr {$top2 - [wof XMKR]}]
up XMKS $plvt $tk [expr {$top2 - [wof XMKS]}]
set welltop [expr {$top2 + 0.5}]

sd XMIS.1 left TAILB cm
sd XMIS.1 right INTS cm
sd XMIR.1 left INTR cm
sd XMIR.1 right TAILB cm
sd XMT.1 right TAIL cm
sd XMIR.2 left INTR cm
sd XMIR.2 right TAIL cm
sd XMIS.2 left TAIL cm
sd XMIS.2 right INTS cm
sd XMT.2 left TAIL cm
m1v 0 [track cm TAILB 0] [track cm TAIL 0]
via1 0 $ty(cm,TAILB)
via1 0 $ty(cm,TAIL)

set y [channel c3 [expr {$top2 + 0.32 + 0.165}] {{SIG REF} CLKB VDD {INTS INTR} {OUTN OUTP}}]
gate XMIS.1 SIG c1 -0.22
gate XMIR.1 REF c1 0.22
gate XMIR.2 REF c3
gate XMIS.2 SIG c3
gate XMT.1 CLKB c3
gate XMT.2 CLKB c3

# cancellers, source and drain joined over the channel and taken straight up to the clock track
foreach {inst net} {XMKR REF XMKS SIG} {
    gate $inst $net c3
    lassign $dev($inst) model w l x yc
    rect m1 [lindex [stripe $inst left] 0] [expr {$yc - 0.13}] [lindex [stripe $inst right] 0] [expr {$yc + 0.13}]
    via1 $x $yc
    via2 $x $yc
    set yt [track c3 CLKB $x]
    m3v $x $yc $yt
    via2 $x $yt
}

# tail sources strapped out to the well taps in metal1, under the cancellers
foreach {s inst side} {-1 XMT.1 left 1 XMT.2 right} {
    set x [expr {$s * $tapquad}]
    tap nsd $x [expr {$wellbottom + 0.5}] [expr {$welltop - 0.5}] VDD c1
    lassign $dev($inst) model w l xt yt
    rect m1 [lindex [stripe $inst $side] 0] [expr {$yt - 0.13}] $x [expr {$yt + 0.13}]
    m1v $x [expr {$welltop - 0.5}] [track c3 VDD $x]
    via1 $x $ty(c3,VDD)
}
rect nwell [expr {-$tapquad - 0.3}] $wellbottom [expr {$tapquad + 0.3}] $welltop

# cross-coupled pairs and clock inverter, all three pfets in one well on VDD
set xx 3.2
set edge [expr {$y + 0.13}]
set wx [expr {max([wof XMXS], [wof XMCP])}]
up XMXS $plvt [expr {-$xx}] $edge
up XMCP $pfet 0 $edge
up XMXR $plvt $xx $edge

# integrating-node resets beside the cross pfets, so that INTS and INTR stay below the outputs
up XMRS $nfet -5.1 $edge
up XMRR $nfet 5.1 $edge

# the clock track runs between the two outputs, since a track beside one of them alone
# left 0.43 fF more coupling on it
set y [channel c4 [expr {$edge + $wx + 0.32 + 0.165}] {OUTP CLKB OUTN}]
set wn [expr {max([wof XMNS], [wof XMCN], [wof XMRS])}]
set edge [expr {$y + $wn + 0.275 + 0.165}]
down XMNS $nfet [expr {-$xx}] $edge
down XMRN $nfet -1.6 $edge
down XMCN $nfet 0 $edge
down XMRP $nfet 1.6 $edge
down XMNR $nfet $xx $edge

sd XMXS left INTS c3
sd XMXS right OUTN c3
sd XMCP left CLKB c3
sd XMCP right VDD c3
sd XMXR left OUTP c3
sd XMXR right INTR c3
sd XMRS right INTS c3
sd XMRR left INTR c3

# well taps on the outer sides, down to the VDD track; the well reaches down to the quad's
foreach {inst s} {XMXS -1 XMXR 1} {
    lassign $dev($inst) model w l x yc
    set xt [expr {$x + $s * (($l + 0.58) / 2.0 + 0.4)}]
    tap nsd $xt [expr {$yc - $w / 2.0}] [expr {$yc + $w / 2.0}] VDD c3
}
lassign $dev(XMXR) model w l x yc
set xw [expr {$x + ($l + 0.58) / 2.0 + 0.7}]
rect nwell [expr {-$xw}] [expr {$welltop - 0.1}] $xw [expr {$yc + $w / 2.0 + 0.3}]

pair XMXS XMNS
pair XMCP XMCN
pair XMXR XMNR
foreach {inst net} {XMXS OUTP XMXR OUTN} {
    set x [lindex [pad $inst] 0]
    via1 $x [track c4 $net $x]
}
foreach inst {XMRS XMRN XMRP XMRR} { gate $inst CLKB c4 }

# inverter output: both drains and the reset track joined by one metal1 column
set xc -0.75
foreach inst {XMCP XMCN} {
    set yc [lindex $dev($inst) 4]
    rect m1 [lindex [stripe $inst left] 0] [expr {$yc - 0.13}] $xc [expr {$yc + 0.13}]
}
m1v $xc [lindex $dev(XMCP) 4] [lindex $dev(XMCN) 4]
via1 $xc [track c4 CLKB $xc]

# a mirror of that column on the other side, because the outputs must couple to the clock
# alike: 0.4 fF of difference reads as 45 mV of offset
m1v [expr {-$xc}] [lindex $dev(XMCP) 4] [lindex $dev(XMCN) 4]
via1 [expr {-$xc}] [track c4 CLKB [expr {-$xc}]]

set y [channel c5 [expr {$edge + 0.13}] {{OUTN CLKB OUTP} VSS}]
sd XMNS left VSS c5
sd XMNS right OUTN c5
sd XMRN left VSS c5
sd XMRN right OUTN c5
sd XMCN right VSS c5
sd XMRP left OUTP c5
sd XMRP right VSS c5
sd XMNR left OUTP c5
sd XMNR right VSS c5
foreach {s inst} {-1 XMRS 1 XMRR} {
    set x [expr {$s * 5.8}]
    tap psd $x [expr {$edge - $wn}] $edge VSS c5
    set yc [lindex $dev($inst) 4]
    rect m1 [lindex [stripe $inst [expr {$s < 0 ? "left" : "right"}]] 0] [expr {$yc - 0.13}] $x [expr {$yc + 0.13}]
    m1v $x $yc [expr {$edge - $wn}]
}

riser SIG [expr {$aq + ([lof XMIS] + 0.58) / 2.0 + 0.225}] {c1 c3}
riser REF [expr {-$aq - ([lof XMIS] + 0.58) / 2.0 - 0.225}] {c1 c3}
riser OUTN -4.0 {c3 c4 c5}
riser OUTP 4.0 {c3 c4 c5}

# trim arrays
# drawn once for each side as mirror images (s = -1 for INTS, 1 for INTR), u runs outward from the axis.
# The unit rows sit level with the INTS track of the quad channel.
set units 0
foreach {bit count} $groups { incr units $count }
set bits {BH B0 B1 B2 B3 B4}
set wu [wof XU]
# finger pitch of the generator: gate length plus one contact row
set ustep [expr {[lof XU] + 0.29}]
set uriser [expr {$tk + 0.7}]
set uhalf [expr {$tapquad + 1.3}]
set uinner [expr {$uhalf + 1.55}]
set ucentre [expr {$uinner + ($units - 1) / 2.0 * $ustep}]
set uouter [expr {$uinner + ($units - 1) * $ustep}]
set wd 0
foreach bit $bits { set wd [expr {max($wd, [wof XON$bit], [wof XIN$bit])}] }

set yu $ty(cm,INTS)
foreach side {S R} {
    set ty(un$side,[expr {$side eq "S" ? "INTS" : "INTR"}]) $yu
    channel bch$side [expr {$yu - $wu / 2.0 - 0.44 - 0.2 - $pitch * 5}] {GB0 GB1 GB2 GB3 GB4}
    set y [channel nl$side [expr {$yu + $wu / 2.0 + 0.44}] {GBH GB1 GB2 GB3 GB4}]
    set y [channel nh$side $y {GB0 GB1 GB2 GB3 GB4 GBH VSS}]
    set nedge [expr {$y + 0.13}]
    set y [channel dg$side [expr {$nedge + $wd + 0.275 + 0.165}] {{BHN B0N B1N B2N B3N B4N} VSS VDD}]
    set pedge [expr {$y + $wd + 0.32 + 0.165}]
    set y [channel pch$side [expr {$pedge + 0.13}] {{GBH GB0 GB1 GB2 GB3 GB4} VDD}]
}

# drivers: for every bit an input inverter and the output inverter, n row below the p row
set dstep 1.2
set utap [expr {$uhalf + 0.4}]
set u [expr {$utap + 0.8}]
foreach bit $bits {
    set at($bit) $u
    set u [expr {$u + $dstep * (1 + [lindex [part XON$bit] 2]) + 0.3}]
}
set utapout [expr {max($u, $uouter + 3.5)}]
set utrunk [expr {$utapout + 1.0}]

set inputs {B4 TRIM4 B3 TRIM3 B2 TRIM2 B1 TRIM1 B0 TRIM0 BH HALF}
set ties {B4 VDD B3 VSS B2 VSS B1 VSS B0 VSS BH VSS}

foreach s {-1 1} {
    set side [expr {$s < 0 ? "S" : "R"}]
    set out [expr {$s < 0 ? "right" : "left"}]
    set in [expr {$s < 0 ? "left" : "right"}]
    set node [expr {$s < 0 ? "INTS" : "INTR"}]

    # units: one shared diffusion, gate contacts alternate below (even fingers) and above (odd);
    # every finger keeps a gate wire of its own, so each unit extracts as a device of its own
    place XU.$side $nfet $wu [lof XU] [expr {$s * $ucentre}] $yu 0 $units
    set finger 0
    set d [expr {$wu / 2.0 + 0.275}]
    foreach {bit count} $groups {
        for {set k 0} {$k < $count} {incr k} {
            set xg [expr {$s * ($uouter - $finger * $ustep)}]
            if {$finger % 2 == 0} {
                set yt [track bch$side G$bit $xg]
                m1v $xg [expr {$yu - $d}] $yt
            } else {
                set yt [track nl$side G$bit $xg]
                m1v $xg [expr {$yu + $d}] $yt
            }
            via1 $xg $yt
            incr finger
        }
    }
    set xs [expr {$s * ($uinner - $ustep / 2.0)}]
    rect m1 $xs [expr {$yu - 0.13}] [expr {$s * ($uouter + $ustep / 2.0)}] [expr {$yu + 0.13}]
    track un$side $node $xs
    via1 $xs $yu
    up XUH.$side $nfet [expr {$s * $uhalf}] [expr {$yu - [wof XUH] / 2.0}]
    gate XUH.$side GBH nl$side
    foreach k {left right} {
        set xs [lindex [stripe XUH.$side $k] 0]
        track un$side $node $xs
        via1 $xs $yu
    }
    riser $node [expr {$s * $uriser}] [list un$side cm c3]

    # bit lines from the contacts below the units to the tracks above, outside the diffusion
    set k 0
    foreach bit {B1 B2 B3 B4} {
        set x [expr {$s * ($uouter + 1.2 + 0.6 * $k)}]
        foreach ch {bch nl nh} { via1 $x [track $ch$side G$bit $x] }
        m1v $x $ty(bch$side,G$bit) $ty(nh$side,G$bit)
        incr k
    }
    foreach {x net chs} [list [expr {$s * ($uhalf + 0.765)}] GB0 {bch nh} [expr {$s * ($uhalf - 0.75)}] GBH {nl nh}] {
        foreach ch $chs { via1 $x [track $ch$side $net $x] }
        m1v $x $ty([lindex $chs 0]$side,$net) $ty([lindex $chs 1]$side,$net)
    }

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

        if {$s > 0} {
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
        riser G$bit [lindex [stripe XON$bit.${side}1 $out] 0] [list nh$side pch$side]
    }

    foreach u [list $utap $utapout] {
        tap psd [expr {$s * $u}] $nedge [expr {$nedge + $wd}] VSS nh$side
        tap nsd [expr {$s * $u}] [expr {$pedge - $wd}] $pedge VDD pch$side
    }
    rect nwell [expr {$s * ($utap - 0.4)}] [expr {$pedge - $wd - 0.7}] [expr {$s * ($utapout + 0.4)}] [expr {$pedge + 0.5}]

    # supply trunks, metal3
    riser VSS [expr {$s * $utrunk}] [list c1 c5 nh$side dg$side]
    riser VDD [expr {$s * ($utrunk + 0.8)}] [list g0 c1 dg$side pch$side]
}

tracks

# ports and probe labels
set number 0
pin SIG metal2 -1.1 $ty(c1,SIG) [incr number]
pin REF metal2 1.1 $ty(c1,REF) [incr number]
pin CLK metal1 0 [expr {($ty(c4,CLKB) + $ty(c4,OUTP)) / 2.0}] [incr number]
pin OUTP metal2 2 $ty(c4,OUTP) [incr number]
pin OUTN metal2 -2 $ty(c4,OUTN) [incr number]
foreach bit {B4 B3 B2 B1 B0 BH} {
    pin [dict get $inputs $bit] metal1 [lindex [pad XIN$bit.S] 0] [expr {($ty(dgS,VSS) + $ty(dgS,VDD)) / 2.0}] [incr number]
}
pin VDD metal3 [expr {-$utrunk - 0.8}] $ty(c1,VDD) [incr number]
pin VSS metal3 [expr {-$utrunk}] $ty(c1,VSS) [incr number]
pin INTS metal2 -2.0 $ty(cm,INTS)
pin INTR metal2 2.0 $ty(cm,INTR)
pin TAIL metal2 0 $ty(cm,TAIL)
pin CLKB metal2 1.0 $ty(c3,CLKB)

finish
