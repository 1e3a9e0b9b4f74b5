# device sizes: total width, length and the number of parallel devices drawn
array set size {
    XMN1 {0.42 0.15 1}
    XMP1 {0.84 0.15 1}
    XMN2 {1.26 0.15 1}
    XMP2 {3.78 0.15 2}
}

set top gaylux_outbuf
source [file join [file dirname [info script]] draw.tcl]
begin

# rows and channels
# nfets below, pfets above, gates facing into the middle channel
set step 1.2
set xtap -0.8
set wn [expr {max([wof XMN1], [wof XMN2])}]
set wp [expr {max([wof XMP1], [wof XMP2.1])}]
set y [channel nb 0 {VSS Y}]
set nedge [expr {$y + 0.13}]
set y [channel mid [expr {$nedge + $wn + 0.275 + 0.165}] {MID}]
set pedge [expr {$y + $wp + 0.32 + 0.165}]
channel pt [expr {$pedge + 0.13}] {Y VDD}

# first stage, its output taken over the gates in metal3
up XMN1 $nfet 0 $nedge
down XMP1 $pfet 0 $pedge
pair XMN1 XMP1
sd XMN1 left VSS nb
sd XMP1 left VDD pt
set lower [stack XMN1 right]
set upper [stack XMP1 right]
set xm [lindex $lower 0]
m3v $xm [lindex $lower 1] [lindex $upper 1]
via2 $xm [track mid MID $xm]

# output stage
# The nfet stays one device, because two 0.63 um fingers fall 10 % slower. The pfet halves face
# each other at their drains.
up XMN2 $nfet $step $nedge
down XMP2.1 $pfet $step $pedge
down XMP2.2 $pfet [expr {2 * $step}] $pedge
pair XMN2 XMP2.1
gate XMN2 MID mid
gate XMP2.2 MID mid
sd XMN2 left VSS nb
sd XMN2 right Y nb
foreach {inst source drain} {XMP2.1 left right XMP2.2 right left} {
    sd $inst $source VDD pt
    sd $inst $drain Y pt
}
set xy [expr {1.5 * $step}]
riser Y $xy {nb pt}

# substrate and well taps at the input end
tap psd $xtap $nedge [expr {$nedge + $wn}] VSS nb
tap nsd $xtap [expr {$pedge - $wp}] $pedge VDD pt
rect nwell [expr {$xtap - 0.4}] [expr {$pedge - $wp - 0.7}] [expr {2 * $step + 0.75}] [expr {$pedge + 0.5}]

tracks

# ports
pin A metal1 0 [expr {$ty(mid,MID) - 0.35}] 1
pin Y metal3 $xy [expr {$ty(mid,MID) - 0.35}] 2
pin VDD metal2 $xtap $ty(pt,VDD) 3
pin VSS metal2 $xtap $ty(nb,VSS) 4

finish
