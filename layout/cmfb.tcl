# CMFB: sense resistors and bypass caps, fast error pair, servo pair and integrator
load cmfb

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Routing: every transistor is a single finger. NMOS gates are contacted at
# the top and PMOS gates at the bottom, so both gate sets meet in the middle
# channel and the source/drain columns leave on the outer side. Each net
# has its own Metal3 track in a channel, reached by Metal2 stubs and via2.
# Nets in more than one channel climb on their own Metal4 column.
set channel(0) {VSS CT ST DA DB CMC DS SRV}
set channel(1) {VBN VOCM CMS CMC DA DB DS SRV}
set channel(2) {DA DB CMC DS SRV VDD}
set base(0) 1.0
set base(1) 19.7
set base(2) 39.8
proc tracky {ch net} {
    set k [lsearch $::channel($ch) $net]
    return [expr {$::base($ch) + 1.2 * $k + 0.3}]
}

# rows: name, type, w, l, gate, left column, right column
set nrow {
    DA1 n 5 0.3 VSS VSS VSS
    MA1 n 5 0.3 CMS DA CT
    MB1 n 5 0.3 VOCM DB CT
    MB2 n 5 0.3 VOCM CT DB
    MA2 n 5 0.3 CMS CT DA
    DA2 n 5 0.3 VSS VSS VSS
    MT1 n 2.5 0.3 VBN CT VSS
    MT2 n 2.5 0.3 VBN VSS CT
    ND n 2.5 0.3 CMC CMC VSS
    DS1 n 1 1 VSS VSS VSS
    MSA1 n 1 1 VOCM DS ST
    MSB1 n 1 1 CMS SRV ST
    MSB2 n 1 1 CMS ST SRV
    MSA2 n 1 1 VOCM ST DS
    DS2 n 1 1 VSS VSS VSS
    MST n 1 1 VBN ST VSS
}
set prow {
    PA1 p 5 0.3 DA DA VDD
    PA2 p 5 0.3 DA VDD DA
    PB1 p 5 0.3 DB DB VDD
    PB2 p 5 0.3 DB VDD DB
    PC p 6 0.3 DA CMC VDD
    PSD p 1 1 DS DS VDD
    PSM p 1 1 DS SRV VDD
    PTR p 5 1 SRV CMC VDD
}

# rings: outer box, Metal1 and tap contacts, 0.36 wide
set ringw 0.36
proc ring {x1 y1 x2 y2 diff cont} {
    set w $::ringw
    foreach side [list \
            [list $x1 $y1 $x2 [expr {$y1 + $w}]] [list $x1 [expr {$y2 - $w}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + $w}] $y2] [list [expr {$x2 - $w}] $y1 $x2 $y2]] {
        rect $diff {*}$side
        rect metal1 {*}$side
        lassign $side a b c d
        rect $cont [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
}

set rowx 14.0
set nbottom 12.0
set pbottom 31.0
set nring [list 13.0 11.0]
set pring [list 13.0 30.0]

proc stub {net x y ch ringy} {
    # a Metal2 stub from (x, y) to the net's track, or to the ring for a rail
    if {$net eq "VSS" || $net eq "VDD"} {
        set ty $ringy
        set layer via1
    } else {
        set ty [tracky $ch $net]
        set layer via2
        lappend ::span($ch,$net) $x
    }
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $ty)}] [expr {$x + 0.1}] [expr {max($y, $ty)}]
    pad $layer $x $ty
}

proc row {devices bottom gatech sdch gatering sdring} {
    set x $::rowx
    foreach {name type w l gate left right} $devices {
        set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set top [expr {$type eq "n" ? 1 : 0}]
        box ${x}um ${bottom}um ${x}um ${bottom}um
        magic::gencell sg13g2::$model $name w $w l $l nf 1 topc $top botc [expr {1 - $top}]
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        set ox [expr {($bx1 + $bx2) / 2.0}]
        set oy [expr {$by1 + $w / 2.0 + 0.275}]
        set side [expr {$type eq "n" ? 1 : -1}]
        set gy [expr {$oy + $side * ($w / 2.0 + 0.125)}]
        set sy [expr {$oy - $side * 0.095}]
        set col [expr {$l / 2.0 + 0.19}]
        stub $gate $ox $gy $gatech $gatering
        if {$left eq $right} {
            # both columns on one net: one bridge below or above the device
            set ty [expr {$left eq "VSS" || $left eq "VDD" ? $sdring : [tracky $sdch $left]}]
            stub $left [expr {$ox - $col}] $sy $sdch $sdring
            rect metal2 [expr {$ox - $col - 0.1}] [expr {min($sy, $ty)}] [expr {$ox + $col + 0.1}] [expr {max($sy, $ty)}]
            if {$left eq "VSS" || $left eq "VDD"} {
                rect via1 [expr {$ox - $col - 0.1}] [expr {$ty - 0.3}] [expr {$ox + $col + 0.1}] [expr {$ty + 0.3}]
            }
        } else {
            stub $left [expr {$ox - $col}] $sy $sdch $sdring
            stub $right [expr {$ox + $col}] $sy $sdch $sdring
        }
        set x [expr {$bx2 + 1.0}]
    }
    return $x
}

# NMOS row in its substrate ring, PMOS row in its well and ring
set nend [row $nrow $nbottom 1 0 [expr {18.55 - 0.18}] [expr {11.0 + 0.18}]]
set pend [row $prow $pbottom 1 2 [expr {30.0 + 0.18}] [expr {38.68 - 0.18}]]
set ringx2 [expr {max($nend, $pend) + 0.0}]
ring 13.0 11.0 $ringx2 18.55 psd psc
rect nwell 12.6 29.6 [expr {$ringx2 + 0.4}] 39.08
ring 13.0 30.0 $ringx2 38.68 nsd nsc

# rails: NMOS ring down to the VSS track, PMOS ring up to the VDD track
set vssy [tracky 0 VSS]
set vddy [tracky 2 VDD]
rect metal2 13.08 $vssy 13.28 11.18
pad via1 13.18 11.18
pad via2 13.18 $vssy
rect metal2 13.08 38.5 13.28 $vddy
pad via1 13.18 38.5
pad via2 13.18 $vddy
lappend span(2,VDD) 13.18

# sense resistors left of the rows, bottom ends on the CMS track
set rlen 57
set cmsy [tracky 1 CMS]
set resy [expr {$cmsy + $rlen / 2.0 + 0.24}]
foreach {name x} {RSP 4.0 RSN 9.5} {
    box [expr {$x - 0.81}]um [expr {$resy - $rlen / 2.0 - 0.99}]um [expr {$x - 0.81}]um [expr {$resy - $rlen / 2.0 - 0.99}]um
    magic::gencell sg13g2::rhigh $name w 0.5 l $rlen bar 0
    pad via2 $x $cmsy
    lappend span(1,CMS) $x
}

# Sense bypass caps above the resistors, OUT on the top plates. They keep
# the centres, ports and outline of the 6 um caps drawn first, so the core
# connects to the cell as before.
set capy [expr {$resy + $rlen / 2.0 + 0.24 + 6.0}]
set capw 3.0
set caph [expr {$capw / 2.0 + 0.6}]
foreach {name x} {CSP 3.6 CSN 14.1} {
    box [expr {$x - $caph}]um [expr {$capy - $caph}]um [expr {$x - $caph}]um [expr {$capy - $caph}]um
    magic::gencell sg13g2::cap_cmim $name w $capw l $capw
}
rect metal5 [expr {3.6 + $caph - 0.5}] [expr {$capy - $caph}] [expr {14.1 - $caph + 0.5}] [expr {$capy + $caph}]
set topy [expr {$resy + $rlen / 2.0 + 0.24}]
foreach {x cx} {4.0 3.6 9.5 14.1} {
    rect metal2 [expr {$x - 1.0}] [expr {$topy - 0.3}] [expr {$x + 1.0}] [expr {$topy + 1.6}]
    foreach v {via2 via3 via4 via5} {
        rect $v [expr {$x - 1.0}] [expr {$topy - 0.3}] [expr {$x + 1.0}] [expr {$topy + 1.6}]
    }
    rect metal6 [expr {min($x - 1.42, $cx)}] [expr {$topy - 0.72}] [expr {max($x + 1.42, $cx)}] $capy
}
# OUTN's top plate up to its port at the top edge
rect metal6 11.3 $capy 16.9 [expr {$capy + 3.6}]

# CMS up between the resistors to the caps' joined bottom plates
set cmsvia [expr {$capy - $caph + 0.2}]
rect metal4 7.4 [expr {$cmsy - 0.3}] 8.2 [expr {$cmsvia + 1.6}]
rect via3 7.4 [expr {$cmsy - 0.3}] 8.2 [expr {$cmsy + 0.3}]
rect via4 7.4 $cmsvia 8.2 [expr {$cmsvia + 1.6}]
lappend span(1,CMS) 7.8

# servo integrator: 2 x 2 units of 18 um, bottom plates on one VDD sheet
set chx 21.0
set chy 46.0
foreach {col row} {0 0 1 0 0 1 1 1} {
    set x [expr {$chx + $col * 20.4}]
    set y [expr {$chy + $row * 20.4}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim CH[expr {$row * 2 + $col + 1}] w 18 l 18
}
set chx2 [expr {$chx + 39.6}]
set chy2 [expr {$chy + 39.6}]
rect metal5 $chx 45.6 $chx2 $chy2
foreach v {via3 via4} {
    rect $v [expr {$chx + 0.5}] [expr {$vddy - 0.3}] [expr {$chx2 - 0.5}] [expr {$vddy + 0.3}]
}
lappend span(2,VDD) [expr {$chx2 - 0.5}]
foreach c [list [expr {$chx + 9.6}] [expr {$chx + 30.0}]] {
    rect metal6 [expr {$c - 2}] [expr {$chy + 9.6}] [expr {$c + 2}] [expr {$chy + 30.0}]
    rect metal6 [expr {$chx + 9.6}] [expr {$c - 2 + $chy - $chx}] [expr {$chx + 30.0}] [expr {$c + 2 + $chy - $chx}]
}

# Metal4 columns right of the rows, for nets in several channels and ports
set columns {DA 62.5 DB 63.9 CMC 65.3 DS 66.7 VOCM 68.1 VBN 69.5 SRV 70.9}
foreach {net x} $columns {
    set ys {}
    foreach ch {0 1 2} {
        if {[info exists span($ch,$net)]} {
            lappend span($ch,$net) [expr {$x + 0.4}]
            set y [tracky $ch $net]
            lappend ys $y
            rect via3 $x [expr {$y - 0.3}] [expr {$x + 0.8}] [expr {$y + 0.3}]
        }
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {[lsearch {VOCM VBN CMC} $net] >= 0} { set y1 0.3 }
    if {$net eq "SRV"} { set y2 [expr {$chy + 10.6}] }
    rect metal4 $x [expr {$y1 - 0.3}] [expr {$x + 0.8}] [expr {$y2 + 0.3}]
}

# SRV onto the integrator's top plates
set srvx 70.9
rect via4 [expr {$srvx - 0.6}] [expr {$chy + 8.6}] [expr {$srvx + 1.4}] [expr {$chy + 10.6}]
rect via5 [expr {$srvx - 0.6}] [expr {$chy + 8.6}] [expr {$srvx + 1.4}] [expr {$chy + 10.6}]
rect metal6 [expr {$chx + 30.0}] [expr {$chy + 8.2}] [expr {$srvx + 1.9}] [expr {$chy + 11.0}]

# tracks span their stubs
foreach key [array names span] {
    lassign [split $key ,] ch net
    set xs [lsort -real $span($key)]
    set y [tracky $ch $net]
    rect metal3 [expr {[lindex $xs 0] - 0.4}] [expr {$y - 0.3}] [expr {[lindex $xs end] + 0.4}] [expr {$y + 0.3}]
}
set width [expr {$srvx + 2.5}]
rect metal3 0 [expr {$vssy - 0.3}] $width [expr {$vssy + 0.3}]

# ports
pin OUTP metal6 0 [expr {$topy - 0.72}] 2.6 $capy 1
pin OUTN metal6 11.3 [expr {$capy + 2.0}] 16.9 [expr {$capy + 3.6}] 2
pin VOCM metal4 68.1 0 68.9 1.0 3
pin CMC metal4 65.3 0 66.1 1.0 4
pin VBN metal4 69.5 0 70.3 1.0 5
pin VDD metal5 $chx [expr {$chy2 - 1.0}] $chx2 $chy2 6
pin VSS metal3 0 [expr {$vssy - 0.3}] $width [expr {$vssy + 0.3}] 7

gds write cmfb
quit -noprompt
