# device sizes: total width, length and the number of parallel devices drawn
array set size {
    XMSETN {0.42 0.15 1}
    XMSETP {0.84 0.35 1}
    XMRSTN {0.42 0.15 1}
    XMRSTP {0.84 0.35 1}
    XMQN1  {0.84 0.15 1}
    XMQN2  {0.84 0.15 1}
    XMQP1  {0.84 0.15 1}
    XMQP2  {0.84 0.15 1}
    XMQBN1 {0.84 0.15 1}
    XMQBN2 {0.84 0.15 1}
    XMQBP1 {0.84 0.15 1}
    XMQBP2 {0.84 0.15 1}
}

set top gaylux_srlatch
source [file join [file dirname [info script]] draw.tcl]
begin

# set half on the left (s = -1), reset half on the right as its mirror image; u runs outward from
# the axis: the nand's feedback input, its set or reset input, then the inverter
set uc 0.55
set ub [expr {$uc + 1.05}]
set ua [expr {$ub + 1.35}]
set utap [expr {$ua + 0.87}]
set wn [wof XMQN1]
set wp [wof XMQP1]

# n row, p row and the supply tracks; the outputs cross between the rows at the levels of the
# gate contacts, so the gap holds no channel and every gate line stays short
set y [channel cn 0 {VSS}]
set nedge [expr {$y + 0.13}]
set ngate [expr {$nedge + $wn + 0.275}]
set pgate [expr {$ngate + 0.7}]
set pedge [expr {$pgate + 0.32 + $wp}]
channel cp [expr {$pedge + 0.13}] {VDD}
set nmid [expr {$nedge + $wn / 2.0}]
set pmid [expr {$pedge - $wp / 2.0}]

# q crosses at the nfet contacts, raised 0.05 um so that its via clears the s/d metal below,
# and qb at the pfet contacts
set qlevel [expr {$ngate + 0.05}]

foreach s {-1 1} {
    if {$s < 0} {
        lassign {XMSETN XMSETP XMQN1 XMQP1 XMQN2 XMQP2} na pa nb pb nc pc
        set yx $qlevel
    } else {
        lassign {XMRSTN XMRSTP XMQBN1 XMQBP1 XMQBN2 XMQBP2} na pa nb pb nc pc
        set yx $pgate
    }
    set outer [expr {$s < 0 ? "left" : "right"}]
    set inner [expr {$s < 0 ? "right" : "left"}]

    up $na $nfet [expr {$s * $ua}] $nedge
    down $pa $plvt [expr {$s * $ua}] $pedge
    up $nb $nfet [expr {$s * $ub}] $nedge
    down $pb $pfet [expr {$s * $ub}] $pedge
    up $nc $nfet [expr {$s * $uc}] $nedge
    down $pc $pfet [expr {$s * $uc}] $pedge
    foreach {n p} [list $na $pa $nb $pb $nc $pc] { pair $n $p }
    sd $na $outer VSS cn
    sd $pa $outer VDD cp
    sd $nc $inner VSS cn
    sd $pb $outer VDD cp
    sd $pc $inner VDD cp

    # inverter output, metal1 only: both drains out to a column beside the nand, then across
    # to the nand's gate line
    set x [expr {$s * ($ub + 0.65)}]
    set yn [lindex $dev($na) 4]
    foreach {inst yc} [list $na $yn $pa $pmid] {
        rect m1 [lindex [stripe $inst $inner] 0] [expr {$yc - 0.13}] $x [expr {$yc + 0.13}]
    }
    m1v $x [expr {$yn - 0.13}] [expr {$pmid + 0.13}]
    set yb [expr {($ngate + $pgate) / 2.0}]
    rect m1 $x [expr {$yb - 0.09}] [expr {$s * $ub}] [expr {$yb + 0.09}]

    # nand, the series node and the parallel drains strapped between the columns
    foreach {a b} [list $nb $nc $pb $pc] {
        set yc [lindex $dev($a) 4]
        rect m1 [lindex [stripe $a $inner] 0] [expr {$yc - 0.16}] [lindex [stripe $b $outer] 0] [expr {$yc + 0.16}]
    }

    # nand output gathered on metal2, across on metal3 to the other nand's gate contact
    set xn [expr {$s * ($ub + 0.22)}]
    set xp [expr {$s * ($ub + $uc) / 2.0}]
    foreach {x yc} [list $xn $nmid $xp $pmid] {
        via1 $x $yc
        rect m2 [expr {$x - 0.07}] $yc [expr {$x + 0.07}] [expr {$yx + ($yc < $yx ? 0.07 : -0.07)}]
    }
    rect m2 [expr {$xn - $s * 0.07}] [expr {$yx - 0.07}] [expr {$xp + $s * 0.07}] [expr {$yx + 0.07}]
    via2 $xp $yx
    set xg [expr {-$s * $uc}]
    rect m3 $xp [expr {$yx - 0.17}] $xg [expr {$yx + 0.17}]
    via1 $xg $yx
    via2 $xg $yx

    # taps outside the inverter
    set x [expr {$s * $utap}]
    tap psd $x $nedge [expr {$nedge + $wn}] VSS cn
    tap nsd $x [expr {$pedge - $wp}] $pedge VDD cp
}
rect nwell [expr {-$utap - 0.4}] [expr {$pedge - $wp - 0.7}] [expr {$utap + 0.4}] [expr {$pedge + 0.5}]

tracks

# ports
set yin [expr {($ngate + $pgate) / 2.0}]
pin SETP metal1 [expr {-$ua}] $yin 1
pin RSTP metal1 $ua $yin 2
pin Q metal3 0 $qlevel 3
pin VDD metal2 0 $ty(cp,VDD) 4
pin VSS metal2 0 $ty(cn,VSS) 5

finish
