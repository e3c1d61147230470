# Feedback network: Rin and Rf of both sides interleaved in one rppd row
load feedback

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}

# array of 18 units of 1 x 15 um on a 1.48 um pitch, one guard ring
set cx 20.0
set y0 18.5
set pitch 1.48
set units 18
set half [expr {$units * $pitch / 2.0 + 0.32}]
box [expr {$cx - $half}]um [expr {$y0 - 8.49}]um [expr {$cx - $half}]um [expr {$y0 - 8.49}]um
magic::gencell sg13g2::rppd RARRAY w 1 l 15 nx $units bar 0

proc unitx {k} {
    global cx pitch units
    return [expr {$cx + ($k - ($units - 1) / 2.0) * $pitch}]
}

# Units 1 to 16 alternate between the sides and mirror about the centre.
# Each side's weighted Rf centroid (the series units, plus a fifth of the
# parallel units' mean) sits 0.15 pitch from its own Rin, the nearest an
# alternating row allows, so linear gradients nearly cancel in Rf/Rin.
# Units 0 and 17 are dummies shorted to the guard ring.
#   unit:  1    2    3    4    5    6    7    8    9    10   11   12   13   14   15   16
#          RFN7 RFP3 RFN6 RFP4 RFN5 RFP1 RFN2 RIP1 RIN1 RFP2 RFN1 RFP5 RFN4 RFP6 RFN3 RFP7
set nets {
    1 FN2 OUTP   2 FP2 OUTN   3 FN2 OUTP   4 FP2 OUTN
    5 FN2 OUTP   6 SUMP FP1   7 FN2 FN1    8 SUMP LINEP
    9 SUMN LINEN 10 FP2 FP1   11 SUMN FN1  12 FP2 OUTN
    13 FN2 OUTP  14 FP2 OUTN  15 FN2 OUTP  16 FP2 OUTN
}

# Metal3 track rows: three above the array, five below
set top [expr {$y0 + 9.1}]
set bottom [expr {$y0 - 9.9}]
array set row {
    SUMP 0 SUMN 0 FP2 1 FN2 2
    LINEP 0 LINEN 0 FP1 1 FN1 2 OUTN 3 OUTP 4
}
proc track {net side} {
    global row top bottom
    if {$side eq "top"} {
        set y [expr {$top + $row($net) * 1.4}]
    } else {
        set y [expr {$bottom - $row($net) * 1.4}]
    }
    return [list $y [expr {$y + 0.8}]]
}

# stubs from each terminal to its track
foreach {k upper lower} $nets {
    set x [unitx $k]
    lassign [track $upper top] t1 t2
    rect metal2 [expr {$x - 0.43}] [expr {$y0 + 7.555}] [expr {$x + 0.43}] $t2
    rect via2 [expr {$x - 0.43}] $t1 [expr {$x + 0.43}] $t2
    lappend span($upper) $x
    lassign [track $lower bottom] b1 b2
    rect metal2 [expr {$x - 0.43}] $b1 [expr {$x + 0.43}] [expr {$y0 - 7.555}]
    rect via2 [expr {$x - 0.43}] $b1 [expr {$x + 0.43}] $b2
    lappend span($lower) $x
}

# tracks run only as far as their units, the line and output tracks on to their ports
set width 40.0
set reach(LINEP) 0.0
set reach(LINEN) $width
set reach(OUTN) 4.0
set reach(OUTP) [expr {$width - 4.0}]
foreach net [array names span] {
    set xs [lsort -real $span($net)]
    set x1 [expr {[lindex $xs 0] - 0.43}]
    set x2 [expr {[lindex $xs end] + 0.43}]
    if {[info exists reach($net)]} {
        set x1 [expr {min($x1, $reach($net))}]
        set x2 [expr {max($x2, $reach($net))}]
    }
    if {[lsearch {SUMP SUMN FP2 FN2} $net] >= 0} {
        lassign [track $net top] y1 y2
    } else {
        lassign [track $net bottom] y1 y2
    }
    rect metal3 $x1 $y1 $x2 $y2
}

# dummies tied to the ring at both ends
foreach k {0 17} {
    set x [unitx $k]
    rect metal1 [expr {$x - 0.48}] [expr {$y0 + 7.6}] [expr {$x + 0.48}] [expr {$y0 + 8.5}]
    rect metal1 [expr {$x - 0.48}] [expr {$y0 - 8.5}] [expr {$x + 0.48}] [expr {$y0 - 7.6}]
}

# guard ring down to the VSS strap
set ring [expr {$half + 0.08}]
rect metal1 [expr {$cx - $ring - 1.4}] 0 [expr {$cx - $ring + 0.14}] [expr {$y0 - 6.0}]
rect metal1 [expr {$cx + $ring - 0.14}] 0 [expr {$cx + $ring + 1.4}] [expr {$y0 - 6.0}]

# Cf above the tracks, one each side, SUM on the top plate
set capy [expr {$y0 + 16.5}]
set ytop [expr {$capy + 4.5}]
set capw 5.0
set caph [expr {$capw / 2.0 + 0.6}]
foreach {name centre} [list CFP 11.0 CFN [expr {$width - 11.0}]] {
    box [expr {$centre - $caph}]um [expr {$capy - $caph}]um [expr {$centre - $caph}]um [expr {$capy - $caph}]um
    magic::gencell sg13g2::cap_cmim $name w $capw l $capw
}

# each side: output up the outer edge to the bottom plate, sum node up
# from its track to the top plate
set ports {
    OUTN 4.0 SUMP 15.8 P
    OUTP 35.0 SUMN 23.2 N
}
set index 3
foreach {out ox sum sx side} $ports {
    lassign [track $out bottom] y1 y2
    rect metal4 $ox $y1 [expr {$ox + 1.0}] $ytop
    rect via3 $ox $y1 [expr {$ox + 1.0}] $y2
    if {$side eq "P"} {
        rect metal5 $ox [expr {$capy - 1.0}] 8.3 [expr {$capy + 1.0}]
    } else {
        rect metal5 31.7 [expr {$capy - 1.0}] [expr {$ox + 1.0}] [expr {$capy + 1.0}]
    }
    rect via4 $ox [expr {$capy - 1.0}] [expr {$ox + 1.0}] [expr {$capy + 1.0}]

    lassign [track $sum top] y1 y2
    rect metal4 $sx $y1 [expr {$sx + 1.0}] $ytop
    rect via3 $sx $y1 [expr {$sx + 1.0}] $y2
    if {$side eq "P"} {
        set sx1 [expr {$sx - 0.3}]
        set sx2 [expr {$sx + 1.7}]
        rect metal6 12.5 [expr {$capy - 1.4}] [expr {$sx2 + 0.5}] [expr {$capy + 1.4}]
    } else {
        set sx1 [expr {$sx - 0.7}]
        set sx2 [expr {$sx + 1.3}]
        rect metal6 [expr {$sx1 - 0.5}] [expr {$capy - 1.4}] 27.5 [expr {$capy + 1.4}]
    }
    rect via4 $sx1 [expr {$capy - 1.0}] $sx2 [expr {$capy + 1.0}]
    rect via5 $sx1 [expr {$capy - 1.0}] $sx2 [expr {$capy + 1.0}]
}

# ports: lines at the sides, amplifier nodes at the top edge, VSS at the bottom
lassign [track LINEP bottom] y1 y2
pin LINEP metal3 0 $y1 1.0 $y2 1
pin LINEN metal3 [expr {$width - 1.0}] $y1 $width $y2 2
pin SUMP metal4 15.8 [expr {$ytop - 1.0}] 16.8 $ytop 3
pin SUMN metal4 23.2 [expr {$ytop - 1.0}] 24.2 $ytop 4
pin OUTP metal4 35.0 [expr {$ytop - 1.0}] 36.0 $ytop 5
pin OUTN metal4 4.0 [expr {$ytop - 1.0}] 5.0 $ytop 6
pin VSS metal1 0 0 $width 1.6 7

gds write feedback
quit -noprompt
