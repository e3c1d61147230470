# The ESD stages, MP (node to VDD) above MN (node to VSS). esd_pad and
# esd_line differ only in their sizes, so both are drawn here; their scripts
# call esd_stage::draw, and subin_core.tcl takes the plates' heights from
# esd_stage::frame. Not a cell of its own.

namespace eval esd_stage {
    # Sizes, as in xschem/esd_pad.sch and xschem/esd_line.sch: the node's
    # name, MP's and MN's finger widths (um) and the rows of 25 two-finger
    # units per device. The reasons for the sizes are in the schematics.
    # Fingers under 2.5 um leave the node's via stacks (yc + 0.5 to yc + w/2)
    # too short for a TopVia1 cut, and the drains drop off the node.
    variable sizes {
        esd_pad  {PAD  2.5 3.8 4}
        esd_line {LINE 2.5 3.5 2}
    }
    variable nf 50
    variable xc 22.0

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

    # Stage block: m rows of nf fingers in one guard ring, centred on (cx, cy).
    # An even row has a strip at each end, so strips 0, 2, 4 ... go to the rail
    # and strips 1, 3 ... to the node: each node strip is the shared drain of one
    # two-finger unit. Metal2 covers the lower part of a rail strip and the
    # upper part of a pad strip only, which keeps the node's side coupling down.
    # Returns the row centres.
    proc stage_block {name device w l nf m cx cy} {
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

            # rail band over the lower gate strip and the rail ends, node band above
            rect metal3 [expr {$cx - $half - 0.1}] [expr {$yc - $hw - 0.32}] [expr {$cx + $half + 0.1}] [expr {$yc - 0.4}]
            rect metal3 [expr {$cx - $half - 0.1}] [expr {$yc + 0.4}] [expr {$cx + $half + 0.1}] [expr {$yc + $hw + 0.1}]
            for {set k 0} {$k < $nf} {incr k 2} {
                set xk [expr {$cx - $half + $k * $pitch}]
                rect via2 [expr {$xk + 0.3}] [expr {$yc - $hw - 0.32}] [expr {$xk + 2 * $pitch - 0.3}] [expr {$yc - $hw - 0.12}]
            }
            for {set k 0} {$k <= $nf} {incr k} {
                set xk [expr {$cx - $half + $k * $pitch}]
                if {$k % 2 == 0} {
                    rect via2 [expr {$xk - 0.1}] [expr {$yc - $hw + 0.45}] [expr {$xk + 0.1}] [expr {$yc - $hw + 1.0}]
                } else {
                    rect via2 [expr {$xk - 0.1}] [expr {$yc + $hw - 1.0}] [expr {$xk + 0.1}] [expr {$yc + $hw - 0.45}]
                }
            }

            # guard ring to the end strips, which are rail
            rect metal1 [expr {$cx - $half - 0.45}] [expr {$yc - $hw + 0.6}] [expr {$cx - $half}] [expr {$yc + $hw - 0.6}]
            rect metal1 [expr {$cx + $half}] [expr {$yc - $hw + 0.6}] [expr {$cx + $half + 0.45}] [expr {$yc + $hw - 0.6}]
        }
        return $centres
    }

    # Via stack from a band up to a TopMetal1 strap, inside the band. TopMetal1
    # must overlap a TopVia1 by 0.42 um, so via5 is drawn narrower than the strap.
    proc stack {x1 y1 x2 y2} {
        rect via3 $x1 $y1 $x2 $y2
        rect via4 $x1 $y1 $x2 $y2
        rect via5 [expr {$x1 + 0.35}] $y1 [expr {$x2 - 0.35}] $y2
    }
}

# Heights (um) of one stage: the MN and MP row-block centres and half
# heights, the top of the TopMetal1 straps and the cell's top edge, and the
# three TopMetal2 plates as {y1 y2}. Every coordinate follows from the rows.
proc esd_stage::frame {cell} {
    variable sizes
    lassign [dict get $sizes $cell] name wp wn rows
    set hn [expr {$rows * ($wn + 0.94) / 2.0}]
    set hp [expr {$rows * ($wp + 0.94) / 2.0}]
    set yn [expr {$hn + 1.0}]
    set yp [expr {$yn + $hn + 4.2 + $hp}]
    # at least 4.9 um above the MP centre, room for the VDD plate's TopVia2
    set top [expr {max($yp + $hp + 0.3, $yp + 4.9)}]
    set cell_top [expr {$top + 1.0}]
    return [dict create yn $yn yp $yp hn $hn hp $hp top $top cell_top $cell_top \
        vss [list 0 [expr {$yn - 1.5}]] \
        node [list [expr {$yn + 1.5}] [expr {$yp - 1.5}]] \
        vdd [list [expr {$yp + 1.5}] $cell_top]]
}

proc esd_stage::draw {cell} {
    variable sizes
    variable nf
    variable xc
    lassign [dict get $sizes $cell] name wp wn rows
    set f [frame $cell]
    dict with f {}
    load $cell
    set rows_n [stage_block MN sg13_hv_nmos $wn 0.45 $nf $rows $xc $yn]
    set rows_p [stage_block MP sg13_hv_pmos $wp 0.4 $nf $rows $xc $yp]

    # TopMetal1 straps across both blocks. Even straps are the node and run
    # through both; odd straps are VSS over MN and VDD over MP. Metal4 and
    # metal5 appear only in the via stacks, so the node crosses the rail bands
    # on TopMetal1 alone.
    set x_left [expr {$xc - 20.5}]
    set count 8
    set pitch 5.5
    set width 2.4
    set n_top [expr {$yn + $hn + 0.2}]
    set p_bot [expr {$yp - $hp - 0.2}]
    for {set s 0} {$s < $count} {incr s} {
        set x1 [expr {$x_left + $s * $pitch}]
        set x2 [expr {$x1 + $width}]
        if {$s % 2 == 0} {
            rect metal6 $x1 0.6 $x2 $top
            foreach yc $rows_n { stack $x1 [expr {$yc + 0.5}] $x2 [expr {$yc + $wn / 2.0}] }
            foreach yc $rows_p { stack $x1 [expr {$yc + 0.5}] $x2 [expr {$yc + $wp / 2.0}] }
        } else {
            rect metal6 $x1 0.6 $x2 $n_top
            rect metal6 $x1 $p_bot $x2 $top
            foreach yc $rows_n { stack $x1 [expr {$yc - $wn / 2.0 - 0.32}] $x2 [expr {$yc - 0.5}] }
            foreach yc $rows_p { stack $x1 [expr {$yc - $wp / 2.0 - 0.32}] $x2 [expr {$yc - 0.5}] }
        }
    }

    # TopMetal2 plates: VSS over the lower half of MN, the node across the
    # middle, VDD over the upper half of MP. The 1 A path enters and leaves here.
    set right [expr {2.0 * $xc}]
    foreach plate {vss node vdd} {
        lassign [set $plate] y1 y2
        rect metal7 0 $y1 $right $y2
    }
    for {set s 0} {$s < $count} {incr s} {
        set x1 [expr {$x_left + $s * $pitch + 0.2}]
        set x2 [expr {$x1 + $width - 0.4}]
        if {$s % 2 == 0} {
            rect via6 $x1 [expr {$yn + 2.0}] $x2 [expr {$yp - 2.0}]
        } else {
            rect via6 $x1 1.0 $x2 [expr {$yn - 2.0}]
            rect via6 $x1 [expr {$yp + 2.0}] $x2 [expr {$top - 0.5}]
        }
    }

    pin $name metal7 0 [lindex $node 0] 2 [lindex $node 1]
    pin VDD metal7 0 [lindex $vdd 0] 2 [lindex $vdd 1]
    pin VSS metal7 0 [lindex $vss 0] 2 [lindex $vss 1]
    gds write $cell
}
