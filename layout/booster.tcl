# booster: folded-cascode gain booster, drawn with the kit's device generators
load booster

proc um {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# A via cut centred on (x, y), with both metals 0.06 past it.
proc via {level x y w h} {
    set bottom [lindex {m1 m2 m3 m4} [expr {$level - 1}]]
    set top [lindex {m1 m2 m3 m4} $level]
    rect $bottom [expr {$x - $w/2 - 0.06}] [expr {$y - $h/2 - 0.06}] [expr {$x + $w/2 + 0.06}] [expr {$y + $h/2 + 0.06}]
    rect $top [expr {$x - $w/2 - 0.06}] [expr {$y - $h/2 - 0.06}] [expr {$x + $w/2 + 0.06}] [expr {$y + $h/2 + 0.06}]
    rect via$level [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

# Guard ring with its outer edge on the box, 0.36 wide.
set ringw 0.36
proc ring {x0 y0 x1 y1 type} {
    set w $::ringw
    if {$type eq "n"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    foreach side [list \
            [list $x0 $y0 $x1 [expr {$y0 + $w}]] [list $x0 [expr {$y1 - $w}] $x1 $y1] \
            [list $x0 $y0 [expr {$x0 + $w}] $y1] [list [expr {$x1 - $w}] $y0 $x1 $y1]] {
        rect $diff {*}$side
        rect m1 {*}$side
        lassign $side a b c d
        rect $cont [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
}

# Routing. Every transistor is drawn as single-finger units. NMOS gates are
# contacted at the bottom and PMOS gates at the top, so the sources and
# drains of both rows meet in the middle channel and the gates leave on
# the outer side. Each net has one metal3 track in a channel, reached by
# metal2 stubs and via2. Nets in two channels climb on a metal4 column.
set channel(0) {IN REF E1 BIAS}
set channel(1) {TAIL D1 PB D2 CB OUT E1 R}
set channel(2) {PB CB}
set pitch 0.8
proc tracky {ch net} {
    set k [lsearch $::channel($ch) $net]
    if {$k < 0} { error "$net has no track in channel $ch" }
    return [expr {$::base($ch) + $::pitch * $k + 0.2}]
}

# units: name, type, w, l, gate, left stripe, right stripe
set prow {
    MR2  p 0.5   0.3  CB R CB
    MR1  p 1.4   0.3  PB R VDD
    MPD  p 2.5   0.3  PB VDD PB
    DC1  p 6     0.13 VDD VDD VDD
    MC1A p 6     0.13 CB D1 E1
    MC2A p 6     0.13 CB OUT D2
    MC2B p 6     0.13 CB D2 OUT
    MC1B p 6     0.13 CB E1 D1
    DC2  p 6     0.13 VDD VDD VDD
    DS1  p 9     0.3  VDD VDD VDD
    MS1A p 9     0.3  PB D1 VDD
    MS2A p 9     0.3  PB VDD D2
    MS2B p 9     0.3  PB D2 VDD
    MS1B p 9     0.3  PB VDD D1
    DS2  p 9     0.3  VDD VDD VDD
}
set nbias {
    MNC  n 0.625 0.3  BIAS VSS CB
    MNP  n 1.25  0.3  BIAS VSS PB
}
set nmirror {
    DM1  n 1.5   0.2  VSS VSS VSS
    MM1  n 1.5   0.2  E1 E1 VSS
    MM2  n 1.5   0.2  E1 VSS OUT
    DM2  n 1.5   0.2  VSS VSS VSS
}
set npair {
    MT1  n 3     0.3  BIAS VSS TAIL
    DP1  n 4     0.13 VSS VSS VSS
    M1A  n 4     0.13 REF D1 TAIL
    M2A  n 4     0.13 IN TAIL D2
    M2B  n 4     0.13 IN D2 TAIL
    M1B  n 4     0.13 REF TAIL D1
    DP2  n 4     0.13 VSS VSS VSS
    MT2  n 3     0.3  BIAS TAIL VSS
}

# Matching. The pair M1/M2 is common-centroid (ABBA) with a dummy at each
# end, since its offset goes straight into IN less REF. The folding
# sources MS1/MS2 are ABBA with dummies too: their mismatch reaches the
# input at more than its own size (gm of 1 mS against the pair's 0.8 mS).
# The cascodes MC1/MC2 are ABBA with dummies because single-finger units
# cost nothing more and load D1 and D2 alike. The mirror MM1/MM2 has one
# finger a side, so it is drawn side by side between two dummies; its
# offset reaches the input at about 0.6 of its size and only moves the
# folding node by millivolts.

# Metal2 stubs of the PMOS row, which the NMOS stubs must clear in the
# middle channel. Stubs of one net clear each other too, since their via2
# cuts on a shared track need their own spacing.
set m2rects {}
proc clash {x0 y0 x1 y1 net} {
    foreach r $::m2rects {
        lassign $r a b c d n
        if {$a != $x0 && $x0 < $c + 0.21 && $x1 > $a - 0.21 && $y0 < $d + 0.21 && $y1 > $b - 0.21} {
            return 1
        }
    }
    return 0
}

# A metal2 stub from (x, y) towards the net's track, or to the ring for a
# rail; returns its rectangle with the via's pad.
proc stubrect {net x y ch ringy} {
    set ty [expr {$net eq "VSS" || $net eq "VDD" ? $ringy : [tracky $ch $net]}]
    return [list [expr {$x - 0.16}] [expr {min($y, $ty) - 0.16}] [expr {$x + 0.16}] [expr {max($y, $ty) + 0.16}] $net]
}
proc stub {net x y ch ringy} {
    if {$net eq "VSS" || $net eq "VDD"} {
        set ty $ringy
        via 1 $x $ty 0.2 0.2
    } else {
        set ty [tracky $ch $net]
        via 2 $x $ty 0.2 0.2
        lappend ::span($ch,$net) $x
    }
    rect m2 [expr {$x - 0.1}] [expr {min($y, $ty)}] [expr {$x + 0.1}] [expr {max($y, $ty)}]
}

# Unit geometry from the generator: the cell is l + 0.68 wide (PMOS 0.62
# more for its well), the diffusion starts 0.37 (NMOS) or 0.31 (PMOS)
# above the cell's bottom, and the gate contact sits 0.22 beyond it.
proc cellwidth {type l} { return [expr {$l + 0.68 + ($type eq "p" ? 0.62 : 0)}] }
proc stubs {x bottom sdch sdring unit} {
    lassign $unit name type w l gate left right
    set ox [expr {$x + [cellwidth $type $l] / 2.0}]
    set col [expr {$l / 2.0 + 0.19}]
    set sy [expr {$bottom + ($type eq "n" ? 0.37 : 0.31) + $w / 2.0}]
    return [list [list $left [expr {$ox - $col}] $sy $sdch $sdring] \
                 [list $right [expr {$ox + $col}] $sy $sdch $sdring]]
}

# Place a group of units from x at the given bottom. NMOS: gate contact
# under the diffusion, stubs of sources and drains up. PMOS: gate contact
# over the diffusion, stubs down. The PMOS row goes first; an NMOS group
# whose stubs would come too close to a PMOS stub moves right as a whole,
# so matched units keep their even pitch.
proc row {devices x bottom gap gatech sdch gatering sdring} {
    set units {}
    foreach {name type w l gate left right} $devices {
        lappend units [list $name $type $w $l $gate $left $right]
    }
    for {set shift 0} {$shift < 60} {incr shift} {
        set free 1
        set ux [expr {$x + 0.05 * $shift}]
        foreach u $units {
            lassign $u name type w l
            if {$type eq "n"} {
                foreach s [stubs $ux $bottom $sdch $sdring $u] {
                    if {[clash {*}[stubrect {*}$s]]} { set free 0 }
                }
            }
            set ux [expr {$ux + [cellwidth $type $l] + $gap}]
        }
        if {$free} break
    }
    if {!$free} { error "no clear place for [lindex $units 0 0]" }
    set x [expr {$x + 0.05 * $shift}]

    foreach u $units {
        lassign $u name type w l gate left right
        set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set top [expr {$type eq "n" ? 0 : 1}]
        # Under 1 um of width the generator's gate via sits closer to the
        # source and drain metal2 than M2.b allows, so such a gate gets its
        # own via further out.
        set own [expr {$w < 1.0}]
        box [um $x] [um $bottom] [um $x] [um $bottom]
        magic::gencell sg13g2::$model $name w $w l $l nf 1 topc $top botc [expr {1 - $top}] \
            viagate [expr {$own ? 0 : 100}]
        select cell $name
        lassign [box values] bx0 by0 bx1 by1
        if {abs($bx1 - $bx0 - [cellwidth $type $l]) > 0.001} { error "$name is [expr {$bx1 - $bx0}] wide" }
        set ox [expr {($bx0 + $bx1) / 2.0}]
        set col [expr {$l / 2.0 + 0.19}]
        if {$type eq "n"} {
            set gy [expr {$by0 + 0.37 - 0.22}]
        } else {
            set gy [expr {$by0 + 0.31 + $w + 0.22}]
        }
        if {$own} {
            set side [expr {$type eq "n" ? -1 : 1}]
            set vy [expr {$gy + $side * 0.3}]
            rect m1 [expr {$ox - 0.16}] [expr {min($gy, $vy + $side * 0.16)}] [expr {$ox + 0.16}] [expr {max($gy, $vy + $side * 0.16)}]
            via 1 $ox $vy 0.2 0.2
            set gy $vy
        }
        stub $gate $ox $gy $gatech $gatering
        if {$left eq $right} {
            # both columns on a rail: one metal2 bridge over their pads
            rect m2 [expr {$ox - $col - 0.16}] [expr {$sdring - 0.16}] [expr {$ox + $col + 0.16}] [expr {$sdring + 0.16}]
        }
        foreach s [stubs $bx0 $by0 $sdch $sdring $u] {
            stub {*}$s
            if {$type eq "p"} { lappend ::m2rects [stubrect {*}$s] }
        }
        set ::unitx($name) $ox
        set x [expr {$bx1 + $gap}]
    }
    return [expr {$x - $gap}]
}

# A Tcl error would leave Magic at its prompt and stall make, so the
# drawing runs under catch and the script always quits.
file delete -force booster.gds
if {[catch {

proc tallest {units} {
    set w 0
    foreach {name type wd l gate left right} $units { set w [expr {max($w, $wd)}] }
    return $w
}

# vertical plan, bottom up: VSS strap, gate channel, NMOS ring, middle
# channel, PMOS ring and well, gate channel, VDD strap
set strap 1.0
set base(0) [expr {$strap + 0.6}]
set ny0 [expr {$base(0) + $pitch * [llength $channel(0)] + 0.4}]
set nbottom [expr {$ny0 + $ringw + 0.7}]
set ny1 [expr {$nbottom + [tallest [concat $nbias $nmirror $npair]] + 0.55 + 0.7 + $ringw}]
set base(1) [expr {$ny1 + 0.6}]
set py0 [expr {$base(1) + $pitch * [llength $channel(1)] + 0.4}]
set pbottom [expr {$py0 + $ringw + 0.5}]
set py1 [expr {$pbottom + [tallest $prow] + 0.68 + 0.5 + $ringw}]
set base(2) [expr {$py1 + 0.6}]
set top [expr {$base(2) + $pitch * [llength $channel(2)] + 0.4 + $strap}]

# The PMOS row sets the width. Under it the NMOS bias sits left, the
# mirror under the cascodes and the pair with its tail under the folding
# sources, so D1, D2, E1 and OUT stay short.
proc span_of {units gap} {
    set w [expr {-$gap}]
    foreach {name type wd l gate left right} $units {
        set w [expr {$w + [cellwidth $type $l] + $gap}]
    }
    return $w
}
proc centre {a b} { return [expr {($::unitx($a) + $::unitx($b)) / 2.0}] }
set rx0 0.4
set x0 [expr {$rx0 + $ringw + 0.6}]
set pend [row $prow $x0 $pbottom 0.2 2 1 [expr {$py1 - $ringw / 2}] [expr {$py0 + $ringw / 2}]]
set nring [list [expr {$ny0 + $ringw / 2}] [expr {$ny1 - $ringw / 2}]]
set nend [row $nbias $x0 $nbottom 0.5 0 1 {*}$nring]
foreach {units a b} [list $nmirror MC2A MC2B $npair MS2A MS2B] {
    set x [expr {max($nend + 0.5, [centre $a $b] - [span_of $units 0.5] / 2)}]
    set nend [row $units $x $nbottom 0.5 0 1 {*}$nring]
}
set rx1 [expr {max($nend, $pend) + 0.6 + $ringw}]
set width [expr {$rx1 + 1.6}]

ring $rx0 $ny0 $rx1 $ny1 n
ring $rx0 $py0 $rx1 $py1 p
rect nwell [expr {$rx0 - 0.4}] [expr {$py0 - 0.4}] [expr {$rx1 + 0.4}] [expr {$py1 + 0.4}]

# diode connections and the mirror gate climb on metal4 columns
foreach {net x} [list E1 $unitx(MM1) PB $unitx(MPD) CB $unitx(MR2)] {
    set ys {}
    foreach ch {0 1 2} {
        if {[lsearch $channel($ch) $net] >= 0} {
            set y [tracky $ch $net]
            lappend ys $y
            lappend span($ch,$net) $x
            via 3 $x $y 0.2 0.2
        }
    }
    rect m4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.16}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.16}]
}

# ports on the right edge: their tracks run out to it
foreach {net ch} {IN 0 REF 0 BIAS 0 OUT 1} {
    lappend span($ch,$net) [expr {$width - 0.5}]
}

# tracks span their stubs
foreach key [array names span] {
    lassign [split $key ,] ch net
    set xs [lsort -real $span($key)]
    set y [tracky $ch $net]
    rect m3 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.2}]
}

# supply straps, metal1 to metal4, and the rings down and up to them
proc strap {y0 y1} {
    foreach layer {m1 m2 m3 m4} { rect $layer 0 $y0 $::width $y1 }
    foreach level {1 2 3} {
        rect via$level 0.3 [expr {$y0 + 0.1}] [expr {$::width - 0.3}] [expr {$y1 - 0.1}]
    }
}
strap 0 $strap
strap [expr {$top - $strap}] $top
foreach x [list [expr {$rx0 + $ringw / 2}] [expr {$rx1 - $ringw / 2}]] {
    rect m2 [expr {$x - 0.16}] 0.5 [expr {$x + 0.16}] [expr {$ny0 + $ringw / 2 + 0.16}]
    via 1 $x [expr {$ny0 + $ringw / 2}] 0.2 0.2
    rect m2 [expr {$x - 0.16}] [expr {$py1 - $ringw / 2 - 0.16}] [expr {$x + 0.16}] [expr {$top - 0.5}]
    via 1 $x [expr {$py1 - $ringw / 2}] 0.2 0.2
}

# ports
proc pin {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}
set index 0
foreach {net ch} {IN 0 REF 0 OUT 1 BIAS 0} {
    set y [tracky $ch $net]
    via 3 [expr {$width - 0.5}] $y 0.2 0.2
    pin $net [incr index] m4 [expr {$width - 1.0}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
}
pin VDD 5 m4 0 [expr {$top - $strap}] $width $top
pin VSS 6 m4 0 0 $width $strap

gds write booster

} message]} { puts stderr "booster.tcl: $message" }
quit -noprompt
