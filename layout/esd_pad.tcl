# esd_pad: pad stage, MP (pad to VDD) above MN (pad to VSS)
load esd_pad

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
# and strips 1, 3 ... to the pad: each pad strip is the shared drain of one
# two-finger unit. Metal2 covers the lower part of a rail strip and the
# upper part of a pad strip only, which keeps the pad's side coupling down.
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

        # rail band over the lower gate strip and the rail ends, pad band above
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

# MP: 100 units of two 3.5 um fingers; MN: 100 units of two 5.5 um fingers
set xc 22.0
set yn 13.7
set yp 39.6
set rows_n [stage_block MN sg13_hv_nmos 5.5 0.45 50 4 $xc $yn]
set rows_p [stage_block MP sg13_hv_pmos 3.5 0.4 50 4 $xc $yp]

# TopMetal1 straps across both blocks. Even straps are PAD and run through
# both; odd straps are VSS over MN and VDD over MP. Metal4 and metal5 appear
# only in the via stacks, so the pad crosses the rail bands on TopMetal1 alone.
set x_left [expr {$xc - 20.5}]
set count 8
set pitch 5.5
set width 2.4
set n_top [expr {$yn + 13.0}]
set p_bot [expr {$yp - 9.2}]
set top [expr {$yp + 9.2}]
for {set s 0} {$s < $count} {incr s} {
    set x1 [expr {$x_left + $s * $pitch}]
    set x2 [expr {$x1 + $width}]
    if {$s % 2 == 0} {
        rect metal6 $x1 0.6 $x2 $top
        foreach yc $rows_n { stack $x1 [expr {$yc + 0.5}] $x2 [expr {$yc + 2.75}] }
        foreach yc $rows_p { stack $x1 [expr {$yc + 0.5}] $x2 [expr {$yc + 1.75}] }
    } else {
        rect metal6 $x1 0.6 $x2 $n_top
        rect metal6 $x1 $p_bot $x2 $top
        foreach yc $rows_n { stack $x1 [expr {$yc - 3.07}] $x2 [expr {$yc - 0.5}] }
        foreach yc $rows_p { stack $x1 [expr {$yc - 2.07}] $x2 [expr {$yc - 0.5}] }
    }
}

# TopMetal2 plates: VSS over the lower half of MN, PAD across the middle,
# VDD over the upper half of MP. The 1 A path enters and leaves here.
set right [expr {2.0 * $xc}]
set cell_top [expr {$yp + 10.2}]
rect metal7 0 0 $right [expr {$yn - 1.5}]
rect metal7 0 [expr {$yn + 1.5}] $right [expr {$yp - 1.5}]
rect metal7 0 [expr {$yp + 1.5}] $right $cell_top
for {set s 0} {$s < $count} {incr s} {
    set x1 [expr {$x_left + $s * $pitch + 0.2}]
    set x2 [expr {$x1 + $width - 0.4}]
    if {$s % 2 == 0} {
        rect via6 $x1 [expr {$yn + 2.0}] $x2 [expr {$yp - 2.0}]
    } else {
        rect via6 $x1 1.0 $x2 [expr {$yn - 2.0}]
        rect via6 $x1 [expr {$yp + 2.0}] $x2 [expr {$yp + 8.7}]
    }
}

pin PAD metal7 0 [expr {$yn + 1.5}] 2 [expr {$yp - 1.5}]
pin VDD metal7 0 [expr {$yp + 1.5}] 2 $cell_top
pin VSS metal7 0 0 2 [expr {$yn - 1.5}]

gds write esd_pad
quit -noprompt
