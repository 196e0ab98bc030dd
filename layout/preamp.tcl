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
proc m2h {y x1 x2} {rect metal2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]}
proc m3h {y x1 x2} {rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]}
proc m3v {x y1 y2} {rect metal3 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]}
proc m4v {x y1 y2} {rect metal4 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]}

proc via2 {x y} {square metal3 $x $y 0.4; square via2 $x $y 0.2}
proc via3 {x y} {square metal3 $x $y 0.4; square metal4 $x $y 0.4; square via3 $x $y 0.2}
proc via4 {x y} {square metal4 $x $y 0.4; square metal5 $x $y 0.4; square via4 $x $y 0.2}

# from a gate pad up to metal3, moved off the pad on thin gates so their metal2 clears the stripes
proc gatevia {x y {thin {}}} {
    if {$thin eq {}} {
        via2 $x $y
        return $y
    }
    set sign [expr {$thin eq "up" ? 1 : -1}]
    rect metal1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + $sign * 0.35}]
    square via1 $x [expr {$y + $sign * 0.15}] 0.2
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + $sign * 0.5}]
    set y [expr {$y + $sign * 0.25}]
    via2 $x $y
    return $y
}

proc lift {x y {thin {}}} {
    set y [gatevia $x $y $thin]
    via3 $x $y
    return $y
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

# device placement with its cell centre at (x, y)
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

# gates under 1 um have pads too small for metal2, so they get no gate via and a metal1 bar on each side
proc fet {name type w l nf x y} {
    global device
    set device($name) [list $w $l $nf $x $y]
    if {$l < 1} {
        place $name sg13_lv_$type $x $y w $w l $l nf $nf viagate 0
        if {$nf > 1} {
            gatebar $name top
            gatebar $name bottom
        } else {
            set ypad [padtop $name]
            rect metal1 [expr {$x - 0.215}] [expr {$ypad - 0.105}] [expr {$x + 0.215}] [expr {$ypad + 0.2}]
            set ypad [padbottom $name]
            rect metal1 [expr {$x - 0.215}] [expr {$ypad - 0.2}] [expr {$x + 0.215}] [expr {$ypad + 0.105}]
        }
    } else {
        place $name sg13_lv_$type $x $y w $w l $l nf $nf
        gatebar $name bottom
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

# gate of a thin device lifted on one side to metal4
proc gatelift {name side finger} {
    set x [pad $name $finger]
    if {$side eq "top"} {
        set y [lift $x [padtop $name] up]
    } else {
        set y [lift $x [padbottom $name] down]
    }
    return [list $x $y]
}

# resistors hang from a head level, each with both heads reachable on metal2
proc resistor {name x ytop w l} {
    global blocks
    place $name rppd $x [expr {$ytop - $l / 2.0 - 0.61}] w $w l $l bar 0 guard 0
    set half [expr {$w / 2.0 + 0.2}]
    lappend blocks [format "%.3f %.3f %.3f %.3f" [expr {$x - $half}] [expr {$ytop - $l - 1.22}] [expr {$x + $half}] $ytop]
    square metal2 $x [expr {$ytop - 0.37}] 0.4
    square metal2 $x [expr {$ytop - $l - 0.85}] 0.4
    return [list [expr {$ytop - 0.37}] [expr {$ytop - $l - 0.85}]]
}

proc pin {text x y layer index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $text FreeSans 0.2um 0 0 0 c $layer
    port make $index
}

file mkdir build/layout
cellname create preamp
load preamp
set blocks {}

# rows, rails and routing tracks
set yn 4.5
set yp 30.0
set yr 42.0
set ys 54.5
set rail 60.5
set track_ibn 10.0
set track_gsink 10.6
set track_in 11.2
set track_out 11.8
set track_pbias 12.4
set track_loop_out 13.0
set track_pgate 13.6
set track_loop_in 14.2
set track_rangeb 14.8
set track_rangep 15.4
set track_range 16.0
set track_zero 16.6
set track_cgd 22.6
set track_switch 50.4
set track_fixed 58.4
set mirror_pitch 47.0
set mirror_left 110.0
set sink_pitch 12.0
set sink_left 110.0
set right_end 760.0

# wells and ties
rect nwell 3.0 25.3 $right_end 62.0
rect nsd 3.3 60.11 [expr {$right_end - 0.3}] 60.89
rect nsc 3.37 60.18 [expr {$right_end - 0.37}] 60.82
rect metal1 3.32 60.13 [expr {$right_end - 0.32}] 60.87
rect metal3 0.5 59.7 [expr {$right_end - 0.5}] 61.3
for {set x 8.0} {$x < $right_end} {set x [expr {$x + 25.0}]} {
    square metal2 $x $rail 0.4
    square via1 $x $rail 0.2
    square via2 $x $rail 0.2
}
# a second tie along the well's lower edge keeps every pmos within 20 um of one (LU.a)
set tie 26.0
rect nsd 3.3 [expr {$tie - 0.39}] [expr {$right_end - 0.3}] [expr {$tie + 0.39}]
rect nsc 3.37 [expr {$tie - 0.32}] [expr {$right_end - 0.37}] [expr {$tie + 0.32}]
rect metal1 3.32 [expr {$tie - 0.37}] [expr {$right_end - 0.32}] [expr {$tie + 0.37}]
foreach x [list 6.0 [expr {$mirror_left + $mirror_pitch}] [expr {$mirror_left + 4 * $mirror_pitch}] \
        [expr {$mirror_left + 10 * $mirror_pitch}] [expr {$mirror_left + 12 * $mirror_pitch}] 748.0] {
    tap $x $tie
    riser $x $tie $rail
}
rect psd 3.3 -0.32 [expr {$right_end - 0.3}] 0.32
rect psc 3.37 -0.25 [expr {$right_end - 0.37}] 0.25
rect metal1 3.32 -0.3 [expr {$right_end - 0.32}] 0.3

# common gate and regulator, next to the input pin
fet cg nmos 5 0.13 16 15.0 $yn
set y [strap cg 1.0 [odds 16]]
# the whole signal current climbs to the mirror line here, so it takes four risers
foreach index {9 11 13 15} {riser [stripe cg $index] $y $track_cgd}
set y [strap cg -1.0 [evens 16]]
riser [stripe cg 0] $y $track_in
lassign [gatelift cg top 7] x y
m4v $x $y $track_loop_in
via3 $x $track_loop_in

fet reg nmos 4 1 24 40.0 $yn
set y [strap reg 1.0 [odds 24]]
riser [stripe reg 23] $y $track_loop_out
set y [strap reg -1.0 [evens 24]]
riser [stripe reg 0] 0 $y
tap [stripe reg 0] 0
riser [stripe reg 24] 0 $y
tap [stripe reg 24] 0
lift [pad reg 11] [padbottom reg]
m4v [pad reg 11] [padbottom reg] $track_in
via3 [pad reg 11] $track_in

# regulator load in two rows of 38 fingers, the upper one above the load's reference
foreach {name y} [list load $yp load2 47.0] {
    fet $name pmos 4 2 38 55.0 $y
    set ydrain [strap $name -1.0 [odds 38]]
    riser [stripe $name 37] $track_loop_out $ydrain
    set ysource [strap $name 1.0 [evens 38]]
    foreach index {0 18 38} {riser [stripe $name $index] $ysource $rail}
    lift [pad $name 20] [padbottom $name]
    m4v [pad $name 20] $track_pgate [padbottom $name]
    via3 [pad $name 20] $track_pgate
}

fet pl pmos 4 2 2 20.0 40.0
set y [strap pl 1.0 {0 2}]
riser [stripe pl 0] $y $rail
set y [strap pl -1.0 {1}]
lift [pad pl 0] [padbottom pl]
m3v [pad pl 0] [padbottom pl] $y
m3h $y [pad pl 0] [stripe pl 1]
via3 [stripe pl 1] $y
m4v [stripe pl 1] $track_pbias $y
via3 [stripe pl 1] $track_pbias

# input and output sinks: ABBA in one row with a dummy at each end, each resistor hanging below its unit
set order {dummy si1 so1 so2 si2 si3 so3 so4 si4 si5 so5 so6 si6 si7 so7 so8 si8 si9 so9 so10 si10 dummy}
set head 0.0
set index 0
foreach unit $order {
    set x [expr {$sink_left + ($index + 0.5) * $sink_pitch}]
    set name $unit
    if {$unit eq "dummy"} {set name "sd$index"}
    set finger [expr {[string match so* $unit] ? 4.25 : 5}]
    fet $name nmos $finger 2 4 $x $yn
    gatebar $name top
    set ysource [strap $name -1.0 [evens 4]]
    set ydrain [strap $name 1.0 [odds 4] [pad $name 0]]
    if {$unit eq "dummy"} {
        m3v [stripe $name 1] $ysource $ydrain
        lift [pad $name 0] [padtop $name]
        m3v [pad $name 0] $ydrain [padtop $name]
        riser [stripe $name 4] 0 $ysource
        tap [stripe $name 4] 0
        incr index
        continue
    }
    lassign [resistor r$name $x -1.0 0.5 52] rtop rbottom
    via2 $x $rtop
    m3v $x $rtop $ysource
    set output [string match so* $unit]
    riser [stripe $name 3] $ydrain [expr {$output ? $track_out : $track_in}]
    lift [pad $name 0] [padtop $name]
    set gate [expr {($output && $unit ne "so1") ? $track_gsink : $track_ibn}]
    m4v [pad $name 0] [padtop $name] $gate
    via3 [pad $name 0] $gate
    incr index
}
set sink_right [expr {$sink_left + $index * $sink_pitch}]

# sink reference diode and the regulator load's bias unit, with their resistors below
set x_ref [expr {$sink_right + 40.0}]
fet ref nmos 5 2 31 $x_ref $yn
gatebar ref top
set ysource [strap ref -1.0 [evens 31]]
set ydrain [strap ref 1.0 [odds 31]]
lift [pad ref 15] [padtop ref]
m3v [pad ref 15] $ydrain [padtop ref]
riser [stripe ref 31] $ydrain $track_ibn
lassign [resistor rref $x_ref -1.0 3.88 52] rtop rbottom
via2 $x_ref $rtop
m3v $x_ref $rtop $ysource

set x_nl [expr {$x_ref + 52.0}]
fet nl nmos 5 2 8 $x_nl $yn
gatebar nl top
set ysource [strap nl -1.0 [evens 8]]
set ydrain [strap nl 1.0 [odds 8]]
riser [stripe nl 7] $ydrain $track_pbias
lift [pad nl 0] [padtop nl]
m4v [pad nl 0] [padtop nl] $track_ibn
via3 [pad nl 0] $track_ibn
lassign [resistor rnl $x_nl -1.0 1 52] rtop rbottom
via2 $x_nl $rtop
m3v $x_nl $rtop $ysource

# every sink resistor ends on one vss bar, tied up to the tap strip at both ends
set ybar [expr {-1.0 - 52 - 0.85}]
m2h $ybar [expr {$sink_left + 1.5 * $sink_pitch}] $x_nl
foreach x [list [expr {$sink_left + 2.0}] [expr {$x_nl + 4.0}]] {
    square metal2 $x $ybar 0.4
    square via2 $x $ybar 0.2
    via3 $x $ybar
    m4v $x $ybar 0
    tap $x 0
}
rect metal2 [expr {$sink_left + 1.85}] [expr {$ybar - 0.15}] [expr {$sink_left + 1.5 * $sink_pitch}] [expr {$ybar + 0.15}]
rect metal2 $x_nl [expr {$ybar - 0.15}] [expr {$x_nl + 4.15}] [expr {$ybar + 0.15}]

# mirror: ten diode units in common-centroid order around the output unit, a dummy at each end
set order {dummy pd10 pd8 pd6 pd4 pd2 po pd1 pd3 pd5 pd7 pd9 dummy}
set index 0
foreach unit $order {
    set x [expr {$mirror_left + ($index + 0.5) * $mirror_pitch}]
    set name $unit
    if {$unit eq "dummy"} {set name "md$index"}
    fet $name pmos 5 1 32 $x $yp
    set ysource [strap $name 1.0 [evens 32]]
    set ydrain [strap $name -1.0 [odds 32] [pad $name 0]]
    lift [pad $name 0] [padbottom $name]
    if {$unit eq "dummy"} {
        m3v [pad $name 0] [padbottom $name] $ydrain
        m3v [stripe $name 1] $ydrain $ysource
        riser [stripe $name 16] $ysource $rail
        incr index
        continue
    }
    m4v [pad $name 0] $track_cgd [padbottom $name]
    via3 [pad $name 0] $track_cgd
    if {$unit eq "po"} {
        riser [stripe $name 31] $track_out $ydrain
    } else {
        m3v [stripe $name 31] $track_cgd $ydrain
    }

    # degeneration resistor and source switch above the unit
    set xr [expr {$x + 6.0}]
    set xs [expr {$x - 6.0}]
    lassign [resistor r$unit $xr [expr {$yr + 7.54}] 2 13] rtop rbottom
    via2 $xr $rbottom
    m3v $xr $ysource $rbottom
    fet sw$unit pmos 5 0.13 8 $xs $ys
    set yswitch [strap sw$unit -1.0 [odds 8] {} $xr]
    via2 $xr $rtop
    riser $xr $rtop $yswitch
    set y [strap sw$unit 1.0 [evens 8]]
    riser [stripe sw$unit 0] $y $rail
    if {$unit in {po pd1}} {
        lassign [gatelift sw$unit top 4] xg yg
        m4v $xg $yg $track_fixed
        via3 $xg $track_fixed
    } else {
        lassign [gatelift sw$unit bottom 4] xg yg
        m4v $xg $track_switch $yg
        via3 $xg $track_switch
    }
    incr index
}
set mirror_right [expr {$mirror_left + $index * $mirror_pitch}]
m3h $track_switch [expr {$mirror_left + 1.5 * $mirror_pitch - 6.0}] [expr {$mirror_right + 4.0}]

# the fixed units' switches are held on from vss, brought up between their columns
set x_fixed [expr {$mirror_left + 7.0 * $mirror_pitch}]
m3h $track_fixed [expr {$x_fixed - 32.0}] [expr {$x_fixed + 22.0}]
riser $x_fixed 0 $track_fixed
tap $x_fixed 0

# range inverter, buffer and the output sink's gate switches
set x_logic [expr {$mirror_right + 8.0}]
fet rin nmos 2 0.13 1 $x_logic $yn
fet ron nmos 2 0.13 1 [expr {$x_logic + 4.0}] $yn
fet gsd nmos 2 0.13 1 [expr {$x_logic + 8.0}] $yn
fet gsn nmos 4 0.13 2 [expr {$x_logic + 13.0}] $yn
fet rip pmos 4 0.13 1 $x_logic $yp
fet rop pmos 4 0.13 1 [expr {$x_logic + 4.0}] $yp
fet gsp pmos 4 0.13 4 [expr {$x_logic + 11.0}] $yp

foreach {name gate drain} [list rin $track_range $track_rangeb ron $track_rangeb $track_rangep gsd $track_rangep $track_gsink] {
    lassign $device($name) w l nf x
    set xleft [expr {$x - 1.2}]
    set xright [expr {$x + 1.5}]
    set y [strap $name -0.6 {0} $xleft]
    riser $xleft 0 $y
    tap $xleft 0
    set y [strap $name 0.6 {1} {} $xright]
    riser $xright $y $drain
    lassign [gatelift $name top 0] xg yg
    m4v $xg $yg $gate
    via3 $xg $gate
}

foreach {name gate drain} [list rip $track_range $track_rangeb rop $track_rangeb $track_rangep] {
    lassign $device($name) w l nf x
    set xleft [expr {$x - 1.2}]
    set xright [expr {$x + 1.5}]
    set y [strap $name 1.2 {0} $xleft]
    riser $xleft $y $rail
    set y [strap $name -1.2 {1} {} $xright]
    riser $xright $drain $y
    lassign [gatelift $name bottom 0] xg yg
    m4v $xg $gate $yg
    via3 $xg $gate
}

set x_ibn [expr {$x_logic + 15.0}]
set x_gsink [expr {$x_logic + 16.0}]
set y [strap gsn -1.0 {0 2} {} $x_ibn]
riser $x_ibn $y $track_ibn
set y [strap gsn 1.0 {1} {} $x_gsink]
riser $x_gsink $y $track_gsink
lassign [gatelift gsn top 0] xg yg
m4v $xg $yg $track_rangeb
via3 $xg $track_rangeb
set y [strap gsp -1.0 {0 2 4} {} $x_ibn]
riser $x_ibn $track_ibn $y
set y [strap gsp 1.0 {1 3} {} $x_gsink]
riser $x_gsink $track_gsink $y
lassign [gatelift gsp bottom 0] xg yg
m4v $xg $track_rangep $yg
via3 $xg $track_rangep

# the switch gate line leaves the logic beside the mirror's last column
set x_switch [expr {$mirror_right + 4.0}]
riser $x_switch $track_rangeb $track_switch

# regulator load filter and lead zero, each split in two and joined at the bottom
proc pair {first second xa xb w l} {
    lassign [resistor $first $xa -1.0 $w $l] top bottom
    resistor $second $xb -1.0 $w $l
    m2h $bottom $xa $xb
    return $top
}
set top [pair rpf1 rpf2 84.0 86.5 0.5 100]
foreach {x track} [list 84.0 $track_pbias 86.5 $track_pgate] {
    via2 $x $top
    riser $x $top $track
}
set top [pair rz1 rz2 92.0 94.5 1 23]
foreach {x track} [list 92.0 $track_loop_out 94.5 $track_zero] {
    via2 $x $top
    riser $x $top $track
}

# capacitors: top plates joined over the upper tabs, bottom plates along the lower tabs
proc capacitor {name x y w nx top_x top_track bottom_x bottom_y} {
    place $name cap_cmim $x $y w $w l $w nx $nx ny $nx
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    rect metal6 $x0 [expr {$y1 - 1.1}] [expr {$top_x + 1.2}] [expr {$y1 + 1.0}]
    rect metal5 [expr {$top_x - 0.5}] [expr {$y1 - 0.5}] [expr {$top_x + 0.5}] [expr {$y1 + 0.5}]
    square via5 $top_x $y1 0.62
    via4 $top_x $y1
    riser $top_x $y1 $top_track
    rect metal5 [expr {$bottom_x - 0.5}] [expr {$y0 - 0.5}] $x1 [expr {$y0 + 0.3}]
    via4 $bottom_x [expr {$y0 - 0.1}]
    m4v $bottom_x [expr {$y0 - 0.1}] $bottom_y
    via3 $bottom_x $bottom_y
    return [expr {$y0 - 0.1}]
}
capacitor cpf 40.0 -45.0 21 3 77.0 $track_pgate 1.0 $rail
capacitor cz 40.0 -108.0 18 2 79.0 $track_zero 4.0 0
tap 4.0 0

# supply decoupling left of the input devices: 24 rows of gate in one well, ties every fourth row,
# the gates gathered on a wide spine into the damping resistor below
set dc_x -52.0
set dc_rows {}
foreach tie {-122.0 -92.0 -62.0 -32.0 -2.0 28.0} {
    for {set row 0} {$row < 4} {incr row} {lappend dc_rows [expr {$tie + 4.5 + 7.0 * $row}]}
}
set dc_left [expr {$dc_x - 19 * 2.38 - 2.3}]
set dc_right [expr {$dc_x + 19 * 2.38 + 2.3}]
set dc_spine [expr {$dc_left - 1.5}]
rect nwell [expr {$dc_left - 0.2}] -123.0 [expr {$dc_right + 0.2}] 62.0
set dc_risers {}
foreach index {0 10 19 28 38} {lappend dc_risers [expr {$dc_x + ($index - 19) * 2.38}]}
set index 0
foreach y $dc_rows {
    set name dc$index
    fet $name pmos 5 2 38 $dc_x $y
    set ystrap [strap $name 0.0 [concat [evens 38] [odds 38]]]
    foreach x $dc_risers {via3 $x $ystrap}
    set ygate [gatevia [pad $name 0] [padbottom $name]]
    m3h $ygate $dc_spine [pad $name 0]
    incr index
}
rect metal3 [expr {$dc_spine - 1.5}] -126.4 [expr {$dc_spine + 1.5}] [expr {[lindex $dc_rows end] - 2.5}]
foreach tie {-122.0 -92.0 -62.0 -32.0 -2.0 28.0 60.5} {
    rect nsd [expr {$dc_left + 0.3}] [expr {$tie - 0.39}] [expr {$dc_right - 0.3}] [expr {$tie + 0.39}]
    rect nsc [expr {$dc_left + 0.37}] [expr {$tie - 0.32}] [expr {$dc_right - 0.37}] [expr {$tie + 0.32}]
    rect metal1 [expr {$dc_left + 0.32}] [expr {$tie - 0.37}] [expr {$dc_right - 0.32}] [expr {$tie + 0.37}]
    if {$tie == 60.5} {
        foreach x $dc_risers {
            square metal2 $x $rail 0.4
            square via1 $x $rail 0.2
            square via2 $x $rail 0.2
        }
    } else {
        foreach x $dc_risers {tap $x $tie}
    }
}
foreach x $dc_risers {riser $x -122.0 $rail}
rect metal3 [expr {$dc_left - 3.5}] 59.7 0.5 61.3

# damping resistor: its heads carry metal2 across their width, so each gets a metal3 bar with a via row
set dc_resistor -60.0
lassign [resistor rdamp $dc_resistor -125.0 20 1.3] rtop rbottom
foreach {y x1 x2} [list $rtop [expr {$dc_spine - 1.5}] [expr {$dc_resistor + 9.5}] \
        $rbottom [expr {$dc_resistor - 9.5}] 4.15] {
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect metal2 [expr {$dc_resistor - 9.5}] [expr {$y - 0.2}] [expr {$dc_resistor + 9.5}] [expr {$y + 0.2}]
    for {set x [expr {$dc_resistor - 9.0}]} {$x <= $dc_resistor + 9.0} {set x [expr {$x + 1.0}]} {
        square via2 $x $y 0.2
    }
}
via3 4.0 $rbottom
m4v 4.0 $rbottom 0

# routing tracks
m3h $track_ibn [expr {$sink_left + 1.5 * $sink_pitch - 3.57}] 752.0
m3h $track_gsink [expr {$sink_left + 2.5 * $sink_pitch - 3.57}] $x_gsink
m3h $track_in 3.0 [expr {$sink_left + 20.5 * $sink_pitch + 2.38}]
m3h $track_out [expr {$sink_left + 2.5 * $sink_pitch + 2.38}] 752.0
m3h $track_pbias [stripe pl 1] [stripe nl 7]
m3h $track_loop_out 3.0 [stripe load 37]
m3h $track_pgate [pad load 20] 86.5
m3h $track_loop_in 3.0 [pad cg 7]
m3h $track_rangeb $x_switch [pad gsn 0]
m3h $track_rangep [expr {$x_logic + 5.5}] [pad gsp 0]
m3h $track_range $x_logic 752.0
m3h $track_zero 79.0 94.5
# The diode units' common line is 5.4 um of metal3 (16 mohm/um), because the extraction keeps no
# resistance. At full scale in the 20 pC range (515 uA over ten units) it drops 3.3 mV from the
# common gate's risers to the far unit, where 0.3 um dropped about 60 mV.
rect metal3 [expr {[stripe cg 9] - 0.2}] [expr {$track_cgd - 3.0}] [expr {$mirror_left + 12.0 * $mirror_pitch + 0.15}] [expr {$track_cgd + 2.4}]

# ports, in the schematic's order
proc pins {} {
    global track_in track_out track_range track_loop_out track_loop_in track_ibn rail
    pin in 3.2 $track_in metal3 1
    pin out 751.8 $track_out metal3 2
    pin range 751.8 $track_range metal3 3
    pin loop_out 3.2 $track_loop_out metal3 4
    pin loop_in 3.2 $track_loop_in metal3 5
    pin ibn 751.8 $track_ibn metal3 6
    pin vdd 10.0 $rail metal3 7
    pin vss 10.0 0 metal1 8
}
pins

select top cell
drc check
drc catchup
puts "magic drc: [drc list count total]"
write_views preamp {vdd vss in out range loop_out loop_in ibn} $blocks
quit -noprompt
