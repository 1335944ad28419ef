crashbackups stop
drc off
units microns
set made {}

# a generator asked twice for the same cell draws a second copy into it, so each parameter set
# is made once
proc device {type args} {
    global made
    if {[dict exists $made "$type $args"]} {
        return [dict get $made "$type $args"]
    }
    set parameters [dict merge [sg13g2::${type}_defaults] $args]
    if {[catch {set parameters [sg13g2::${type}_check $parameters]} problem]} {
        puts "check $type: $problem"
    }
    set cell [magic::gencell_makecell sg13g2::$type {*}$parameters]
    # the resistor generator leaves the units internal
    units microns
    dict set made "$type $args" $cell
    if {$type eq "rsil"} {
        mend_snake $cell [dict get $parameters nx] [dict get $parameters w]
    }
    return $cell
}

# fill the 0.05 um gap that the snake generator leaves between its last leg and the second contact
# head. It pops its box stack once too often there, so the resistor is open and Magic extracts
# both ends on one net.
proc mend_snake {cell legs width} {
    load $cell
    box values 0 0 0 0
    findlabel R2
    set spot [box values]
    set x [lindex $spot 0]
    set y [lindex $spot 1]
    if {$legs % 2 == 0} {
        set y1 [expr {$y + 0.12}]
        set y2 [expr {$y + 0.2}]
    } else {
        set y1 [expr {$y - 0.2}]
        set y2 [expr {$y - 0.12}]
    }
    box values [expr {$x - $width / 2.0}]um ${y1}um [expr {$x + $width / 2.0}]um ${y2}um
    paint poly
}

proc label_spot {cell name} {
    load $cell
    units microns
    box values 0 0 0 0
    findlabel $name
    return [lrange [box values] 0 1]
}

proc place {cell x y} {
    load tia
    units microns
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {layer x y {w 0.3} {h 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# vias from metal low up to metal high, one area each
proc stack {x y low high {w 0.3} {h 0.5}} {
    for {set level $low} {$level < $high} {incr level} {
        cut via$level $x $y $w $h
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# pmos row over nmos row, two fingers to a unit around a drain stripe, units in pattern order and a
# dummy finger at each end
proc matched_rows {x pattern nf wp wn gates drains} {
    global yPb yNt
    set pitch 0.88
    set pmos [device sg13_lv_pmos w $wp l 0.5 nf $nf guard 1 conn_gates 0 topc 0 botc 1 \
        set_y_to_guard 0.45 viasrc 70 viadrn 70]
    set nmos [device sg13_lv_nmos w $wn l 0.5 nf $nf guard 1 conn_gates 0 topc 1 botc 0 \
        set_y_to_guard 0.45 viasrc 70 viadrn 70]
    set yp [expr {$yPb + $wp / 2.0 + 0.805}]
    set yn [expr {$yNt - $wn / 2.0 - 0.805}]
    place $pmos $x $yp
    place $nmos $x $yn

    # sources to the rings
    set widep [expr {($wp - 0.15) * 0.35 + 0.005}]
    set widen [expr {($wn - 0.15) * 0.35 + 0.005}]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0 && $k > 0 && $k < $nf} { continue }
        set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$sx - 0.15}] [expr {$yp + 0.095 + $widep - 0.05}] \
            [expr {$sx + 0.15}] [expr {$yp + $wp / 2.0 + 0.725}]
        rect metal1 [expr {$sx - 0.15}] [expr {$yn - $wn / 2.0 - 0.725}] \
            [expr {$sx + 0.15}] [expr {$yn - 0.095 - $widen + 0.05}]
    }

    # drains to the output bars
    for {set unit 0} {$unit < [string length $pattern]} {incr unit} {
        set device [string index $pattern $unit]
        set sx [expr {$x + (2 * $unit + 2 - $nf / 2.0) * $pitch}]
        lassign [dict get $drains $device] ybarp ybarn
        cut via2 $sx $ybarp 0.3 0.5
        cut via3 $sx $ybarp 0.3 0.3
        cut via2 $sx $ybarn 0.3 0.5
        cut via3 $sx $ybarn 0.3 0.3
    }

    # gate columns, dummies to the rings
    set padp [expr {$yPb + 0.68}]
    set padn [expr {$yNt - 0.68}]
    for {set finger 0} {$finger < $nf} {incr finger} {
        set fx [expr {$x + ($finger + 0.5 - $nf / 2.0) * $pitch}]
        if {$finger == 0 || $finger == $nf - 1} {
            rect metal2 [expr {$fx - 0.14}] [expr {$yPb - 0.07}] [expr {$fx + 0.14}] [expr {$padp + 0.145}]
            cut via1 $fx [expr {$yPb + 0.08}]
            rect metal2 [expr {$fx - 0.14}] [expr {$padn - 0.145}] [expr {$fx + 0.14}] [expr {$yNt + 0.07}]
            cut via1 $fx [expr {$yNt - 0.08}]
            continue
        }
        set device [string index $pattern [expr {($finger - 1) / 2}]]
        rect metal2 [expr {$fx - 0.14}] [expr {$padn - 0.145}] [expr {$fx + 0.14}] [expr {$padp + 0.145}]
        cut via2 $fx [dict get $gates $device] 0.28 0.3
    }
    return [list [expr {$x - $nf * $pitch / 2.0 - 0.59}] [expr {$x + $nf * $pitch / 2.0 + 0.59}] \
        [expr {$yp + $wp / 2.0 + 0.805}] [expr {$yn - $wn / 2.0 - 0.805}]]
}

# minimum inverter, pmos over nmos, returns the x of its output
proc small_inverter {x yp yn wp wn} {
    set pmos [device sg13_lv_pmos w $wp l 0.13 nf 1 guard 1 topc 0 botc 1 set_y_to_guard 0.45 \
        viasrc 0 viadrn 0]
    set nmos [device sg13_lv_nmos w $wn l 0.13 nf 1 guard 1 topc 1 botc 0 set_y_to_guard 0.45 \
        viasrc 0 viadrn 0]
    place $pmos $x $yp
    place $nmos $x $yn
    set drain [expr {$x - 0.255}]
    set source [expr {$x + 0.255}]

    # sources to the rings
    rect metal1 [expr {$source - 0.13}] [expr {$yp + 0.475}] [expr {$source + 0.13}] [expr {$yp + 1.225}]
    rect metal1 [expr {$source - 0.13}] [expr {$yn - 0.975}] [expr {$source + 0.13}] [expr {$yn - 0.225}]

    # drains on metal3, clear of the gate pads
    cut via1 $drain [expr {$yp + 0.2}] 0.26 0.4
    rect metal2 [expr {$drain - 0.13}] [expr {$yp}] [expr {$drain + 0.13}] [expr {$yp + 0.6}]
    cut via2 $drain [expr {$yp + 0.45}] 0.26 0.3
    cut via1 $drain [expr {$yn - 0.095}] 0.26 0.2
    rect metal2 [expr {$drain - 0.15}] [expr {$yn - 0.6}] [expr {$drain + 0.15}] [expr {$yn + 0.005}]
    cut via2 $drain [expr {$yn - 0.45}] 0.26 0.3
    rect metal3 [expr {$drain - 0.15}] [expr {$yn - 0.6}] [expr {$drain + 0.15}] [expr {$yp + 0.6}]

    # gate
    rect metal2 [expr {$x - 0.1}] [expr {$yn + 0.23}] [expr {$x + 0.1}] [expr {$yp - 0.48}]
    return $drain
}

load tia -silent
box values 0 0 0 0

# bands of the inverters
set yNt 9.2
set yPb 11.8
set yA 10.95
set yB 10.05
set ypInner 15.0
set ypOuter 16.3
set ynInner 7.1
set ynOuter 6.45
set xEnd 174.0

# main, diode and cross pairs
set xB0 63.6
set xMain [expr {$xB0 + 12.03}]
set xDiode [expr {$xMain + 12.03 + 0.6 + 4.99}]
set xCross [expr {$xDiode + 4.99 + 0.6 + 4.99}]
set xR [expr {$xCross + 4.99 + 1.0}]
set main [matched_rows $xMain ABBAABBAABBA 26 12 6 \
    [dict create A $yA B $yB] [dict create A [list $ypInner $ynInner] B [list $ypOuter $ynOuter]]]
set diode [matched_rows $xDiode ABBA 10 7 3.5 \
    [dict create A $yA B $yB] [dict create A [list $ypOuter $ynOuter] B [list $ypInner $ynInner]]]
set cross [matched_rows $xCross ABBA 10 5 2.5 \
    [dict create A $yB B $yA] [dict create A [list $ypOuter $ynOuter] B [list $ypInner $ynInner]]]

# gate bars in the gap
set xInp [expr {$xB0 - 1.1}]
set xInn [expr {$xB0 - 2.3}]
set xLoads [lindex $diode 0]
rect metal3 [expr {$xInp - 0.3}] [expr {$yA - 0.25}] [lindex $main 1] [expr {$yA + 0.25}]
rect metal3 [expr {$xInn - 0.3}] [expr {$yB - 0.25}] [lindex $main 1] [expr {$yB + 0.25}]
rect metal3 $xLoads [expr {$yA - 0.25}] [expr {$xR + 0.3}] [expr {$yA + 0.25}]
rect metal3 $xLoads [expr {$yB - 0.25}] [lindex $cross 1] [expr {$yB + 0.25}]

# output bars, outn nearest the gap
rect metal4 [lindex $main 0] [expr {$ypInner - 0.3}] [lindex $cross 1] [expr {$ypInner + 0.3}]
rect metal4 [lindex $main 0] [expr {$ypOuter - 0.3}] [expr {$xR + 0.3}] [expr {$ypOuter + 0.3}]
rect metal4 [lindex $main 0] [expr {$ynInner - 0.2}] [lindex $cross 1] [expr {$ynInner + 0.2}]
rect metal4 [lindex $main 0] [expr {$ynOuter - 0.2}] [expr {$xR + 0.3}] [expr {$ynOuter + 0.2}]
rect metal4 [expr {$xR - 0.3}] [expr {$ynOuter - 0.2}] [expr {$xR + 0.3}] [expr {$ypOuter + 0.3}]
cut via3 $xR $yA
foreach x [list $xDiode $xCross] {
    foreach offset {-1.76 1.76} {
        set riser [expr {$x + $offset}]
        rect metal4 [expr {$riser - 0.2}] [expr {$ynInner - 0.2}] [expr {$riser + 0.2}] [expr {$ypInner + 0.3}]
        cut via3 $riser $yB
    }
}

# vddt and vss rails
set yTop [lindex $main 2]
set yBottom [lindex $main 3]
rect metal1 [expr {$xB0 - 0.6}] [expr {$yTop - 0.16}] 118.0 [expr {$yTop + 1.2}]
rect metal1 1.0 0.4 $xEnd [expr {$yBottom + 0.16}]
foreach rows [list $diode $cross] {
    rect metal1 [lindex $rows 0] [expr {[lindex $rows 2] - 0.16}] [lindex $rows 1] $yTop
    rect metal1 [lindex $rows 0] $yBottom [lindex $rows 1] [expr {[lindex $rows 3] + 0.16}]
}

# trim inverters
set gLines {}
foreach bit {0 1 2} {
    set x [expr {$xR + 2.0 + 2.2 * $bit}]
    set yp [expr {$yTop - 1.305 - 0.6}]
    set yn [expr {$yBottom + 1.055 + 0.4}]
    set drain [small_inverter $x $yp $yn 1 0.5]
    rect metal1 [expr {$x - 0.845}] [expr {$yp + 1.145}] [expr {$x + 0.845}] $yTop
    rect metal1 [expr {$x - 0.845}] $yBottom [expr {$x + 0.845}] [expr {$yn - 0.895}]
    pin trim$bit metal2 [expr {$x - 0.1}] [expr {$yn + 1.0}] [expr {$x + 0.1}] [expr {$yn + 1.5}]
    lappend gLines $drain
}

# header beside the vdda rail
set xHeader 13.8
set yHeader0 11.5
set hpitch 0.83
set header [device sg13_hv_pmos w 80 l 0.45 nf 25 guard 1 conn_gates 1 topc 0 botc 1 \
    set_y_to_guard 0.55 viasrc 70 viadrn 70]
set yHeader [expr {$yHeader0 + 40.905}]
place $header $xHeader $yHeader
set xSpine 26.7
rect metal4 [expr {$xSpine - 0.7}] 8.0 [expr {$xSpine + 0.7}] 86.0
for {set k 1} {$k <= 25} {incr k 2} {
    set sx [expr {$xHeader + ($k - 12.5) * $hpitch}]
    rect metal1 [expr {$sx - 0.15}] [expr {$yHeader + 0.095 + 27.9525 - 0.05}] \
        [expr {$sx + 0.15}] [expr {$yHeader + 40.825}]
}
foreach bar {0 1 2 3 4 5 6 7} y {26.0 33.0 40.0 47.0 54.0 61.0 68.0 75.0} {
    set vdda [expr {$bar % 2 == 0}]
    if {$vdda} {
        rect metal3 0.2 [expr {$y - 0.5}] [expr {$xHeader + 10.6}] [expr {$y + 0.5}]
    } else {
        rect metal3 [expr {$xHeader - 10.6}] [expr {$y - 0.5}] [expr {$xSpine + 0.7}] [expr {$y + 0.5}]
        cut via3 $xSpine $y 0.6 0.6
    }
    for {set k 0} {$k <= 25} {incr k} {
        if {($k % 2 == 1) == $vdda} {
            cut via2 [expr {$xHeader + ($k - 12.5) * $hpitch}] $y 0.2 0.8
        }
    }
}
rect metal3 0.2 0.4 1.6 92.0

# enable inverter
set xEnable 6.0
set enb [small_inverter $xEnable 7.0 3.0 1 0.5]
rect metal3 [expr {$enb - 0.15}] 7.0 [expr {$enb + 0.15}] [expr {$yHeader0 + 0.925}]
cut via2 $enb [expr {$yHeader0 + 0.78}] 0.3 0.29
rect metal1 0.2 6.8 [expr {$xEnable - 0.8}] 7.2
stack 0.9 7.0 1 3 0.6 0.4
rect metal1 [expr {$xEnable - 0.845}] 1.5 [expr {$xEnable + 0.845}] [expr {3.0 - 0.895}]
pin en metal2 [expr {$xEnable - 0.1}] 4.2 [expr {$xEnable + 0.1}] 5.0

# vddt feeds and decoupling
set yFeed [expr {$yTop + 0.5}]
rect metal4 [expr {$xSpine - 0.7}] [expr {$yFeed - 0.3}] [expr {$xB0 - 0.1}] [expr {$yFeed + 0.3}]
stack [expr {$xB0 - 0.35}] $yFeed 1 4 0.3 0.5
set cd [device cap_cmim w 30 l 30]
place $cd [expr {29.0 + 15.6}] [expr {0.8 + 15.6}]
stack $xSpine 16.0 4 5 0.8 0.8
rect metal5 [expr {$xSpine - 0.6}] 15.4 [expr {$xSpine + 0.6}] 16.6
cut via5 $xSpine 16.0 1.2 0.8
rect metal6 25.7 15.0 31.0 17.0
stack 40.0 1.05 1 5 0.8 0.5
box values 31.0um 0.85um 38.0um 1.25um
sg13g2::subconn_draw

# feedback legs, p and n alternating between dummies
set legs {dummy 2 43.7 r1p 40 43.76 r1n 40 43.76 r2p 20 43.71 r2n 20 43.71 r0p 12 45.08 r0n 12 45.08
    r3p 10 43.64 r3n 10 43.64 dummy 2 43.7}
set yPad 46.36
set x 28.0
set ends {}
foreach {name nx length} $legs {
    set snake [device rsil w 0.5 l $length nx $nx snake 1 bar 0 res_diff_spacing 0.6 end_spacing 0.6]
    lassign [label_spot $snake R1] rx ry
    set r1 [expr {$x + 1.11}]
    set r2 [expr {$r1 + ($nx - 1) * 0.68}]
    place $snake [expr {$r1 - $rx}] [expr {$yPad - $ry}]
    dict set ends $name [list $r1 $r2]
    set x [expr {$r2 + 1.11 + 0.4}]
    # dummy ends tied together and to vss
    if {$name eq "dummy"} {
        rect metal2 [expr {$r1 - 0.18}] [expr {$yPad - 0.145}] [expr {$r2 + 0.18}] [expr {$yPad + 0.145}]
        rect metal2 [expr {$r1 - 0.15}] 44.9 [expr {$r1 + 0.15}] $yPad
        cut via1 $r1 45.1 0.3 0.4
    }
}
set xArrayEnd $x

# channel under the array
set yVss 45.1
set yFbn 43.5
set yFbp 42.5
set yG0 40.45
set yG1 41.35
set ySwitch 35.8
set yInn 31.5
set yInp 30.3
rect metal1 28.0 [expr {$yVss - 0.5}] [expr {$xArrayEnd - 0.4}] [expr {$yVss + 0.5}]
rect metal5 44.0 31.5 46.0 [expr {$yVss + 0.5}]
stack 45.0 $yVss 1 5 0.8 0.5

rect metal3 [expr {$xInp - 0.3}] [expr {$yA - 0.25}] [expr {$xInp + 0.3}] [expr {$yInp + 0.3}]
# the inn riser hops over the inp bus on metal4
rect metal3 [expr {$xInn - 0.3}] [expr {$yB - 0.25}] [expr {$xInn + 0.3}] [expr {$yInp - 0.9}]
cut via3 $xInn [expr {$yInp - 1.05}]
rect metal4 [expr {$xInn - 0.25}] [expr {$yInp - 1.25}] [expr {$xInn + 0.25}] [expr {$yInn + 0.25}]
cut via3 $xInn $yInn
rect metal3 30.5 [expr {$yInp - 0.3}] 144.0 [expr {$yInp + 0.3}]
rect metal3 30.5 [expr {$yInn - 0.3}] 170.6 [expr {$yInn + 0.3}]

# leg ends
foreach {leg yInput yFb} [list r0p $yInp $yFbn r0n $yInn $yFbp r1p 0 $yFbn r1n 0 $yFbp \
        r2p 0 $yFbn r2n 0 $yFbp r3p 0 $yFbn r3n 0 $yFbp] {
    lassign [dict get $ends $leg] r1 r2
    rect metal3 [expr {$r2 - 0.15}] [expr {$yFb - 0.15}] [expr {$r2 + 0.15}] $yPad
    rect metal2 [expr {$r2 - 0.18}] [expr {$yPad - 0.5}] [expr {$r2 + 0.18}] [expr {$yPad + 0.145}]
    cut via2 $r2 $yPad 0.3 0.29
    cut via3 $r2 $yFb
    if {$yInput > 0} {
        rect metal2 [expr {$r1 - 0.15}] [expr {$yInput - 0.15}] [expr {$r1 + 0.15}] $yPad
        cut via2 $r1 $yInput
    }
}
set fbn [list [lindex [dict get $ends r1p] 1] [lindex [dict get $ends r3p] 1]]
set fbp [list [lindex [dict get $ends r1n] 1] 160.6]
pin fbn metal4 [expr {[lindex $fbn 0] - 0.3}] [expr {$yFbn - 0.3}] [expr {[lindex $fbn 1] + 0.3}] [expr {$yFbn + 0.3}]
pin fbp metal4 [expr {[lindex $fbp 0] - 0.3}] [expr {$yFbp - 0.3}] [expr {[lindex $fbp 1] + 0.3}] [expr {$yFbp + 0.3}]

# leg switches
set gateTaps {}
foreach {leg nf yBus gate yGate} [list r1p 1 $yInp g0 $yG0 r1n 1 $yInn g0 $yG0 \
        r2p 2 $yInp g1 $yG1 r2n 2 $yInn g1 $yG1 r3p 4 $yInp g2 $yG0 r3n 4 $yInn g2 $yG0] {
    set r1 [lindex [dict get $ends $leg] 0]
    set sx [expr {$nf == 1 ? $r1 - 0.34 : $r1}]
    set switch [device sg13_lv_nmos w 5 l 0.3 nf $nf guard 1 conn_gates 1 topc 1 botc 0 \
        set_y_to_guard 0.45 viasrc 70 viadrn 70]
    place $switch $sx $ySwitch
    set half [expr {$nf * 0.34 + 0.59}]
    set yStrip [expr {$ySwitch - 0.095}]
    for {set k 0} {$k <= $nf} {incr k} {
        set kx [expr {$sx + ($k - $nf / 2.0) * 0.68}]
        if {$k % 2 == 0} {
            rect metal2 [expr {$kx - 0.1}] [expr {$yBus - 0.15}] [expr {$kx + 0.1}] [expr {$yStrip - 1.6}]
            cut via2 $kx $yBus
        } else {
            cut via2 $kx $yStrip 0.3 0.5
        }
    }
    if {$nf == 4} {
        rect metal3 [expr {$sx - 0.83}] [expr {$yStrip - 0.15}] [expr {$sx + 0.83}] [expr {$yStrip + 0.15}]
    }
    rect metal3 [expr {$r1 - 0.15}] [expr {$yStrip - 0.15}] [expr {$r1 + 0.15}] $yPad
    rect metal2 [expr {$r1 - 0.18}] [expr {$yPad - 0.5}] [expr {$r1 + 0.18}] [expr {$yPad + 0.145}]
    cut via2 $r1 $yPad 0.3 0.29

    # gate to its bus, ring to vss
    set yBar [expr {$ySwitch + 2.625}]
    set stub [expr {$sx - $half - 0.3}]
    rect metal2 [expr {$stub - 0.15}] [expr {$yBar - 0.145}] [expr {$sx + $nf * 0.34}] [expr {$yBar + 0.145}]
    rect metal3 [expr {$stub - 0.15}] [expr {$yBar - 0.15}] [expr {$stub + 0.15}] [expr {$yGate + 0.15}]
    cut via2 $stub $yBar 0.3 0.29
    cut via3 $stub $yGate
    rect metal1 [expr {$sx + $half - 0.5}] [expr {$ySwitch + 3.2}] [expr {$sx + $half}] [expr {$yVss - 0.4}]
    dict lappend gateTaps $gate $stub
}

# trim inverter outputs to the gate buses
foreach bit {0 1 2} drain $gLines y [list $yG0 $yG1 $yG0] {
    rect metal3 [expr {$drain - 0.15}] [expr {$yTop - 2.0}] [expr {$drain + 0.15}] [expr {$yTop + 2.6}]
    cut via2 $drain [expr {$yTop + 2.4}] 0.3 0.4
    rect metal2 [expr {$drain - 0.15}] [expr {$yTop + 2.2}] [expr {$drain + 0.15}] $y
    cut via2 $drain $y 0.3 0.5
    cut via3 $drain $y
    set taps [concat [dict get $gateTaps g$bit] $drain]
    set left [tcl::mathfunc::min {*}$taps]
    set right [tcl::mathfunc::max {*}$taps]
    rect metal4 [expr {$left - 0.3}] [expr {$y - 0.25}] [expr {$right + 0.3}] [expr {$y + 0.25}]
}

# feedback capacitors
set cf [device cap_cmim w 25.8 l 25.8]
place $cf [expr {118.5 + 13.5}] [expr {1.0 + 13.5}]
place $cf [expr {146.5 + 13.5}] [expr {1.0 + 13.5}]
foreach {x yFb xBottom yInput} [list 125.0 $yFbn 135.0 $yInp 158.0 $yFbp 170.0 $yInn] {
    stack $x $yFb 4 5 0.6 0.4
    rect metal5 [expr {$x - 0.6}] [expr {$yFb - 0.6}] [expr {$x + 0.6}] [expr {$yFb + 0.6}]
    cut via5 $x $yFb 1.2 0.8
    rect metal6 [expr {$x - 1.0}] 20.0 [expr {$x + 1.0}] [expr {$yFb + 1.0}]
    stack $xBottom $yInput 3 5 0.6 0.4
    rect metal5 [expr {$xBottom - 0.6}] 27.5 [expr {$xBottom + 0.6}] [expr {$yInput + 0.4}]
}

# ports
pin vdda metal3 0.2 40.0 1.6 42.0
pin vss metal1 2.0 0.4 4.0 1.2
pin inp metal3 [expr {$xInp - 0.3}] 20.0 [expr {$xInp + 0.3}] 21.0
pin inn metal3 [expr {$xInn - 0.3}] 20.0 [expr {$xInn + 0.3}] 21.0
pin outp metal4 [expr {$xR - 0.3}] 11.5 [expr {$xR + 0.3}] 12.5
pin outn metal4 [expr {$xDiode - 1.96}] 12.0 [expr {$xDiode - 1.56}] 13.0

select top cell
writeall force
file mkdir ../gds
gds write ../gds/tia.gds
puts "tia drawn"
quit -noprompt
