# Termination: two 50.6 ohm rppd legs over a 2 x 2 array of 29 um MIM units
load termination

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}

# centre-tap capacitor, four units on a 32 um pitch
set pitch 32.0
set unit 30.2
foreach {col row} {0 0 1 0 0 1 1 1} {
    box [expr {$col * $pitch}]um [expr {$row * $pitch}]um [expr {$col * $pitch}]um [expr {$row * $pitch}]um
    magic::gencell sg13g2::cap_cmim CB[expr {$row * 2 + $col + 1}] w 29 l 29
}
set span [expr {$pitch + $unit}]

# bottom plates joined into one Metal5 sheet for VSS
rect metal5 0 0 $span $span

# top plates joined on TopMetal1 for CT
foreach centre {15.1 47.1} {
    rect metal6 [expr {$centre - 2}] 15.1 [expr {$centre + 2}] 47.1
    rect metal6 15.1 [expr {$centre - 2}] 47.1 [expr {$centre + 2}]
}

# legs above the capacitor, mirrored about the centre line
set half 10.56
set leg 3.62
set middle [expr {$span / 2.0}]
set legy 68.805
set legs [list RP [expr {$middle - 16.54}] RN [expr {$middle + 16.54}]]
foreach {name x} $legs {
    box [expr {$x - $half}]um [expr {$legy - $leg / 2.0 - 0.99}]um [expr {$x - $half}]um [expr {$legy - $leg / 2.0 - 0.99}]um
    magic::gencell sg13g2::rppd $name w 20 l $leg bar 0
}

foreach {name x} $legs {
    set x1 [expr {$x - 9.93}]
    set x2 [expr {$x + 9.93}]

    # CT end down to the capacitor top plates
    rect metal2 $x1 63.0 $x2 [expr {$legy - $leg / 2.0 - 0.055}]
    rect via2 $x1 63.0 $x2 65.4
    rect via3 $x1 63.0 $x2 65.4
    rect via4 $x1 63.0 $x2 65.4
    rect via5 $x1 63.0 $x2 65.4
    rect metal6 [expr {$x1 - 0.5}] 44.0 [expr {$x2 + 0.5}] 65.9

    # line end up to TopMetal1
    rect metal2 $x1 [expr {$legy + $leg / 2.0 + 0.055}] $x2 75.0
    rect via2 $x1 72.4 $x2 75.0
    rect via3 $x1 72.4 $x2 75.0
    rect via4 $x1 72.4 $x2 75.0
    rect via5 $x1 72.4 $x2 75.0

    # guard ring to the VSS sheet, on the outer side
    if {$x < $middle} {
        set gx1 1.0
        set gx2 [expr {$x - 10.48}]
    } else {
        set gx1 [expr {$x + 10.48}]
        set gx2 [expr {$span - 1.0}]
    }
    rect metal1 $gx1 [expr {$legy - 2.5}] $gx2 [expr {$legy + 2.5}]
    rect via1 $gx1 [expr {$legy - 2.3}] [expr {$gx2 - 0.2}] [expr {$legy + 2.3}]
    rect via2 $gx1 [expr {$legy - 2.3}] [expr {$gx2 - 0.2}] [expr {$legy + 2.3}]
    rect via3 $gx1 [expr {$legy - 2.3}] [expr {$gx2 - 0.2}] [expr {$legy + 2.3}]
    rect via4 $gx1 [expr {$legy - 2.3}] [expr {$gx2 - 0.2}] [expr {$legy + 2.3}]
    rect metal5 $gx1 [expr {$span - 1}] [expr {$gx2 - 0.2}] [expr {$legy + 2.3}]
}

# line ports wide on TopMetal1 at the left and right edges
set rpx [expr {$middle - 16.54}]
set rnx [expr {$middle + 16.54}]
pin INP metal6 0 71.8 [expr {$rpx + 10.4}] 75.8 1
pin INN metal6 [expr {$rnx - 10.4}] 71.8 $span 75.8 2
pin VSS metal5 0 0 $span 4.0 3

gds write termination
quit -noprompt
