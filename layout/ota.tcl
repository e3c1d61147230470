# ota: NMOS-input folded cascode, drawn with the kit's device generators

# device sizes as in the schematic: total width (um), length (um), fingers
array set size {
    M1P  {66   0.2  12}
    M1N  {66   0.2  12}
    MT   {85   0.3  34}
    MTP  {230  0.2  40}
    MTN  {230  0.2  40}
    MCPP {100  0.13 20}
    MCPN {100  0.13 20}
    MCNP {27   0.3  6}
    MCNN {27   0.3  6}
    MSP  {13.2 0.3  6}
    MSN  {13.2 0.3  6}
    MLP  {13.2 0.2  4}
    MLN  {13.2 0.2  4}
    MB0  {2.5  0.3  1}
    MB1  {2.5  0.3  1}
    MB2  {2.5  0.3  1}
    MPB0 {10   0.2  2}
    MPB1 {10   0.2  2}
    MRP1 {11   0.2  2}
    MRP2 {16   0.3  4}
    MRN1 {4.5  0.3  1}
    MRN2 {2.9  0.3  1}
    DPP  {10   0.4  2}
    DPN  {10   0.4  2}
    DNP  {10   0.45 2}
    DNN  {10   0.45 2}
}

load ota
units microns
snap internal

proc finger {dev} { lassign $::size($dev) w l nf; return [expr {double($w) / $nf}] }
proc length {dev} { return [lindex $::size($dev) 1] }
proc fingers {dev} { return [lindex $::size($dev) 2] }
proc kind {dev} {
    switch -glob $dev {
        DP* { return sg13_hv_pmos }
        DN* { return sg13_hv_nmos }
        MTP - MTN - MCP? - ML? - MPB? - MRP? { return sg13_lv_pmos }
        default { return sg13_lv_nmos }
    }
}

# drawing primitives
proc um {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# A via cut array centred on (x, y), with both metals grown around it.
# Via1 gets 0.06 of metal past the cut box, which covers the one-sided
# enclosure rules of both layers.
proc via {level x y w h} {
    set below [list m1 m2 m3 m4 m5]
    set bottom [lindex $below [expr {$level - 1}]]
    set top [lindex $below $level]
    rect $bottom [expr {$x - $w/2 - 0.06}] [expr {$y - $h/2 - 0.06}] [expr {$x + $w/2 + 0.06}] [expr {$y + $h/2 + 0.06}]
    rect $top [expr {$x - $w/2 - 0.06}] [expr {$y - $h/2 - 0.06}] [expr {$x + $w/2 + 0.06}] [expr {$y + $h/2 + 0.06}]
    rect via$level [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

# Guard ring with its outer edge on the box; tap diffusion, contacts and
# metal1 of 0.36 um, wide enough to take via1 where a rail crosses it.
set ringw 0.36
proc ring {x0 y0 x1 y1 type} {
    set w $::ringw
    switch $type {
        n { set diff psd; set cont psc }
        p { set diff nsd; set cont nsc }
    }
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $w}]] \
        [list $x0 [expr {$y1 - $w}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $w}] $y1] \
        [list [expr {$x1 - $w}] $y0 $x1 $y1]]
    foreach s $sides { rect $diff {*}$s }
    foreach s $sides { rect m1 {*}$s }
    set i 0.07
    rect $cont [expr {$x0 + $i}] [expr {$y0 + $i}] [expr {$x1 - $i}] [expr {$y0 + $w - $i}]
    rect $cont [expr {$x0 + $i}] [expr {$y1 - $w + $i}] [expr {$x1 - $i}] [expr {$y1 - $i}]
    rect $cont [expr {$x0 + $i}] [expr {$y0 + $i}] [expr {$x0 + $w - $i}] [expr {$y1 - $i}]
    rect $cont [expr {$x1 - $w + $i}] [expr {$y0 + $i}] [expr {$x1 - $i}] [expr {$y1 - $i}]
}

# Units: one generator instance each, gates joined by the generator's poly
# bars at both ends, no generator vias (the rails below are ours).
proc place {inst dev nf x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::[kind $dev] $inst w [finger $dev] l [length $dev] nf $nf \
        guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0
    select cell $inst
    return [box values]
}

proc shift {inst dx dy} {
    select cell $inst
    if {$dx > 0} { move e [um $dx] }
    if {$dx < 0} { move w [um [expr {-$dx}]] }
    if {$dy > 0} { move n [um $dy] }
    if {$dy < 0} { move s [um [expr {-$dy}]] }
}

# A row is a list of units {inst dev nf gate stripes}: stripes names the
# net of each source/drain stripe from left to right, gate is the net of
# the poly bar used ("top:NET" for the upper bar, "tie" for the ring).
# Units are placed left to right with a gap, then centred in the ring.
# Each row is first placed apart from the others (identical units must not
# land on each other), measured, and moved into place by build.
set unitgap 0.5
set margin 0.45
set spare -100

proc measure {name units} {
    set x 0
    set ::spare [expr {$::spare - 20}]
    set widths {}
    set heights {}
    foreach u $units {
        lassign $u inst dev nf
        lassign [place $inst $dev $nf $x $::spare] bx0 by0 bx1 by1
        lappend widths [expr {$bx1 - $bx0}]
        lappend heights [expr {$by1 - $by0}]
        set x [expr {$x + ($bx1 - $bx0) + $::unitgap}]
    }
    set ::row($name,units) $units
    set ::row($name,width) [expr {$x - $::unitgap + 2 * ($::margin + $::ringw)}]
    set ::row($name,height) [expr {[tcl::mathfunc::max {*}$heights] + 2 * ($::margin + $::ringw)}]
}

# Place a measured row in the ring (x0, y0)-(x0 + width, y0 + height), draw
# the ring and the rails, and keep each rail's extent in rail(ROW,NET).
proc build {name x0 y0 width type body} {
    set units $::row($name,units)
    set height $::row($name,height)
    set yc [expr {$y0 + $height / 2}]
    set x [expr {$x0 + ($width - $::row($name,width)) / 2 + $::ringw + $::margin}]

    # final positions; stripe and bar coordinates follow from the centre
    set stripes {}
    set bars {}
    set hmin 1e9
    foreach u $units {
        lassign $u inst dev nf gate nets
        select cell $inst
        lassign [box values] bx0 by0 bx1 by1
        shift $inst [expr {$x - $bx0}] [expr {$yc - ($by0 + $by1) / 2}]
        set cx [expr {$x + ($bx1 - $bx0) / 2}]
        set x [expr {$x + ($bx1 - $bx0) + $::unitgap}]
        set w [finger $dev]
        set pitch [expr {[length $dev] + 0.38}]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend stripes [list [lindex $nets $k] [expr {$cx + ($k - $nf / 2.0) * $pitch}] $w]
        }
        set hmin [expr {min($hmin, $w / 2 - 0.07)}]
        set half [expr {$nf * $pitch / 2}]
        lappend bars [list $gate [expr {$cx - $half}] [expr {$cx + $half}] $w [lsort -unique $nets]]
    }
    ring $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}] $type

    # source/drain rails: nets whose spans do not overlap share a band,
    # except the body net, whose rail is carried out to the ring
    set order {}
    foreach s $stripes {
        lassign $s net sx
        if {$net eq "tie"} continue
        if {![info exists span($net)]} {
            lappend order $net
            set span($net) [list $sx $sx]
        }
        lassign $span($net) a b
        set span($net) [list [expr {min($a, $sx)}] [expr {max($b, $sx)}]]
    }
    set bands {}
    foreach net $order {
        lassign $span($net) a b
        set placed 0
        if {$net eq $body} { set b 1e9 }
        for {set i 0} {$i < [llength $bands] && $net ne $body} {incr i} {
            if {[lindex $bands $i] < $a - 0.8} {
                lset bands $i $b
                set band($net) $i
                set placed 1
                break
            }
        }
        if {!$placed} {
            set band($net) [llength $bands]
            lappend bands $b
        }
    }
    set n [llength $bands]
    set bottom [expr {$yc - $hmin + 0.06}]
    set pitch [expr {(2 * ($hmin - 0.06) + 0.3) / $n}]
    foreach net $order {
        lassign $span($net) a b
        if {$net eq $body} { set a $x0; set b [expr {$x0 + $width}] }
        set ry0 [expr {$bottom + $band($net) * $pitch}]
        set ry1 [expr {$ry0 + $pitch - 0.3}]
        if {$net ne $body} { set a [expr {$a - 0.2}]; set b [expr {$b + 0.2}] }
        rect m2 $a $ry0 $b $ry1
        set ::rail($name,$net) [list $a $ry0 $b $ry1]
    }
    foreach s $stripes {
        lassign $s net sx
        if {$net eq "tie"} continue
        lassign $::rail($name,$net) a ry0 b ry1
        rect via1 [expr {$sx - 0.1}] [expr {$ry0 + 0.01}] [expr {$sx + 0.1}] [expr {$ry1 - 0.01}]
    }

    # gate rails on the poly bars, widened in metal1 so that via1 fits
    foreach g $bars {
        lassign $g gate a b w nets
        set top [string match top:* $gate]
        set net [string map {top: {}} $gate]
        if {$top} {
            set by0 [expr {$yc + $w / 2 + 0.14}]
            set by1 [expr {$yc + $w / 2 + 0.37}]
        } else {
            set by0 [expr {$yc - $w / 2 - 0.37}]
            set by1 [expr {$yc - $w / 2 - 0.14}]
        }
        rect m1 $a $by0 $b $by1
        if {$net eq "tie" && $nets eq "tie"} {
            # dummy: gate, source and drain to the ring, so that LVS drops it
            rect m1 [expr {$a - 0.13}] $y0 [expr {$b + 0.13}] [expr {$yc - $w / 2 + 0.3}]
            continue
        }
        if {$net eq "tie"} {
            # gate to the ring
            set mid [expr {($a + $b) / 2}]
            rect m1 [expr {$mid - 0.15}] $y0 [expr {$mid + 0.15}] $by1
            continue
        }
        set key [expr {$top ? "$net,top" : "$net,bottom"}]
        if {![info exists gspan($key)]} { set gspan($key) [list $a $b $by0 $by1] }
        lassign $gspan($key) ga gb gy0 gy1
        set gspan($key) [list [expr {min($ga, $a)}] [expr {max($gb, $b)}] [expr {min($gy0, $by0)}] [expr {max($gy1, $by1)}]]
        rect via1 [expr {($a + $b) / 2 - 0.25}] [expr {$by0 + 0.015}] [expr {($a + $b) / 2 + 0.25}] [expr {$by1 - 0.015}]
    }
    foreach key [array names gspan] {
        lassign $gspan($key) a b by0 by1
        lassign [split $key ,] net side
        # the rail grows away from the device, over the ring
        if {$side eq "top"} {
            set ry0 $by0; set ry1 [expr {$by1 + 0.25}]
        } else {
            set ry0 [expr {$by0 - 0.25}]; set ry1 $by1
        }
        rect m2 $a $ry0 $b $ry1
        set ::rail($name,$net,gate) [list $a $ry0 $b $ry1]
    }
    return [expr {$y0 + $height}]
}

# Tie a body rail to the ring under both of its ends.
proc tie {name net} {
    lassign $::rail($name,$net) x0 ry0 x1 ry1
    set w $::ringw
    foreach x [list $x0 [expr {$x1 - $w}]] {
        rect via1 [expr {$x + 0.07}] [expr {$ry0 + 0.07}] [expr {$x + $w - 0.07}] [expr {$ry1 - 0.07}]
    }
}

# Unit patterns. The input pair is in units of two fingers, ABBA, with a
# dummy of two fingers at each end; an odd finger of each side goes to
# the ends. A dummy has every terminal on the ring ("tie").
proc pair {} {
    set nf [fingers M1P]
    set units [list [list DL M1P 2 tie {tie tie tie}]]
    set n [expr {$nf / 2}]
    if {$nf % 2} { lappend units [list P1 M1P 1 SUMP {FP TAIL}] }
    for {set i 0} {$i < 2 * $n} {incr i} {
        if {$i % 4 == 0 || $i % 4 == 3} {
            lappend units [list PA$i M1P 2 SUMP {TAIL FP TAIL}]
        } else {
            lappend units [list PB$i M1N 2 top:SUMN {TAIL FN TAIL}]
        }
    }
    if {$nf % 2} { lappend units [list N1 M1N 1 top:SUMN {TAIL FN}] }
    lappend units [list DR M1P 2 tie {tie tie tie}]
    return $units
}

# The folding sources share VDD and VBP, so they are one diffusion per row,
# with a dummy unit at each end. Units of two fingers (one drain stripe)
# run ABBA over all rows; every row holds as many of each, so the rows
# together are common-centroid.
set foldrows 2
proc fold {r} {
    set per [expr {[fingers MTP] / $::foldrows}]
    if {$per * $::foldrows != [fingers MTP] || $per % 4} { error "fold rows do not split evenly" }
    set stripes {VDD}
    for {set i [expr {$r * $per}]} {$i < ($r + 1) * $per} {incr i} {
        lappend stripes [expr {($i % 4 == 0 || $i % 4 == 3) ? "FP" : "FN"}] VDD
    }
    return [list [list FL$r MTP 2 tie {tie tie tie}] [list F$r MTP [expr {2 * $per}] VBP $stripes] \
                 [list FR$r MTP 2 tie {tie tie tie}]]
}

# Stripe nets of a device of nf fingers, source first.
proc alt {dev s d} {
    set nets {}
    for {set k 0} {$k <= [fingers $dev]} {incr k} {
        lappend nets [expr {$k % 2 ? $d : $s}]
    }
    return $nets
}
proc one {dev gate s d} { return [list $dev $dev [fingers $dev] $gate [alt $dev $s $d]] }

# Routing. Each net has a metal3 spine; a rail it crosses is dropped onto
# with via2, a rail elsewhere is tapped by a via stack and a metal4 line at
# the rail's height (or at yt, reached by a metal3 stub).
proc at {key} { lassign $::rail($key) a y0 b y1; return [expr {($a + $b) / 2}] }
proc mid {key} { lassign $::rail($key) a y0 b y1; return [expr {($y0 + $y1) / 2}] }
proc drop {key x w} {
    lassign $::rail($key) a y0 b y1
    if {$x - $w / 2 < $a - 1e-6 || $x + $w / 2 > $b + 1e-6} { error "drop on $key at $x is off the rail" }
    set h [expr {min($y1 - $y0 - 0.12, 1.2)}]
    via 2 $x [mid $key] [expr {$w - 0.12}] $h
    return [mid $key]
}
proc stub {key x yt} {
    set y [mid $key]
    via 2 $x $y 0.2 0.2
    rect m3 [expr {$x - 0.2}] [expr {min($y, $yt) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $yt) + 0.2}]
}
proc tap {key x xs {yt {}}} {
    if {$yt eq {}} { set yt [mid $key] }
    stub $key $x $yt
    via 3 $x $yt 0.2 0.2
    via 3 $xs $yt 0.2 0.2
    rect m4 [expr {min($x, $xs) - 0.16}] [expr {$yt - 0.16}] [expr {max($x, $xs) + 0.16}] [expr {$yt + 0.16}]
    return $yt
}
# Lengthen a rail in metal2 so that it reaches x (a narrower input pair
# leaves the spines beside its rails).
proc reach {key x} {
    lassign $::rail($key) a y0 b y1
    set a [expr {min($a, $x - 0.6)}]
    set b [expr {max($b, $x + 0.6)}]
    rect m2 $a $y0 $b $y1
    set ::rail($key) [list $a $y0 $b $y1]
}
proc link {key1 key2 x} {
    stub $key1 $x [mid $key2]
    via 2 $x [mid $key2] 0.2 0.2
}
proc spine {x w ys} {
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect m3 [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1
}
proc net {x w items} {
    set ys {}
    foreach item $items {
        set args [lassign $item what key]
        switch $what {
            drop { lappend ys [drop $key $x $w] }
            tap { lappend ys [tap $key [lindex $args 0] $x [lindex $args 1]] }
        }
    }
    spine $x $w $ys
}

# supply strap, metal1 to metal4, over a ring edge
proc strap {y0 y1} {
    foreach layer {m1 m2 m3 m4} { rect $layer 0 $y0 $::width $y1 }
    foreach level {1 2 3} {
        rect via$level 0.3 [expr {$y0 + 0.1}] [expr {$::width - 0.3}] [expr {$y1 - 0.1}]
    }
}
# Ports on metal4 at the edges: inputs and controls left, outputs right,
# the boosters' nets on their own sides, supplies on straps along the top
# and bottom.
proc pin {name index x0 y0 x1 y1} {
    rect m4 $x0 $y0 $x1 $y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c metal4
    port make $index
}
proc lead {name index x y side {h 0.6}} {
    set edge [expr {$side eq "left" ? 0 : $::width}]
    rect m4 [expr {min($x, $edge)}] [expr {$y - $h / 2}] [expr {max($x, $edge)}] [expr {$y + $h / 2}]
    via 3 $x $y [expr {$h - 0.2}] [expr {$h - 0.2}]
    if {$side eq "left"} {
        pin $name $index 0 [expr {$y - $h / 2}] 1.0 [expr {$y + $h / 2}]
    } else {
        pin $name $index [expr {$edge - 1.0}] [expr {$y - $h / 2}] $edge [expr {$y + $h / 2}]
    }
}
# A Tcl error would leave Magic at its prompt and stall make, so the
# drawing runs under catch and the script always quits.
file delete -force ota.gds
if {[catch {

# rows, bottom to top
measure clampn [list [one DNP tie VSS SUMP] [one DNN tie VSS SUMN]]
measure nbias  [list [one MB0 IBIAS VSS IBIAS] [one MB1 IBIAS VSS VBP] [one MB2 IBIAS VSS VCP] \
                    [one MRN2 IBIAS VSS RN] [one MRN1 top:VCN RN VCN]]
measure tail   [list [one MT IBIAS VSS TAIL]]
measure pair   [pair]
measure sink   [list [one MSP CMC VSS XN] [one MSN CMC VSS XP]]
measure ncas   [list [one MCNP VCN XN OUTN] [one MCNN VCN XP OUTP]]
measure clampp [list [one DPP tie VDD SUMP] [one DPN tie VDD SUMN]]
measure pbias  [list [one MLP VBP VDD SUMP] [one MPB0 VBP VDD VBP] [one MPB1 VBP VDD VCN] \
                    [one MRP1 VBP VDD REF] [one MRP2 top:VCP REF VCP] [one MLN VBP VDD SUMN]]
measure pcas   [list [one MCPP top:GP FP OUTN] [one MCPN top:GN FN OUTP]]
for {set r 0} {$r < $foldrows} {incr r} { measure fold$r [fold $r] }

set nrows {clampn nbias tail pair sink ncas}
set prows [list clampp pbias pcas]
for {set r 0} {$r < $foldrows} {incr r} { lappend prows fold$r }

# The spines beside the input pair fix the width; every row fits in it.
set width 36.6
foreach name [concat $nrows $prows] {
    if {$row($name,width) > $width} { error "row $name is wider than the cell" }
}

# Rings of one stack share their edges. The NMOS and PMOS stacks are
# 2 um apart, clear of the well.
set y 0
foreach name $nrows {
    set y [expr {[build $name 0 $y $width n VSS] - $ringw}]
}
set ntop [expr {$y + $ringw}]
set y [expr {$ntop + 2.0}]
set pbottom $y
foreach name $prows {
    set y [expr {[build $name 0 $y $width p VDD] - $ringw}]
}
set top [expr {$y + $ringw}]
rect nwell -0.4 [expr {$pbottom - 0.4}] [expr {$width + 0.4}] [expr {$top + 0.4}]

# body ties where a rail carries the ring's own net
foreach {name net} {clampn VSS nbias VSS tail VSS sink VSS clampp VDD pbias VDD} {
    tie $name $net
}
for {set r 0} {$r < $foldrows} {incr r} { tie fold$r VDD }

# diode connections inside the bias rows
link nbias,IBIAS nbias,IBIAS,gate [at nbias,IBIAS]
link nbias,VCN nbias,VCN,gate [at nbias,VCN]
link pbias,VBP pbias,VBP,gate [at pbias,VBP]
# clear of the OUTP spine
set vcpx [expr {[lindex $rail(pbias,VCP) 2] - 0.25}]
link pbias,VCP pbias,VCP,gate $vcpx

# folding nodes and outputs, mirrored about the centre line
foreach {key x} [list pair,FP 11.0 pair,FN [expr {$width - 11.0}] pair,TAIL 9.0 pair,TAIL 27.6 \
                     pair,SUMP,gate 7.3 pair,SUMN,gate 27.3] {
    reach $key $x
}
set fp {{drop pair,FP} {drop pcas,FP}}
set fn {{drop pair,FN} {drop pcas,FN}}
for {set r 0} {$r < $foldrows} {incr r} {
    lappend fp [list drop fold$r,FP]
    lappend fn [list drop fold$r,FN]
}
net 11.0 1.0 $fp
net [expr {$width - 11.0}] 1.0 $fn
net 14.7 0.8 {{drop ncas,OUTN} {drop pcas,OUTN}}
net [expr {$width - 14.7}] 0.8 {{drop ncas,OUTP} {drop pcas,OUTP}}
net 16.5 0.6 {{drop sink,XN} {drop ncas,XN}}
net [expr {$width - 16.5}] 0.6 {{drop sink,XP} {drop ncas,XP}}
foreach x {9.0 13.6 18.3 23.0 27.6} {
    net $x 1.0 {{drop tail,TAIL} {drop pair,TAIL}}
}

# summing nodes: pair gates, lift, clamps (the lifts tapped clear of the
# folding spines, the clamps below the boosters' leads)
net 4.9 0.6 [list [list tap clampn,SUMP [at clampn,SUMP]] {tap pair,SUMP,gate 7.3} \
    [list tap clampp,SUMP [at clampp,SUMP] [expr {[mid clampp,SUMP] - 2.0}]] \
    [list tap pbias,SUMP [expr {[lindex $rail(pbias,SUMP) 0] + 0.25}]]]
net [expr {$width - 4.9}] 0.6 [list [list tap clampn,SUMN [at clampn,SUMN]] {tap pair,SUMN,gate 27.3} \
    [list tap clampp,SUMN [at clampp,SUMN] [expr {[mid clampp,SUMN] - 2.0}]] \
    [list tap pbias,SUMN [expr {[lindex $rail(pbias,SUMN) 2] - 0.25}]]]

# bias lines up the left side
set vbp [list [list tap nbias,VBP [at nbias,VBP] [expr {[mid nbias,VBP] + 1.6}]] \
    [list tap pbias,VBP,gate [expr {[lindex $rail(pbias,VBP,gate) 0] + 0.25}]]]
for {set r 0} {$r < $foldrows} {incr r} {
    lappend vbp [list tap fold$r,VBP,gate [expr {[lindex $rail(fold$r,VBP,gate) 0] + 0.25}]]
}
net 0.9 0.6 $vbp
net 1.9 0.6 [list [list tap nbias,VCP [at nbias,VCP] [expr {[mid nbias,VCP] + 2.4}]] \
    [list tap pbias,VCP,gate $vcpx]]
net 2.9 0.6 [list [list tap nbias,VCN [at nbias,VCN]] \
    [list tap ncas,VCN,gate [expr {[lindex $rail(ncas,VCN,gate) 0] + 0.15}]] \
    [list tap pbias,VCN [at pbias,VCN] [expr {[mid pbias,VCN] + 1.4}]]]
net 3.9 0.6 [list [list tap nbias,IBIAS,gate [at nbias,IBIAS]] \
    [list tap tail,IBIAS,gate [expr {[lindex $rail(tail,IBIAS,gate) 0] + 0.4}]]]

# supplies
strap -0.8 0.36
strap [expr {$top - 0.36}] [expr {$top + 0.8}]

# REF hold cap over the folding sources. The bottom plate is VDD, taken
# down to the top strap clear of the MIM (Via4 keeps 0.81 from it); the
# top plate comes down on TopMetal1 past the bottom plate's lower edge to
# a TopVia1 stack onto the REF spine.
set centre [expr {$width / 2}]
set capw 18.0
set mimtop [expr {$top - 1.22}]
set capx [expr {$centre - $capw / 2 - 0.6}]
set capy [expr {$mimtop - $capw - 0.6}]
box [um $capx] [um $capy] [um $capx] [um $capy]
magic::gencell sg13g2::cap_cmim XCREF w $capw l $capw
set capx1 [expr {$capx + $capw + 1.2}]
rect m5 $capx [expr {$capy + $capw + 1.0}] $capx1 [expr {$top + 0.8}]
rect via4 [expr {$capx + 0.3}] [expr {$top - 0.26}] [expr {$capx1 - 0.3}] [expr {$top + 0.7}]
set refcap [expr {$capy - 1.3}]
rect m6 [expr {$centre - 0.82}] [expr {$refcap - 0.82}] [expr {$centre + 0.82}] [expr {$capy + 2.0}]
rect via5 [expr {$centre - 0.5}] [expr {$refcap - 0.5}] [expr {$centre + 0.5}] [expr {$refcap + 0.5}]
via 4 $centre $refcap 0.4 0.4
via 3 $centre $refcap 0.4 0.4

# The boosters' pins IN, REF and OUT lie 1.8, 2.6 and 16.67 um above the
# bottom of their 34.27 um cell. With a booster's top on the ota's top,
# they meet FP, REF and GP (FN, REF and GN) straight across.
set boost [expr {$top + 0.8 - 34.27}]
set fpy [expr {$boost + 1.8}]
set refy [expr {$boost + 2.6}]
set gpy [expr {$boost + 16.67}]

# REF: a spine on the centre line, between the two cascodes, from the cap
# down to a line across the cell
reach pbias,REF $centre
spine $centre 0.6 [list [drop pbias,REF $centre 0.6] $refy $refcap]

# ports
lead SUMP 1 4.9 [mid pair,SUMP,gate] left
lead SUMN 2 [expr {$width - 4.9}] [mid pair,SUMN,gate] right
lead OUTP 3 [expr {$width - 14.7}] [expr {$ntop + 1.5}] right
lead OUTN 4 14.7 [expr {$ntop + 0.5}] right
set x [expr {[lindex $rail(sink,CMC,gate) 0] + 0.4}]
tap sink,CMC,gate $x $x
lead CMC 5 $x [mid sink,CMC,gate] left
lead IBIAS 6 3.9 [mid nbias,IBIAS,gate] left

# boosters' nets, each side's on its own side and REF on both
lead FP 7 11.0 $fpy left 0.4
lead FN 8 [expr {$width - 11.0}] $fpy right 0.4
set x [expr {[lindex $rail(pcas,GP,gate) 0] + 0.4}]
tap pcas,GP,gate $x $x $gpy
lead GP 9 $x $gpy left 0.4
set x [expr {[lindex $rail(pcas,GN,gate) 2] - 0.4}]
tap pcas,GN,gate $x $x $gpy
lead GN 10 $x $gpy right 0.4
lead REF 11 $centre $refy left 0.4
lead REF 11 $centre $refy right 0.4

# Magic trims a label that a contact covers in part, so VDD is labelled
# on the strap either side of the cap's Via4.
pin VDD 12 0 [expr {$top - 0.36}] [expr {$capx + 0.2}] [expr {$top + 0.8}]
pin VDD 12 [expr {$capx1 - 0.2}] [expr {$top - 0.36}] $width [expr {$top + 0.8}]
pin VSS 13 0 -0.8 $width 0.36

gds write ota

} message]} { puts stderr "ota.tcl: $message" }
quit -noprompt
