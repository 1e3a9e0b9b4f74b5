# layout helpers shared by the block scripts; a script sets top and size, sources this file,
# draws, and ends with finish

set gds [expr {[info exists env(GDS)] ? $env(GDS) : "build/gds/$top.gds"}]
set lef [expr {[info exists env(LEF)] ? $env(LEF) : "build/lef/$top.lef"}]

# track pitch in every routing channel
set pitch 0.5

# geometry helpers, in um
proc i {v} { expr {round($v * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc cut {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    erase $layer
}

proc m1v {x y1 y2 {half 0.115}} { rect m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }
proc m3v {x y1 y2} { rect m3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2 }

# devices
# every device is a kit generator cell, drawn once per size and placed by its centre;
# nf=1 cells carry their gate contact on top only, so that the other side is free for the s/d wires,
# or none at all where the gate is joined in poly
proc devcell {model w l nf {contact 1}} {
    set name [string map {. p} "${::top}_[string range $model 14 end]_w${w}_l${l}"]
    if {$nf > 1} { append name _nf$nf }
    if {!$contact} { append name _nc }
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        box values 0 0 0 0
        set params [dict merge [sky130::${model}_defaults] [list w $w l $l nf $nf guard 0]]
        if {$nf == 1} { dict set params botc 0 }
        if {!$contact} { dict set params topc 0 }
        sky130::${model}_draw $params

        # the generator centres the bounding box, so a one-sided gate contact moves the
        # channel off the origin; the offset is read back from the gate layer
        box values -4000 -4000 4000 4000
        select area [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_lvt pfetlvt} [string range $model 14 end]]
        lassign [select bbox] x1 y1 x2 y2
        select clear
        set ::centre($name) [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
        load $::top
    }
    return $name
}

proc place {inst model w l x y {flip 0} {nf 1} {contact 1}} {
    set cell [devcell $model $w $l $nf $contact]
    lassign $::centre($cell) dx dy
    set x0 [expr {$x - $dx}]
    set y0 [expr {$flip ? $y + $dy : $y - $dy}]
    box values [i $x0] [i $y0] [i $x0] [i $y0]
    if {$flip} {
        getcell $cell v child 0 0
    } else {
        getcell $cell child 0 0
    }
    set ::dev($inst) [list $model $w $l $x $y $flip $nf]
}

proc gap {model} { expr {[string match *pfet* $model] ? 0.32 : 0.275} }

# gate contact centre of a one-finger device
proc pad {inst} {
    lassign $::dev($inst) model w l x y flip
    set d [expr {$w / 2.0 + [gap $model]}]
    list $x [expr {$flip ? $y - $d : $y + $d}]
}

# s/d stripe of a one-finger device: x, and the y of its end on the s/d side
proc stripe {inst side} {
    lassign $::dev($inst) model w l x y flip
    set c [expr {$l / 2.0 + 0.145}]
    set xs [expr {$side eq "left" ? $x - $c : $x + $c}]
    list $xs [expr {$flip ? $y + $w / 2.0 : $y - $w / 2.0}] $y
}

# routing channels: horizontal metal2 tracks at a fixed pitch, one per net
# (a sublist shares one level among nets that never overlap)
proc channel {name y0 nets} {
    set k 0
    foreach level $nets {
        foreach net $level { set ::ty($name,$net) [expr {$y0 + 0.35 + $::pitch * $k}] }
        incr k
    }
    expr {$y0 + 0.2 + $::pitch * $k}
}

proc track {name net x} {
    lappend ::tx($name,$net) $x
    set ::ty($name,$net)
}

proc tracks {} {
    foreach key [array names ::tx] {
        set xs [lsort -real $::tx($key)]
        set y $::ty($key)
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.07}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.07}]

        # via pads closer than the metal2 spacing are joined at full height
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.7} { rect m2 $a [expr {$y - 0.14}] $b [expr {$y + 0.14}] }
        }
    }
}

# s/d stripe down (or up) to its net's track
proc sd {inst side net ch} {
    lassign [stripe $inst $side] x end mid
    set y [track $ch $net $x]
    m1v $x $mid $y
    via1 $x $y
}

# gate contact to its net's track, dx moves the wire within a wide contact
proc gate {inst net ch {dx 0}} {
    lassign [pad $inst] x y
    set x [expr {$x + $dx}]
    set yt [track $ch $net $x]
    m1v $x $y $yt
    via1 $x $yt
}

# two gate contacts facing each other, joined straight
proc pair {a b} {
    lassign [pad $a] x ya
    lassign [pad $b] x yb
    m1v $x $ya $yb
}

# gate contact tied to one of its own s/d stripes
proc tie {inst side} {
    lassign $::dev($inst) model w l x y
    lassign [pad $inst] xg yg
    lassign [stripe $inst $side] xs
    set near [expr {$yg < $y ? $y - $w / 2.0 + 0.1 : $y + $w / 2.0 - 0.1}]
    rect m1 [expr {$xs < $xg ? $xs - 0.115 : $xs + 0.115}] $yg $xg $near
}

# metal3 riser joining one net's tracks in several channels
proc riser {net x chs} {
    set ys {}
    foreach ch $chs {
        set y [track $ch $net $x]
        via2 $x $y
        lappend ys $y
    }
    set ys [lsort -real $ys]
    m3v $x [lindex $ys 0] [lindex $ys end]
}

# via stack on a s/d stripe, for a metal3 wire over the device
proc stack {inst side} {
    lassign [stripe $inst $side] x end mid
    via1 $x $mid
    via2 $x $mid
    list $x $mid
}

# vertical tap stripe (psd for the substrate, nsd for a well), tied down to a track
proc tap {kind x y1 y2 net ch} {
    rect $kind [expr {$x - 0.085}] [expr {$y1 - 0.12}] [expr {$x + 0.085}] [expr {$y2 + 0.12}]
    rect [expr {$kind eq "psd" ? "psc" : "nsc"}] [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect m1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] [expr {$y2 + 0.06}]
    if {$ch ne ""} {
        set y [track $ch $net $x]
        m1v $x [expr {($y1 + $y2) / 2.0}] $y
        via1 $x $y
    }
}

# a drawn instance is named after its schematic instance, with a suffix after the dot
proc part {inst} {
    lassign $::size([lindex [split $inst .] 0]) w l n
    list [format %g [expr {double($w) / $n}]] $l $n
}

proc wof {inst} { lindex [part $inst] 0 }
proc lof {inst} { lindex [part $inst] 1 }

# row placement by the edge on the s/d side
proc up {inst model x edge args} {
    lassign [part $inst] w l
    place $inst $model $w $l $x [expr {$edge + $w / 2.0}] 0 {*}$args
}

proc down {inst model x edge args} {
    lassign [part $inst] w l
    place $inst $model $w $l $x [expr {$edge - $w / 2.0}] 1 {*}$args
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

# ports: a small label on metal, numbered in schematic order
proc pin {name layer x y {number 0}} {
    box values [i [expr {$x - 0.05}]] [i [expr {$y - 0.05}]] [i [expr {$x + 0.05}]] [i [expr {$y + 0.05}]]
    label $name FreeSans 0 0 0 0 c $layer
    if {$number} { port make $number }
}

proc begin {} {
    units internal
    snap internal
    load $::top
    box values 0 0 0 0
}

# GDS and LEF; the LEF keeps every pin's own metal and covers the rest with obstructions
proc finish {} {
    gds write $::gds
    lef write $::lef -hide
    quit -noprompt
}
