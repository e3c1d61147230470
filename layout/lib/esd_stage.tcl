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
    # Then the widths (um) of the node and rail straps, and how far (um)
    # Via3 and Via4 run along the band past a strap's edges, as far as the
    # stage's capacitance share allows.
    variable sizes {
        esd_pad  {PAD  2.5 3.8 4 3.0 2.4 0.0}
        esd_line {LINE 2.5 3.5 2 3.4 4.3 1.0}
    }
    variable nf 50
    variable lu_max 20.0
    # TopMetal1 rail sheets below MN and above MP, under a wide grid of
    # TopVia2 in the rail plates, clear of the node straps by TM1.b
    variable sheet_height 7.0
    variable tm1_space 1.64

    # Gap (um) between the end of a finger and the end of the generator's
    # Metal2 on a strip at 45 % coverage, read from its output. Via2 must
    # stop short of it: the Metal2 end keeps the gate strip's spacing.
    variable strip_gap {sg13_hv_nmos 0.13 sg13_hv_pmos 0.235}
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
        variable strip_gap
        set pitch [expr {$l + 0.38}]
        set dy [expr {$w + 0.94}]
        set half [expr {$nf * $pitch / 2.0}]
        set hw [expr {$w / 2.0}]
        set x0 [expr {$cx - $half - 0.51}]
        set strip_end [expr {$hw - [dict get $strip_gap $device]}]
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
            # Via2 over the whole Metal2 of every strip, less the 0.05 um
            # endcap, and the band's Metal3 out past the cut by the same.
            for {set k 0} {$k <= $nf} {incr k} {
                set xk [expr {$cx - $half + $k * $pitch}]
                if {$k % 2 == 0} {
                    rect via2 [expr {$xk - 0.1}] [expr {$yc - $strip_end + 0.05}] [expr {$xk + 0.1}] [expr {$yc - 0.09}]
                    rect metal3 [expr {$xk - 0.1}] [expr {$yc - 0.5}] [expr {$xk + 0.1}] [expr {$yc - 0.04}]
                } else {
                    rect via2 [expr {$xk - 0.1}] [expr {$yc + 0.09}] [expr {$xk + 0.1}] [expr {$yc + $strip_end - 0.05}]
                    rect metal3 [expr {$xk - 0.1}] [expr {$yc + 0.04}] [expr {$xk + 0.1}] [expr {$yc + 0.5}]
                }
            }

            # guard ring to the end strips, which are rail
            rect metal1 [expr {$cx - $half - 0.45}] [expr {$yc - $hw + 0.6}] [expr {$cx - $half}] [expr {$yc + $hw - 0.6}]
            rect metal1 [expr {$cx + $half}] [expr {$yc - $hw + 0.6}] [expr {$cx + $half + 0.45}] [expr {$yc + $hw - 0.6}]
        }
        return $centres
    }

    # Via stack from a band up to a TopMetal1 strap. Via3 and Via4 run reach
    # past the strap's edges along the band, within the cell's blocks. TopVia1 spans tv1 to tv2, and
    # TopMetal1 must overlap it by 0.42 um, so via5 is drawn narrower than
    # the strap. Metal3 to Metal5 run 0.05 um past the ends of Via3 and Via4
    # for the endcap rules, wherever the grid puts the cuts.
    proc stack {x1 y1 x2 y2 tv1 tv2 reach} {
        variable xc
        set v1 [expr {min($x1, max($x1 - $reach, $xc - 20.5))}]
        set v2 [expr {max($x2, min($x2 + $reach, $xc + 20.5))}]
        rect via3 $v1 $y1 $v2 $y2
        rect via4 $v1 $y1 $v2 $y2
        foreach metal {metal3 metal4 metal5} {
            rect $metal [expr {$v1 - 0.05}] $y1 [expr {$v2 + 0.05}] $y2
        }
        rect via5 [expr {$x1 + 0.35}] $tv1 [expr {$x2 - 0.35}] $tv2
    }

    # Node stacks on the upper band, rail stacks on the lower. TopVia1
    # comes in to 0.05 um from the row centre.
    proc node_stack {x1 x2 yc w reach} {
        stack $x1 [expr {$yc + 0.5}] $x2 [expr {$yc + $w / 2.0}] \
            [expr {$yc + 0.05}] [expr {$yc + $w / 2.0}] $reach
    }

    proc rail_stack {x1 x2 yc w reach} {
        stack $x1 [expr {$yc - $w / 2.0 - 0.32}] $x2 [expr {$yc - 0.5}] \
            [expr {$yc - $w / 2.0 - 0.32}] [expr {$yc - 0.05}] $reach
    }

    # LU.b: the largest distance from any point of a device's diffusion rows
    # to its guard ring. The ring's outer edge stands for the tie, which
    # errs long by the ring's width.
    proc tie_distance {name half hw centres} {
        variable xc
        select cell $name
        lassign [box values] rx1 ry1 rx2 ry2
        select clear
        set worst 0.0
        foreach yc $centres {
            set x [expr {max($xc - $half, min($xc + $half, ($rx1 + $rx2) / 2.0))}]
            set y [expr {max($yc - $hw, min($yc + $hw, ($ry1 + $ry2) / 2.0))}]
            set d [expr {min(min($x - $rx1, $rx2 - $x), min($y - $ry1, $ry2 - $y))}]
            set worst [expr {max($worst, $d)}]
        }
        return $worst
    }
}

# Heights (um) of one stage: the MN and MP row-block centres and half
# heights, the top of the TopMetal1 and the cell's top edge, and as {y1 y2}
# the node straps, the two rail sheets and the three TopMetal2 plates.
# Every coordinate follows from the rows.
proc esd_stage::frame {cell} {
    variable sizes
    variable sheet_height
    variable tm1_space
    lassign [dict get $sizes $cell] name wp wn rows
    set hn [expr {$rows * ($wn + 0.94) / 2.0}]
    set hp [expr {$rows * ($wp + 0.94) / 2.0}]
    set sheet_n_top [expr {0.6 + $sheet_height}]
    set node_bottom [expr {$sheet_n_top + $tm1_space}]
    # the node stacks' TopVia1 reaches from 0.05 um above a row centre to
    # the finger end, and the straps go 0.35 um past it for TV1.d
    set yn [expr {$node_bottom + 0.35 - 0.05 + ($rows - 1) * ($wn + 0.94) / 2.0}]
    set yp [expr {$yn + $hn + 4.2 + $hp}]
    set node_top [expr {$yp + ($rows - 1) * ($wp + 0.94) / 2.0 + $wp / 2.0 + 0.35}]
    set sheet_p_bottom [expr {$node_top + $tm1_space}]
    set top [expr {$sheet_p_bottom + $sheet_height}]
    set cell_top [expr {$top + 1.0}]
    return [dict create yn $yn yp $yp hn $hn hp $hp top $top cell_top $cell_top \
        node_straps [list $node_bottom $node_top] \
        sheet_n [list 0.6 $sheet_n_top] sheet_p [list $sheet_p_bottom $top] \
        vss [list 0 [expr {$yn - 1.5}]] \
        node [list [expr {$yn + 1.5}] [expr {$yp - 1.5}]] \
        vdd [list [expr {$yp + 1.5}] $cell_top]]
}

proc esd_stage::draw {cell} {
    variable sizes
    variable lu_max
    variable nf
    variable xc
    lassign [dict get $sizes $cell] name wp wn rows node_width rail_width reach
    set f [frame $cell]
    dict with f {}
    load $cell
    set rows_n [stage_block MN sg13_hv_nmos $wn 0.45 $nf $rows $xc $yn]
    set rows_p [stage_block MP sg13_hv_pmos $wp 0.4 $nf $rows $xc $yp]
    set tie [tie_distance MN [expr {$nf * 0.83 / 2.0}] [expr {$wn / 2.0}] $rows_n]
    puts "MN: N+ at most $tie um from its ring"
    if {$tie > $lu_max} { error "$cell: MN's N+ reaches $tie um from its guard ring (LU.b, $lu_max um)" }

    # TopMetal1 straps across both blocks. Even straps are the node and run
    # through both; odd straps are VSS over MN and VDD over MP, and join the
    # rail sheets below MN and above MP. Metal4 and metal5 appear only in the
    # via stacks, so the node crosses the rail bands on TopMetal1 alone.
    set count 8
    set pitch 5.5

    set p_bot [expr {$yp - $hp - 0.2}]
    set straps {}
    for {set s 0} {$s < $count} {incr s} {
        set mid [expr {$xc - 19.3 + $s * $pitch}]
        set half_width [expr {($s % 2 == 0 ? $node_width : $rail_width) / 2.0}]
        set x1 [expr {$mid - $half_width}]
        set x2 [expr {$mid + $half_width}]
        lappend straps $x1 $x2
        if {$s % 2 == 0} {
            rect metal6 $x1 [lindex $node_straps 0] $x2 [lindex $node_straps 1]
            foreach yc $rows_n { node_stack $x1 $x2 $yc $wn $reach }
            foreach yc $rows_p { node_stack $x1 $x2 $yc $wp $reach }
        } else {
            rect metal6 $x1 0.6 $x2 [expr {[lindex $rows_n end] + 0.3}]
            rect metal6 $x1 $p_bot $x2 $top
            foreach yc $rows_n { rail_stack $x1 $x2 $yc $wn $reach }
            foreach yc $rows_p { rail_stack $x1 $x2 $yc $wp $reach }
        }
    }

    set sheet_x1 [lindex $straps 0]
    set sheet_x2 [lindex $straps end]
    foreach sheet [list $sheet_n $sheet_p] {
        lassign $sheet y1 y2
        rect metal6 $sheet_x1 $y1 $sheet_x2 $y2
        rect via6 $sheet_x1 $y1 $sheet_x2 $y2
    }

    # TopMetal2 plates: VSS over the lower half of MN, the node across the
    # middle, VDD over the upper half of MP. The 1 A path enters and leaves here.
    set right [expr {2.0 * $xc}]
    foreach plate {vss node vdd} {
        lassign [set $plate] y1 y2
        rect metal7 0 $y1 $right $y2
    }
    set s 0
    foreach {x1 x2} $straps {
        set x1 [expr {$x1 + 0.2}]
        set x2 [expr {$x2 - 0.2}]
        if {$s % 2 == 0} {
            rect via6 $x1 [expr {$yn + 2.0}] $x2 [expr {$yp - 2.0}]
        } else {
            rect via6 $x1 1.0 $x2 [expr {$yn - 2.0}]
            rect via6 $x1 [expr {$yp + 2.0}] $x2 [expr {$top - 0.5}]
        }
        incr s
    }

    pin $name metal7 0 [lindex $node 0] 2 [lindex $node 1]
    pin VDD metal7 0 [lindex $vdd 0] 2 [lindex $vdd 1]
    pin VSS metal7 0 [lindex $vss 0] 2 [lindex $vss 1]
    gds write $cell
}
