# rail_clamp: clamp MC as a finger array, with its driver and RC trigger on the left
load rail_clamp

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
}

# Offsets of the kit's MOS generator (um). The generator's origin is the
# centre line of its guard ring, whose active is 0.3 wide. The end strip of
# a row lies 0.51 inside it, and the row's N+ ends 0.15 beyond that strip,
# 0.21 short of the ring's active.
set ring_to_strip 0.51
set ring_half 0.15
set strip_to_nplus 0.15

# Latch-up rule LU.b: no part of an N+ region in a PWell more than this far
# from a pSD-PWell tie. The kit's deck does not measure it, so every NMOS
# ring is recorded here and checked before the GDS is written.
set lu_max 20.0
set lu_rings {}

# Record one NMOS ring: its inner edge from the ring's centre lines, and
# the N+ of each row from the end strips and the row centres
proc lu_record {name ring_x1 ring_y1 ring_x2 ring_y2 first last centres w} {
    global ring_half strip_to_nplus lu_rings
    set inner [list [expr {$ring_x1 + $ring_half}] [expr {$ring_y1 + $ring_half}] \
        [expr {$ring_x2 - $ring_half}] [expr {$ring_y2 - $ring_half}]]
    set rows {}
    foreach yc $centres {
        lappend rows [list [expr {$first - $strip_to_nplus}] [expr {$yc - $w / 2.0}] \
            [expr {$last + $strip_to_nplus}] [expr {$yc + $w / 2.0}]]
    }
    lappend lu_rings [list $name $inner $rows]
}

# Farthest distance from the ring of any point of a rectangle inside it.
# The nearest tie of a point inside a rectangular ring lies straight across
# on one of its four sides, so each axis is taken at the point nearest the
# ring's centre.
proc lu_distance {inner rect} {
    lassign $inner rx1 ry1 rx2 ry2
    lassign $rect x1 y1 x2 y2
    set far {}
    foreach {a1 a2 r1 r2} [list $x1 $x2 $rx1 $rx2 $y1 $y2 $ry1 $ry2] {
        set mid [expr {min(max(($r1 + $r2) / 2.0, $a1), $a2)}]
        lappend far [expr {min($mid - $r1, $r2 - $mid)}]
    }
    return [expr {min([lindex $far 0], [lindex $far 1])}]
}

# m rows of nf fingers in one guard ring, centred on (cx, cy). Strips 0, 2,
# 4 ... (both ends included) join the lower metal3 band and the guard ring,
# strips 1, 3 ... the upper band. The gate strips are left to the caller.
# Returns the row centres.
proc block {name device w l nf m cx cy vlen} {
    set pitch [expr {$l + 0.38}]
    set dy [expr {$w + 0.94}]
    set half [expr {$nf * $pitch / 2.0}]
    set hw [expr {$w / 2.0}]
    set x0 [expr {$cx - $half - 0.51}]
    set y0 [expr {$cy - $m * $dy / 2.0 - 0.12}]
    box ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sg13g2::$device $name w $w l $l nf $nf m $m guard 1 \
        conn_gates 1 viadrn +45 viasrc -45

    set centres {}
    for {set row 0} {$row < $m} {incr row} {
        set yc [expr {$cy + ($row - ($m - 1) / 2.0) * $dy}]
        lappend centres $yc
        rect metal3 [expr {$cx - $half - 0.1}] [expr {$yc - $hw - 0.32}] [expr {$cx + $half + 0.1}] [expr {$yc - 0.4}]
        rect metal3 [expr {$cx - $half - 0.1}] [expr {$yc + 0.4}] [expr {$cx + $half + 0.1}] [expr {$yc + $hw + 0.1}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$cx - $half + $k * $pitch}]
            if {$k % 2 == 0} {
                rect via2 [expr {$xk - 0.1}] [expr {$yc - $hw + 0.45}] [expr {$xk + 0.1}] [expr {$yc - $hw + 0.45 + $vlen}]
            } else {
                rect via2 [expr {$xk - 0.1}] [expr {$yc + $hw - 0.45 - $vlen}] [expr {$xk + 0.1}] [expr {$yc + $hw - 0.45}]
            }
        }
        rect metal1 [expr {$cx - $half - 0.45}] [expr {$yc - $hw + 0.6}] [expr {$cx - $half}] [expr {$yc + $hw - 0.6}]
        rect metal1 [expr {$cx + $half}] [expr {$yc - $hw + 0.6}] [expr {$cx + $half + 0.45}] [expr {$yc + $hw - 0.6}]
    }

    # The ring's upper side lies 0.24 um above m row pitches from its lower side
    if {[string match *nmos $device]} {
        lu_record $name $x0 $y0 [expr {$cx + $half + $::ring_to_strip}] [expr {$y0 + $m * $dy + 0.24}] \
            [expr {$cx - $half}] [expr {$cx + $half}] $centres $w
    }
    return $centres
}

# metal3 up to TopMetal1. TopMetal1 must overlap a TopVia1 by 0.42 um.
proc stack {x1 y1 x2 y2} {
    rect via3 $x1 $y1 $x2 $y2
    rect via4 $x1 $y1 $x2 $y2
    rect via5 [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$y2 - 0.35}]
    rect metal6 $x1 $y1 $x2 $y2
}

# metal3 up to TopMetal2, for landings of 2.6 um or more
proc stack_top {x1 y1 x2 y2} {
    stack $x1 $y1 $x2 $y2
    rect via6 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}

# metal2 up to metal5
proc tap5 {x1 y1 x2 y2} {
    foreach layer {via2 via3 via4} {
        rect $layer $x1 $y1 $x2 $y2
    }
}

# Clamp MC: 1000 fingers of 20 um in ten rows of 100. Each row is cut into
# equal segments of an even number of fingers, each segment in its own ring,
# so that tap columns stand between the segments. The segment is the widest
# whose middle stays within lu_max of the columns beside it. MC stands right
# of the coupling capacitor CC, whose two columns of 27.2 um units start at
# cc_x, with the gate bus between them.
set cc_x 74.2
set cc_columns [list $cc_x [expr {$cc_x + 28.6}]]
set bus_left [expr {[lindex $cc_columns end] + 27.4}]
set bus_right [expr {$bus_left + 1.3}]
set cy 106.0
set finger_pitch [expr {0.45 + 0.38}]
set row_fingers 100
set tie_gap [expr {$ring_to_strip - $ring_half}]
set max_fingers [expr {int(2.0 * ($lu_max - $tie_gap) / $finger_pitch)}]
set segment_fingers 0
for {set nf 2} {$nf <= $max_fingers} {incr nf 2} {
    if {$row_fingers % $nf == 0} { set segment_fingers $nf }
}
if {$segment_fingers == 0} { error "MC: no even segment of $row_fingers fingers fits LU.b" }
set segments [expr {$row_fingers / $segment_fingers}]
set segment_pitch [expr {$segment_fingers * $finger_pitch + 2 * $ring_to_strip}]
set first_strip [expr {$bus_right + 1.7}]
for {set seg 0} {$seg < $segments} {incr seg} {
    set scx [expr {$first_strip + $seg * $segment_pitch + $segment_fingers * $finger_pitch / 2.0}]
    set rows [block MC[expr {$seg + 1}] sg13_hv_nmos 20 0.45 $segment_fingers 10 $scx $cy 8.0]
}
set last_strip [expr {$first_strip + ($segments - 1) * $segment_pitch + $segment_fingers * $finger_pitch}]
puts "MC: $segments segments of $segment_fingers fingers, strips $first_strip to $last_strip um"

# Source and drain bands run on across the tap columns
foreach yc $rows {
    rect metal3 [expr {$first_strip - 0.1}] [expr {$yc - 10.32}] [expr {$last_strip + 0.1}] [expr {$yc - 0.4}]
    rect metal3 [expr {$first_strip - 0.1}] [expr {$yc + 0.4}] [expr {$last_strip + 0.1}] [expr {$yc + 10.1}]
}

# Gate strips of every row run out on metal2, across all segments, to a bus
# on the left of the first ring
rect metal2 $bus_left [expr {[lindex $rows 0] - 10.5}] $bus_right [expr {[lindex $rows end] + 10.5}]
foreach yc $rows {
    rect metal2 $bus_left [expr {$yc - 10.32}] $last_strip [expr {$yc - 10.12}]
    rect metal2 $bus_left [expr {$yc + 10.12}] $last_strip [expr {$yc + 10.32}]
}

# TopMetal1 straps over MC, VSS (even) on the source bands and VDD (odd) on
# the drain bands, each strap reaching its own TopMetal2 half below
set x_left $first_strip
set pitch 5.5
set width 3.6
set straps [expr {int(($last_strip + 0.1 - $width - $x_left) / $pitch) + 1}]
for {set s 0} {$s < $straps} {incr s} {
    set x1 [expr {$x_left + $s * $pitch}]
    set x2 [expr {$x1 + $width}]
    rect metal6 $x1 1.5 $x2 210.5
    foreach yc $rows {
        if {$s % 2 == 0} {
            stack $x1 [expr {$yc - 10.22}] $x2 [expr {$yc - 0.5}]
        } else {
            stack $x1 [expr {$yc + 0.5}] $x2 [expr {$yc + 10.0}]
        }
    }
}

# Trigger capacitor CT: four 26 um units, top plates (TRIG) joined on
# TopMetal1, bottom plates (VSS) joined on metal5
set unit 0
foreach x0 {3.0 31.6} {
    foreach y0 {4.5 33.1} {
        incr unit
        box ${x0}um ${y0}um ${x0}um ${y0}um
        magic::gencell sg13g2::cap_cmim CT$unit w 26 l 26
    }
}
foreach y0 {4.5 33.1} {
    rect metal5 30.0 [expr {$y0 + 5}] 31.8 [expr {$y0 + 22}]
    rect metal6 29.2 [expr {$y0 + 8.6}] 32.6 [expr {$y0 + 18.6}]
}
foreach x0 {3.0 31.6} {
    rect metal5 [expr {$x0 + 5}] 31.5 [expr {$x0 + 22}] 33.3
    rect metal6 [expr {$x0 + 8.6}] 30.7 [expr {$x0 + 18.6}] 34.1
}

# CT bottom plates to the VSS plate along the lower edge
rect metal5 3.0 0.5 58.8 4.7
rect metal6 3.0 0.5 58.8 3.0
rect via5 3.5 0.85 28.0 2.65
rect via6 33.0 0.55 58.3 2.95

# TRIG: out of the upper right top plate to a metal5 line that climbs to the driver
set trig_left 60.0
set trig_right 62.5
rect metal6 57.8 44.0 63.0 49.0
rect metal5 59.5 44.0 63.0 49.0
rect via5 59.8 44.4 62.6 48.6
rect metal5 $trig_left 44.0 $trig_right 156.0

# Trigger resistor RT: TRIG at the bottom end, VDD at the top end
box 65.19um 90.0um 65.19um 90.0um
magic::gencell sg13g2::rhigh RT w 0.5 l 62 bar 0
rect metal2 $trig_left 90.3 66.2 91.1
tap5 $trig_left 90.3 $trig_right 91.1
rect metal2 65.7 152.9 66.3 153.6
rect via2 65.82 153.05 66.18 153.41
rect metal3 64.5 152.9 67.5 155.9
stack_top 64.5 152.9 67.5 155.9

# Driver pull-down MDN: VSS band to the VSS plate, GATE band to a metal3 riser
set mdn [block MDN sg13_hv_nmos 10 0.45 2 1 46.0 78.0 3.5]
rect metal2 45.17 72.68 $trig_left 72.88
rect metal2 $trig_left 72.5 $trig_right 73.3
tap5 $trig_left 72.5 $trig_right 73.3
rect metal3 40.5 73.0 45.5 77.3
stack_top 40.5 73.0 44.0 77.3
rect metal3 46.5 78.4 57.5 83.1
rect metal3 56.0 78.4 57.5 164.5

# Driver pull-up MDP: VDD band to the VDD plate, GATE band to a metal4 line
set mdp [block MDP sg13_hv_pmos 10 0.4 50 1 30.0 160.0 3.5]
rect metal2 49.5 154.68 $trig_left 154.88
rect metal2 $trig_left 154.5 $trig_right 155.3
tap5 $trig_left 154.5 $trig_right 155.3
foreach x1 {12.0 22.0 32.0 42.0} {
    stack_top $x1 155.0 [expr {$x1 + 6.0}] 159.3
}
rect via3 40.0 160.6 49.5 164.5
rect metal4 40.0 161.0 $bus_right 164.5
rect via3 56.0 161.0 57.5 164.5

# GATE reaches the clamp's gate bus through this via stack
rect via3 $bus_left 161.0 $bus_right 164.5
rect via2 $bus_left 161.0 $bus_right 164.5

# Coupling capacitor CC: fourteen 26 um units in two columns left of MC,
# bottom plates (GATE) joined on metal5 and taken down to the gate bus at
# every row, top plates (VDD) joined on TopMetal1 and taken up to the VDD
# stripes. The driver's metal4 line to the bus runs under them.
set cc_rows {}
for {set k 0} {$k < 7} {incr k} { lappend cc_rows [expr {4.5 + $k * 28.6}] }
set unit 0
foreach x0 $cc_columns {
    foreach y0 $cc_rows {
        incr unit
        box ${x0}um ${y0}um ${x0}um ${y0}um
        magic::gencell sg13g2::cap_cmim CC$unit w 26 l 26
        if {$y0 != [lindex $cc_rows end]} {
            rect metal5 [expr {$x0 + 5}] [expr {$y0 + 27}] [expr {$x0 + 22}] [expr {$y0 + 28.8}]
            rect metal6 [expr {$x0 + 8.6}] [expr {$y0 + 26.2}] [expr {$x0 + 18.6}] [expr {$y0 + 29.6}]
        }
        if {$x0 == [lindex $cc_columns 0]} {
            rect metal5 [expr {$x0 + 27}] [expr {$y0 + 5}] [expr {$x0 + 28.8}] [expr {$y0 + 22}]
            rect metal6 [expr {$x0 + 26.2}] [expr {$y0 + 8.6}] [expr {$x0 + 29.6}] [expr {$y0 + 18.6}]
        }
    }
}

# CC bottom plates to the gate bus at every row
rect metal5 [expr {$bus_left - 0.6}] [lindex $cc_rows 0] $bus_right [expr {[lindex $cc_rows end] + 27.2}]
foreach yc $rows {
    tap5 $bus_left [expr {$yc - 1.5}] $bus_right [expr {$yc + 1.5}]
}

# TopMetal2: VSS below, VDD above, each as four stripes on a spine at the
# right edge (layout/lib/clamp_stripes.tcl). Every MC strap lands on every
# stripe of its own net.
source [file join [file dirname [info script]] lib clamp_stripes.tcl]
set spine [expr {$x_left + ($straps - 1) * $pitch}]
set right [expr {$spine + 8.0}]
set vss_top [lindex [lindex $vss_stripes end] 1]
set vdd_bottom [lindex [lindex $vdd_stripes 0] 0]
set vdd_top [lindex [lindex $vdd_stripes end] 1]
foreach stripe $vss_stripes {
    rect metal7 0 [lindex $stripe 0] $right [lindex $stripe 1]
}
foreach stripe $vdd_stripes {
    rect metal7 0 [lindex $stripe 0] $right [lindex $stripe 1]
}
rect metal7 $spine 0.0 $right $vss_top
rect metal7 $spine $vdd_bottom $right $vdd_top
for {set s 0} {$s < $straps} {incr s} {
    set x1 [expr {$x_left + $s * $pitch + 0.3}]
    set x2 [expr {$x1 + $width - 0.6}]
    set stripes [expr {$s % 2 == 0 ? $vss_stripes : $vdd_stripes}]
    foreach stripe $stripes {
        set y1 [expr {max([lindex $stripe 0], 1.5) + 0.5}]
        set y2 [expr {min([lindex $stripe 1], 210.5) - 0.5}]
        rect via6 $x1 $y1 $x2 $y2
    }
}

# CC top plates to the VDD stripes
foreach x0 $cc_columns {
    foreach y0 $cc_rows {
        foreach stripe $vdd_stripes {
            set y1 [expr {max($y0 + 0.8, [lindex $stripe 0]) + 0.5}]
            set y2 [expr {min($y0 + 26.4, [lindex $stripe 1]) - 0.5}]
            if {$y2 - $y1 > 1.0} {
                rect via6 [expr {$x0 + 1.3}] $y1 [expr {$x0 + 25.9}] $y2
            }
        }
    }
}
pin VDD metal7 $spine $vdd_bottom $right $vdd_top
pin VSS metal7 $spine 0.0 $right $vss_top
puts [format "rail_clamp: %.2f um by %.2f um" $right $vdd_top]

# LU.b over every NMOS ring
foreach ring $lu_rings {
    lassign $ring name inner rows_nplus
    set far 0.0
    foreach rect $rows_nplus {
        set far [expr {max($far, [lu_distance $inner $rect])}]
    }
    puts [format "LU.b %s: N+ at most %.2f um from a tie" $name $far]
    if {$far > $lu_max} {
        error [format "LU.b: %s has N+ %.2f um from the nearest tie, more than %.1f um" $name $far $lu_max]
    }
}

gds write rail_clamp
quit -noprompt
