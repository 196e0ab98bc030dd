source layout/views.tcl

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# wires are 0.3 um wide, vias 0.2 um, and every landing pad is 0.4 um for the metal area rule
proc m2v {x y1 y2} {rect metal2 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]}
proc m3h {y x1 x2} {rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]}
proc m3v {x y1 y2} {rect metal3 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]}
proc m4v {x y1 y2} {rect metal4 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]}

proc via2 {x y} {square metal3 $x $y 0.4; square via2 $x $y 0.2}
proc via3 {x y} {square metal3 $x $y 0.4; square metal4 $x $y 0.4; square via3 $x $y 0.2}
proc via4 {x y} {square metal4 $x $y 0.4; square metal5 $x $y 0.4; square via4 $x $y 0.2}

# from a gate pad up to metal3; thin gates have only metal1 on the pad, so metal2 is offset away from the stripes
proc gatevia {x y {thin {}}} {
    if {$thin ne {}} {
        set away [expr {$thin eq "up" ? 0.145 : -0.145}]
        square via1 $x $y 0.2
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25 + $away}] [expr {$x + 0.15}] [expr {$y + 0.25 + $away}]
    }
    via2 $x $y
}

proc lift {x y {thin {}}} {
    gatevia $x $y $thin
    via3 $x $y
}

# from the tap strip's metal1 up to metal4
proc tap {x y} {
    square metal2 $x $y 0.4
    square via1 $x $y 0.2
    via2 $x $y
    via3 $x $y
}

proc riser {x y1 y2} {
    via3 $x $y1
    via3 $x $y2
    m4v $x $y1 $y2
}

# device placement with its cell origin at (x, y)
proc place {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set bounds [box values]
    set halfwidth [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
    set halfheight [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
    move to [um [expr {$x - $halfwidth}]] [um [expr {$y - $halfheight}]]
    select clear
}

# the 0.5 um gate pads are too small for metal2, so those devices get no gate via and are lifted from metal1
proc fet {name type w l nf x y} {
    global device
    set device($name) [list $w $l $nf $x $y]
    if {$l < 1} {
        place $name sg13_lv_$type $x $y w $w l $l nf $nf viagate 0
        gatebar $name top
        gatebar $name bottom
    } else {
        place $name sg13_lv_$type $x $y w $w l $l nf $nf
    }
}

proc stripe {name index} {
    global device
    lassign $device($name) w l nf x y
    return [expr {$x + ($index - $nf / 2.0) * ($l + 0.38)}]
}

proc pad {name finger} {
    global device
    lassign $device($name) w l nf x y
    return [expr {$x + ($finger + 0.5 - $nf / 2.0) * ($l + 0.38)}]
}

proc padtop {name} {
    global device
    lassign $device($name) w l nf x y
    return [expr {$y + $w / 2.0 + 0.22}]
}

proc padbottom {name} {
    global device
    lassign $device($name) w l nf x y
    return [expr {$y - $w / 2.0 - 0.22}]
}

# metal3 strap over the listed source/drain stripes, offset from the device centre
proc strap {name offset indices {left {}} {right {}}} {
    global device
    lassign $device($name) w l nf x y
    set ystrap [expr {$y + $offset}]
    set xs {}
    foreach index $indices {
        set xstripe [stripe $name $index]
        square via2 $xstripe $ystrap 0.2
        lappend xs $xstripe
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$x2 - $x1 < 0.6} {set x2 [expr {$x1 + 0.6}]}
    if {$left ne {}} {set x1 [expr {min($x1, $left - 0.15)}]}
    if {$right ne {}} {set x2 [expr {max($x2, $right + 0.15)}]}
    rect metal3 $x1 [expr {$ystrap - 0.15}] $x2 [expr {$ystrap + 0.15}]
    return $ystrap
}

proc evens {nf} {set list {}; for {set i 0} {$i <= $nf} {incr i 2} {lappend list $i}; return $list}
proc odds {nf} {set list {}; for {set i 1} {$i <= $nf} {incr i 2} {lappend list $i}; return $list}

# metal1 bar joining every gate pad on one side
proc gatebar {name side} {
    global device
    lassign $device($name) w l nf x y
    set half [expr {($l - 0.12) / 2.0}]
    set x1 [expr {[pad $name 0] - $half}]
    set x2 [expr {[pad $name [expr {$nf - 1}]] + $half}]
    if {$side eq "top"} {
        set ypad [padtop $name]
        rect metal1 $x1 [expr {$ypad - 0.105}] $x2 [expr {$ypad + 0.2}]
    } else {
        set ypad [padbottom $name]
        rect metal1 $x1 [expr {$ypad - 0.2}] $x2 [expr {$ypad + 0.105}]
    }
}

proc pin {text x y layer index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $text FreeSans 0.2um 0 0 0 c $layer
    port make $index
}

file mkdir build/layout
cellname create integrator
load integrator

# rows and routing tracks
set yn1 4.5
set yn2 14.5
set yp1 26.0
set yp2 36.0
set track_ibn 8.2
set track_vcn 17.8
set track_ngate 18.4
set track_mirror 19.0
set track_out 19.6
set track_scp 20.2
set track_vdd 29.4
set track_vbp 30.0
set track_vcp 30.6
set rail 39.5

# input pair and tail
fet tail nmos 5 1 8 50.0 $yn1
fet pair nmos 5 1 18 70.0 $yn1
fet bn nmos 5 1 1 85.5 $yn1
fet bp1 nmos 5 1 1 88.0 $yn1
fet cp1 nmos 2.5 1 1 90.5 $yn1
fet ln nmos 1.6 1 1 93.0 $yn1
fet cn1 nmos 4 0.5 2 96.0 $yn1

# wide-swing mirror and nmos cascodes
fet ns1 nmos 4 1 8 50.5 $yn2
fet nc1 nmos 4 0.5 12 63.5 $yn2
fet nc2 nmos 4 0.5 12 76.5 $yn2
fet ns2 nmos 4 1 8 89.5 $yn2

# pmos cascodes and bias
fet lp pmos 4 1 1 52.0 $yp1
fet cp2 pmos 4 0.5 1 55.0 $yp1
fet pc1 pmos 4 0.5 12 63.5 $yp1
fet pc2 pmos 4 0.5 12 76.5 $yp1
fet bp2 pmos 4 1 5 87.5 $yp1
fet cn2 pmos 4 1 2 93.5 $yp1

# folding sources
fet ps1 pmos 4 1 28 49.5 $yp2
fet ps2 pmos 4 1 28 90.5 $yp2

# wells and ties
rect nwell 29.3 22.0 111.0 42.0
rect nsd 29.6 40.61 110.7 41.39
rect nsc 29.67 40.68 110.63 41.32
rect metal1 29.62 40.63 110.68 41.37
rect metal3 30.0 39.2 110.5 41.35
foreach x {35.0 60.0 85.0 108.0} {
    square metal2 $x 41.0 0.4
    square via1 $x 41.0 0.2
    square via2 $x 41.0 0.2
}
rect psd 42.5 -0.32 110.7 0.32
rect psc 42.57 -0.25 110.63 0.25
rect metal1 42.52 -0.3 110.68 0.3

# tail and input pair: the pair is one instance, ABBAABBA around the centre, with a dummy at each end
set y [strap tail -1.25 [evens 8] 43.0]
riser 43.0 0 $y
tap 43.0 0
set y [strap tail 1.25 [odds 8] {} 56.45]
m3v 56.45 [expr {$yn1 - 1.25}] $y
gatebar tail top
lift [pad tail 0] [padtop tail]
m4v [pad tail 0] [padtop tail] $track_ibn
via3 [pad tail 0] $track_ibn

set tailstripes [concat 0 [odds 18] 18]
strap pair -1.25 $tailstripes 56.45
set yfold1 [strap pair 0.8 {2 8 10 16}]
set yfold2 [strap pair 1.5 {4 6 12 14}]
set yvri [padtop pair]
set yin [padbottom pair]
foreach finger {1 2 7 8 9 10 15 16} {square via2 [pad pair $finger] $yvri 0.2}
m3h $yvri [expr {[pad pair 1] - 0.25}] [expr {[pad pair 16] + 0.25}]
foreach finger {3 4 5 6 11 12 13 14} {square via2 [pad pair $finger] $yin 0.2}
m3h $yin 22.5 [expr {[pad pair 14] + 0.25}]
foreach finger {0 17} {
    lift [pad pair $finger] $yvri
    m4v [pad pair $finger] [expr {$yn1 - 1.25}] $yvri
    via3 [pad pair $finger] [expr {$yn1 - 1.25}]
}

# bias nmos: source on the left stripe down to the tap, drain on the right stripe
foreach name {bn bp1 cp1 ln} {
    lassign $device($name) w l nf x
    set ysource [strap $name [expr {-$w / 4.0}] 0]
    riser [stripe $name 0] 0 $ysource
    tap [stripe $name 0] 0
    set ydrain($name) [strap $name [expr {$w / 4.0}] 1]
    lift $x [padtop $name]
    m4v $x [padtop $name] $track_ibn
    via3 $x $track_ibn
}
riser [stripe bn 1] $ydrain(bn) $track_ibn
m3h $track_ibn [pad tail 0] [pad ln 0]

# cascode bias diode, its gate strapped to the drain on metal3
set yscn [strap cn1 -1.0 {0 2} {} 108.0]
set yvcn [strap cn1 1.0 {1} {} 96.44]
gatevia [pad cn1 1] [padtop cn1] up
rect metal3 95.8 [expr {$yvcn - 0.15}] [expr {[pad cn1 1] + 0.2}] [padtop cn1]
riser 96.0 $yvcn $track_vcn

# mirror and cascodes
set y [strap ns1 -1.0 [evens 8] 43.0]
riser 43.0 [expr {$yn1 - 1.25}] $y
set ysink1 [strap ns1 1.0 [odds 8] {} 57.0]
strap nc1 -1.0 [evens 12] 57.0
m3v 57.0 [expr {$yn2 - 1.0}] $ysink1
strap nc1 1.0 [odds 12]
gatebar ns1 top

set y [strap ns2 -1.0 [evens 8] {} 98.5]
riser 98.5 0 $y
tap 98.5 0
set ysink2 [strap ns2 1.0 [odds 8] 83.0]
strap nc2 -1.0 [evens 12] {} 83.0
m3v 83.0 [expr {$yn2 - 1.0}] $ysink2
strap nc2 1.0 [odds 12]
gatebar ns2 top

foreach {name finger track thin} {ns1 0 18.4 {} nc1 0 17.8 up nc2 11 17.8 up ns2 7 18.4 {}} {
    lift [pad $name $finger] [padtop $name] $thin
    m4v [pad $name $finger] [padtop $name] $track
    via3 [pad $name $finger] $track
}
riser [stripe ln 1] $ydrain(ln) $track_ngate

# pmos cascodes
strap pc1 -1.0 [evens 12]
strap pc1 1.0 [odds 12]
strap pc2 -1.0 [evens 12]
strap pc2 1.0 [odds 12]
foreach {name finger} {pc1 6 pc2 5} {
    lift [pad $name $finger] [padtop $name] up
    m4v [pad $name $finger] [padtop $name] $track_vcp
    via3 [pad $name $finger] $track_vcp
}
foreach x {65.0 75.0} {
    via3 $x [expr {$yn2 + 1.0}]
    via3 $x [expr {$yp1 + 1.0}]
    m4v $x [expr {$yn2 + 1.0}] [expr {$yp1 + 1.0}]
}
via3 65.0 $track_mirror
via3 75.0 $track_out

# fold nodes: one metal4 trunk each from the pair through the cascodes to the folding sources
foreach {x ypair} [list 68.0 $yfold1 72.0 $yfold2] {
    via3 $x $ypair
    via3 $x [expr {$yp1 - 1.0}]
    via3 $x [expr {$yp2 + 1.0}]
    m4v $x $ypair [expr {$yp2 + 1.0}]
}

# pmos bias
set y [strap lp -1.0 0]
riser [stripe lp 0] $y $track_vdd
set y [strap lp 1.0 1]
riser [stripe lp 1] $track_mirror $y
lift 52.0 [padtop lp]
m4v 52.0 [padtop lp] $track_vbp
via3 52.0 $track_vbp

set y [strap cp2 -1.0 0]
riser [stripe cp2 0] $track_scp $y
set y [strap cp2 1.0 1]
lift 55.0 [padtop cp2] up
rect metal3 54.8 [expr {[padtop cp2] - 0.2}] [expr {[stripe cp2 1] + 0.15}] [expr {[padtop cp2] + 0.2}]
m3v [stripe cp2 1] $y [padtop cp2]
m4v 55.0 [padtop cp2] $track_vcp
via3 55.0 $track_vcp

set y [strap bp2 -1.0 [evens 5]]
riser [stripe bp2 0] $y $track_vdd
set y [strap bp2 1.0 [odds 5]]
riser [stripe bp2 1] $y $track_vbp
gatebar bp2 top
lift [pad bp2 2] [padtop bp2]
m4v [pad bp2 2] [padtop bp2] $track_vbp
via3 [pad bp2 2] $track_vbp

set y [strap cn2 -1.0 {0 2}]
riser [stripe cn2 2] $y $track_vdd
set y [strap cn2 1.0 {1} 92.6]
riser 92.6 $track_vcn $y
gatebar cn2 top
lift [pad cn2 0] [padtop cn2]
m4v [pad cn2 0] [padtop cn2] $track_vbp
via3 [pad cn2 0] $track_vbp

# risers from the bias nmos to the pmos bias tracks
riser [stripe bp1 1] $ydrain(bp1) $track_vbp
riser [stripe cp1 1] $ydrain(cp1) $track_vcp

# folding sources
strap ps1 -1.0 [evens 28]
strap ps1 1.0 [odds 28] {} 68.0
strap ps2 -1.0 [evens 28]
strap ps2 1.0 [odds 28] 72.0
gatebar ps1 bottom
gatebar ps2 bottom
foreach {name finger} {ps1 20 ps2 7} {
    lift [pad $name $finger] [padbottom $name]
    m4v [pad $name $finger] $track_vbp [padbottom $name]
    via3 [pad $name $finger] $track_vbp
}
foreach x {50.0 90.0 109.0} {riser $x [expr {$yp2 - 1.0}] $rail}

# channel tracks
m3h $track_vcn [pad nc1 0] 96.0
m3h $track_ngate 27.0 [pad ns2 7]
m3h $track_mirror 25.0 65.0
m3h $track_out 75.0 104.0
m3h $track_scp 29.0 [stripe cp2 0]
m3h $track_vdd 31.0 [stripe cn2 2]
m3h $track_vbp 52.0 [pad cn2 0]
m3h $track_vcp 55.0 [stripe cp1 1]

# resistors hang below the tap strip in pairs joined at the bottom, so both ends sit at the top
set rtop -2.0
proc resistor {name x w l} {
    global rtop blocks
    place $name rppd $x [expr {$rtop - $l / 2.0 - 0.61}] w $w l $l bar 0 guard 0
    set half [expr {$w / 2.0 + 0.2}]
    lappend blocks [format "%.3f %.3f %.3f %.3f" [expr {$x - $half}] [expr {$rtop - $l - 1.22}] [expr {$x + $half}] $rtop]
}
proc bridge {xa xb l} {
    global rtop
    set y [expr {$rtop - 0.85 - $l}]
    rect metal2 [expr {$xa - 0.18}] [expr {$y - 0.185}] [expr {$xb + 0.18}] [expr {$y + 0.185}]
}
set yhead [expr {$rtop - 0.37}]

resistor rf1 20.0 1 97
resistor rf2 22.5 1 97
bridge 20.0 22.5 97
resistor rls1 25.0 0.5 87
resistor rls2 27.0 0.5 87
bridge 25.0 27.0 87
resistor rcp1 29.0 0.5 36
resistor rcp2 31.0 0.5 36
bridge 29.0 31.0 36
resistor rcn1 108.0 0.5 38
resistor rcn2 110.0 0.5 38
bridge 108.0 110.0 38

foreach x {25.0 27.0 29.0 31.0 108.0} {square metal2 $x $yhead 0.4}
foreach x {25.0 27.0 29.0 31.0} {lift $x $yhead}
m4v 25.0 $yhead $track_mirror
via3 25.0 $track_mirror
m4v 27.0 $yhead $track_ngate
via3 27.0 $track_ngate
m4v 29.0 $yhead $track_scp
via3 29.0 $track_scp
m4v 31.0 $yhead $rail
foreach y [list $track_vdd [expr {$yp2 - 1.0}] $rail] {via3 31.0 $y}

via2 22.5 $yhead
m3v 22.5 $yhead $yin
via2 20.0 $yhead
m3v 20.0 -4.0 $yhead
m3h -4.0 20.0 36.2

via2 108.0 $yhead
m3v 108.0 $yhead $yscn
m2v 110.0 $yhead 0
square via1 110.0 0 0.2

# capacitors
place cls cap_cmim 49.5 -13.5 w 20 l 20
place cc cap_cmim 76.0 -16.5 w 25.8 l 25.8
place cf cap_cmim 72.5 -67.5 w 21.08 l 21.08 nx 3 ny 3

# level-shift bypass: bottom plate to ngate, top plate to the diode node
rect metal5 37.2 -10.2 39.2 -9.8
via4 37.5 -10.0
m4v 37.5 -10.0 $track_ngate
via3 37.5 $track_ngate
rect metal6 40.0 -4.5 42.3 1.2
rect metal5 40.65 -0.2 41.65 0.8
square via5 41.15 0.3 0.62
via4 41.15 0.3
m4v 41.15 0.3 $track_mirror
via3 41.15 $track_mirror

# compensation: bottom plate to vss, top plate to out on the right-hand riser
rect metal5 79.8 -3.2 80.2 -1.4
via4 80.0 -1.7
m4v 80.0 -1.7 0
tap 80.0 0
rect metal6 88.0 -12.0 92.3 -9.7
rect metal5 90.5 -11.35 91.5 -10.35
square via5 91.0 -10.85 0.62
via4 91.0 -10.85
via3 91.0 -10.85
m3h -10.85 91.0 104.0
riser 104.0 -10.85 $track_out

# feedback capacitor: top plates joined over the upper tabs to loop_in, bottom plates to in
rect metal6 35.5 -34.28 96.3 -31.5
rect metal5 35.7 -32.95 36.7 -31.95
square via5 36.2 -32.45 0.62
via4 36.2 -32.45
m4v 36.2 -32.45 -4.0
via3 36.2 -4.0
foreach x {49.62 72.5 95.38} {rect metal5 [expr {$x - 0.5}] -33.2 [expr {$x + 0.5}] -32.4}
rect metal5 49.12 -32.4 95.88 -31.9
via4 49.62 -32.15
m4v 49.62 -32.15 $yin
via3 49.62 $yin

# ports, in the schematic's order
proc pins {} {
    global yin yvri track_out track_ibn
    pin in 30.0 $yin metal3 1
    pin out 100.0 $track_out metal3 2
    pin loop_in 30.0 -4.0 metal3 3
    pin vri 70.0 $yvri metal3 4
    pin ibn 70.0 $track_ibn metal3 5
    pin vdd 70.0 40.2 metal3 6
    pin vss 60.0 0 metal1 7
}
pins

select top cell
drc check
drc catchup
puts "magic drc: [drc list count total]"
write_views integrator {in out loop_in vri ibn vdd vss} $blocks
quit -noprompt
