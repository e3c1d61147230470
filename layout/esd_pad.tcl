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

# One block of m rows of nf fingers inside one guard ring, centred on (cx, cy).
# The generator puts a source/drain strip at both ends of an even row, so
# strips 0, 2, 4 ... go to the rail and strips 1, 3 ... to the pad: every pad
# strip sits between two gates, one two-finger unit with its own drain.
proc stage_block {name device w l nf m cx cy} {
    set pitch [expr {$l + 0.38}]
    set dy [expr {$w + 0.94}]
    set half [expr {$nf * $pitch / 2.0}]
    set x0 [expr {$cx - $half - 0.51}]
    set y0 [expr {$cy - $m * $dy / 2.0 - 0.12}]
    box ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sg13g2::$device $name w $w l $l nf $nf m $m guard 1 conn_gates 1

    for {set row 0} {$row < $m} {incr row} {
        set yc [expr {$cy + ($row - ($m - 1) / 2.0) * $dy}]
        set hw [expr {$w / 2.0}]

        # rail band over the lower half and the gate strip, pad band above
        rect metal3 [expr {$cx - $half - 0.1}] [expr {$yc - $hw - 0.32}] [expr {$cx + $half + 0.1}] [expr {$yc - 0.15}]
        rect metal3 [expr {$cx - $half - 0.1}] [expr {$yc + 0.15}] [expr {$cx + $half + 0.1}] [expr {$yc + $hw + 0.35}]
        rect via2 [expr {$cx - $half + 0.1}] [expr {$yc - $hw - 0.32}] [expr {$cx + $half - 0.1}] [expr {$yc - $hw - 0.12}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$cx - $half + $k * $pitch}]
            if {$k % 2 == 0} {
                rect via2 [expr {$xk - 0.1}] [expr {$yc - $hw + 0.3}] [expr {$xk + 0.1}] [expr {$yc - 0.25}]
            } else {
                rect via2 [expr {$xk - 0.1}] [expr {$yc + 0.25}] [expr {$xk + 0.1}] [expr {$yc + $hw - 0.3}]
            }
        }

        # guard ring to the end strips, which are rail
        rect metal1 [expr {$cx - $half - 0.45}] [expr {$yc - $hw + 0.6}] [expr {$cx - $half}] [expr {$yc + $hw - 0.6}]
        rect metal1 [expr {$cx + $half}] [expr {$yc - $hw + 0.6}] [expr {$cx + $half + 0.45}] [expr {$yc + $hw - 0.6}]
    }
}

# Vertical straps from metal4 to TopMetal1, pad and rail alternating, with
# via3 where a strap crosses a band of its own net.
proc straps {x_left count pitch width y1 y2 net_of} {
    for {set s 0} {$s < $count} {incr s} {
        set x1 [expr {$x_left + $s * $pitch}]
        set x2 [expr {$x1 + $width}]
        foreach layer {metal4 metal5 metal6} {
            rect $layer $x1 $y1 $x2 $y2
        }
        rect via4 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        rect via5 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
    }
}

proc strap_vias {x_left count pitch width parity w m dy cy} {
    for {set s $parity} {$s < $count} {incr s 2} {
        set x1 [expr {$x_left + $s * $pitch + 0.15}]
        set x2 [expr {$x_left + $s * $pitch + $width - 0.15}]
        for {set row 0} {$row < $m} {incr row} {
            set yc [expr {$cy + ($row - ($m - 1) / 2.0) * $dy}]
            set hw [expr {$w / 2.0}]
            if {$parity == 0} {
                rect via3 $x1 [expr {$yc + 0.25}] $x2 [expr {$yc + $hw + 0.25}]
            } else {
                rect via3 $x1 [expr {$yc - $hw - 0.22}] $x2 [expr {$yc - 0.25}]
            }
        }
    }
}

proc via6_on {x_left count pitch width parity y1 y2} {
    for {set s $parity} {$s < $count} {incr s 2} {
        set x1 [expr {$x_left + $s * $pitch + 0.5}]
        set x2 [expr {$x_left + $s * $pitch + $width - 0.5}]
        rect via6 $x1 $y1 $x2 $y2
    }
}

# MP: 100 units of two 3.5 um fingers; MN: 100 units of two 5.5 um fingers
set xc 22.0
set yn 13.7
set yp 39.6
stage_block MN sg13_hv_nmos 5.5 0.45 50 4 $xc $yn
stage_block MP sg13_hv_pmos 3.5 0.4 50 4 $xc $yp

# Eight straps over both blocks; even straps are PAD and run through both,
# odd straps are VSS over MN and VDD over MP.
set x_left [expr {$xc - 21.0}]
set count 8
set pitch 5.25
set width 3.25
set n_top [expr {$yn + 13.0}]
set p_bot [expr {$yp - 9.2}]
for {set s 0} {$s < $count} {incr s 2} {
    straps [expr {$x_left + $s * $pitch}] 1 $pitch $width 0.6 [expr {$yp + 9.2}] {}
}
for {set s 1} {$s < $count} {incr s 2} {
    straps [expr {$x_left + $s * $pitch}] 1 $pitch $width 0.6 $n_top {}
    straps [expr {$x_left + $s * $pitch}] 1 $pitch $width $p_bot [expr {$yp + 9.2}] {}
}
strap_vias $x_left $count $pitch $width 0 5.5 4 6.44 $yn
strap_vias $x_left $count $pitch $width 1 5.5 4 6.44 $yn
strap_vias $x_left $count $pitch $width 0 3.5 4 4.44 $yp
strap_vias $x_left $count $pitch $width 1 3.5 4 4.44 $yp

# TopMetal2 plates: VSS under the lower half of MN, PAD across the middle,
# VDD over the upper half of MP. The 1 A path enters and leaves here.
set cell_right [expr {2.0 * $xc}]
set cell_top [expr {$yp + 10.2}]
rect metal7 0 0 $cell_right [expr {$yn - 1.5}]
rect metal7 0 [expr {$yn + 1.5}] $cell_right [expr {$yp - 1.5}]
rect metal7 0 [expr {$yp + 1.5}] $cell_right $cell_top
via6_on $x_left $count $pitch $width 1 1.0 [expr {$yn - 2.0}]
via6_on $x_left $count $pitch $width 0 [expr {$yn + 2.0}] [expr {$yp - 2.0}]
via6_on $x_left $count $pitch $width 1 [expr {$yp + 2.0}] [expr {$yp + 8.7}]

pin PAD metal7 0 [expr {$yn + 1.5}] 2 [expr {$yp - 1.5}]
pin VDD metal7 0 [expr {$yp + 1.5}] 2 $cell_top
pin VSS metal7 0 0 2 [expr {$yn - 1.5}]

gds write esd_pad
quit -noprompt
