# subin_core: the drawn leaves placed and wired. Runs in build/gds after the
# leaf scripts and reads their GDS.
foreach leaf {esd_pad esd_line termination feedback ota booster cmfb rail_clamp} {
    gds read $leaf.gds
}
load subin_core

# Centre and size of a leaf's pin, read from its label in the leaf's own
# coordinates. Where a label appears twice, the first one found is read.
proc pin_of {cell label} {
    load $cell
    select top cell
    findlabel $label
    lassign [box values] x1 y1 x2 y2
    load subin_core
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
proc size_of {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load subin_core
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
foreach {cell label} {ota FP ota FN ota GP ota GN ota REF ota OUTP ota OUTN \
        booster IN booster REF booster BIAS booster OUT booster VSS} {
    set pin($cell,$label) [pin_of $cell $label]
}
lassign [size_of booster] booster_w booster_h

# the stages' plate heights, from the script that draws them
source [file join [file dirname [info script]] lib esd_stage.tcl]
set line_frame [esd_stage::frame esd_line]
set pad_frame [esd_stage::frame esd_pad]

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    select area label
    port make
}

# Instance with its cell's origin at (x, y); "h" mirrors it left to right
# inside the same box. getcell puts the bounding box's corner at the box, so
# a cell that reaches below or left of its origin (the ota's well) is moved
# by that overhang.
proc place {cell name x y {flip ""} {overhang {0 0}}} {
    lassign $overhang dx dy
    set x [expr {$x - $dx}]
    set y [expr {$y - $dy}]
    box ${x}um ${y}um ${x}um ${y}um
    if {$flip eq ""} {getcell $cell} else {getcell $cell $flip}
    identify $name
}

# Metals lo to hi over one box, with the cuts between them. The lower cuts
# keep 0.1 um inside the box for the endcap rules, TopVia1 and TopVia2 0.42
# and 0.5 um.
proc stack {lo hi x1 y1 x2 y2} {
    set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    set cuts {via1 via2 via3 via4 via5 via6}
    for {set level $lo} {$level <= $hi} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $lo} {$level < $hi} {incr level} {
        set inset [expr {$level == 5 ? 0.42 : ($level == 6 ? 0.5 : 0.1)}]
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# From TopMetal1 down onto a 0.6 um Metal4 lead of the ota, whose neighbours
# lie 0.2 um away: the Metal4 of the cut stays inside the lead.
proc drop {x y1 y2} {
    set y [expr {($y1 + $y2) / 2.0}]
    rect via4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    stack 5 6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# The same from Metal5.
proc drop5 {x y1 y2} {
    set y [expr {($y1 + $y2) / 2.0}]
    rect via4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# A rectangle given for the left booster, or its mirror image about the
# ota's centre line for the right one
proc side_rect {side layer x1 y1 x2 y2} {
    if {$side eq "right"} {
        set a [flip $x2]
        set x2 [flip $x1]
        set x1 $a
    }
    rect $layer $x1 $y1 $x2 $y2
}

# Floorplan (um). The clamp sits at the bottom, with its VSS stripes below
# its VDD stripes, and its width comes from its GDS. The stage columns are
# mirrored about the centre line. Each pad stage sits beside the clamp
# across the two halves of its stripes, so that its VSS plate is part of the
# top VSS stripe and its VDD plate joins the VDD stripes. Each line stage
# stays by the termination, upside down so that its VDD plate comes first
# from below, with its buses outside it on TopMetal2 over TopMetal1: VSS
# from the VSS stripes, VDD from the VDD stripes. Termination, feedback, ota
# and cmfb stack up the centre line, so the line and summing nodes stay
# short.
# The core's width follows the clamp's, so that the pad stages and the
# buses outside them keep their widths.
lassign [size_of rail_clamp] clamp_w
set width [expr {$clamp_w + 159.0}]
set centre [expr {$width / 2.0}]
proc mirror {x} { return [expr {$::width - $x}] }

# A rectangle given for the left side, and its mirror image
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mirror $x2] $y1 [mirror $x1] $y2
}

set clamp_x [expr {$centre - $clamp_w / 2.0}]
source [file join [file dirname [info script]] lib clamp_stripes.tcl]
set tm2_space 2.0

set term_x [expr {$centre - 31.1}]
set term_y 225.0
set fb_x [expr {$centre - 20.0}]
set fb_y [expr {$term_y + 83.8}]
set ota_x $fb_x
set ota_y [expr {$fb_y + 46.0}]
set cmfb_x [expr {$ota_x - 56.5}]

# stage columns, from the clamp's left edge out: the amplifier's VSS riser,
# the pad stage, the VDD bus above it and the VSS bus at the edge
set stage_w 44.0
set amp_vss_x2 [expr {$clamp_x - 0.5}]
set amp_vss_x1 [expr {$amp_vss_x2 - 7.0}]
set pad_x [expr {$amp_vss_x1 - 2.0 - $stage_w}]
set pad_y [expr {[lindex [lindex $vss_stripes end] 1] - [lindex [dict get $pad_frame vss] 1]}]
set pad_top [expr {$pad_y + [dict get $pad_frame cell_top]}]
set line_x [expr {$centre - 108.0}]
set line_h [dict get $line_frame cell_top]
# the line stage upside down, its node plate centred on the TopMetal1 lead
# to the termination's leg
lassign [dict get $line_frame node] node1 node2
set line_y [expr {$term_y + 73.8 - ($line_h - ($node1 + $node2) / 2.0)}]
proc line_span {plate} {
    lassign [dict get $::line_frame $plate] y1 y2
    return [list [expr {$::line_y + $::line_h - $y2}] [expr {$::line_y + $::line_h - $y1}]]
}
lassign [line_span node] line_node1 line_node2
lassign [line_span vdd] line_vdd1 line_vdd2
lassign [line_span vss] line_vss1 line_vss2
set vss_bus [list 0.0 [expr {$pad_x - 4.0}]]
# The VDD bus keeps 2 um clear of the clamp, whose spine would otherwise
# widen it past the 30 um at which TopMetal2 needs slits.
set vdd_bus_right [expr {min($line_x, $clamp_x) - 2.0}]
set vdd_bus [list [expr {$vdd_bus_right - 26.0}] $vdd_bus_right]

place rail_clamp XCLAMP $clamp_x 0
place termination XTERM $term_x $term_y
place feedback XFB $fb_x $fb_y
place ota XOTA $ota_x $ota_y "" {0.4 0.8}

# The ota's height follows its device sizes, so the cmfb and the wiring
# above take the ota's top from the placed instance. Its VDD strap is the
# top 1.16 um.
select cell XOTA
set ota_top [lindex [box values] 3]
puts "ota top at $ota_top um"
select clear

# Boosters beside the ota's folding sources, mirrored about the ota's centre
# line, with their pins facing the ota's FP, REF and GP (FN, REF and GN)
# across a 3 um gap. The booster's IN sets its height.
lassign $pin(ota,FP) fp_x fp_y
lassign $pin(ota,FN) fn_x fn_y
lassign $pin(ota,GP) gp_x gp_y
lassign $pin(ota,GN) gn_x gn_y
if {$fp_y != $fn_y || $gp_y != $gn_y} { error "ota: FP/GP and FN/GN are not at the same heights" }
set axis [expr {$ota_x + ($fp_x + $fn_x) / 2.0}]
proc flip {x} { return [expr {2 * $::axis - $x}] }
set booster_gap 3.0
set booster_edge [expr {$ota_x - $booster_gap}]
set booster_y [expr {$ota_y + $fp_y - [lindex $pin(booster,IN) 1]}]
set booster_top [expr {$booster_y + $booster_h}]
place booster XBP [expr {$booster_edge - $booster_w}] $booster_y
place booster XBN [flip $booster_edge] $booster_y h
puts "boosters at $booster_y to $booster_top um"

set cmfb_y [expr {max($ota_top, $booster_top) + 6.0}]
set top [expr {$cmfb_y + 104.7}]
place cmfb XCMFB $cmfb_x $cmfb_y h
place esd_line XESDLP $line_x $line_y v
place esd_pad XESDPP $pad_x $pad_y
place esd_line XESDLN [expr {[mirror $line_x] - $stage_w}] $line_y 180
place esd_pad XESDPN [expr {[mirror $pad_x] - $stage_w}] $pad_y h

# The clamp's stripes. VSS runs out to the VSS bus at the edge, through the
# pad stage's VSS plate. VDD runs out to the VDD bus, and round the pad
# stage: a piece between the stage and the clamp, which takes the stage's
# VDD plate, keeps clear of its node plate.
lassign [dict get $pad_frame vdd] v1 v2
set pad_vdd1 [expr {$pad_y + $v1}]
set pad_vdd2 [expr {$pad_y + $v2}]
set pad_right [expr {$pad_x + $stage_w}]
set above_pad [expr {$pad_top + $tm2_space}]
lassign $vss_bus b1 b2
lassign $vdd_bus d1 d2
foreach stripe $vss_stripes {
    lassign $stripe y1 y2
    both metal7 $b1 $y1 $clamp_x $y2
}
foreach stripe $vdd_stripes {
    lassign $stripe y1 y2
    if {$y2 <= $pad_y || $y1 >= $above_pad} {
        both metal7 $d1 $y1 $clamp_x $y2
        continue
    }
    both metal7 [expr {$pad_right + $tm2_space}] $y1 $clamp_x $y2
    if {$y1 < $pad_vdd2 && $y2 > $pad_vdd1} {
        both metal7 [expr {$pad_right - 1.0}] [expr {max($y1, $pad_vdd1)}] [expr {$pad_right + $tm2_space + 0.1}] [expr {min($y2, $pad_vdd2)}]
    }
    if {$y2 > $above_pad} {
        both metal7 $d1 $above_pad $clamp_x $y2
    }
}

# The pad stage's node plate runs out to the core's edge on TopMetal2, where
# the bond pad's lead lands.
lassign [dict get $pad_frame node] pad1 pad2
set pad_node1 [expr {$pad_y + $pad1}]
set pad_node2 [expr {$pad_y + $pad2}]
both metal7 0.0 $pad_node1 [expr {$pad_x + 1.0}] $pad_node2

# Line stage buses, TopMetal2 over TopMetal1 with TopVia2 all along: VSS
# from the bottom up to the line stage's VSS plate, which lies above the
# top of the VDD bus, and VDD from above the pad stage to the line stage's
# VDD plate. The VSS bus passes under the pad's lead on TopMetal1 alone.
both metal6 $b1 0.0 $b2 $line_vss2
foreach {x1 y1 x2 y2} [list $b1 0.0 $b2 [expr {$pad_node1 - $tm2_space}] \
        $b1 [expr {$pad_node2 + $tm2_space}] $b2 $line_vss2 \
        $b1 $line_vss1 [expr {$line_x - 2.0}] $line_vss2 \
        $d1 $above_pad $d2 $line_vdd2 \
        $d1 $line_vdd1 [expr {$line_x - 2.0}] $line_vdd2] {
    foreach layer {metal6 metal7 via6} {
        both $layer $x1 $y1 $x2 $y2
    }
}
# TopMetal2 alone onto the line stage's plates
both metal7 [expr {$line_x - 2.5}] $line_vss1 [expr {$line_x + 1.0}] $line_vss2
both metal7 [expr {$line_x - 2.5}] $line_vdd1 [expr {$line_x + 1.0}] $line_vdd2

# The amplifier's supply is its own branch from the clamp's stripes, so the
# pulse current in the stage buses never flows through it. VSS rises on
# Metal5 between the pad stage and the clamp into the termination's
# capacitor sheet, VDD on TopMetal2 from the clamp's top stripe to the ota
# and cmfb.
stack 5 7 $amp_vss_x1 84.0 $amp_vss_x2 102.0
rect metal5 $amp_vss_x1 84.0 $amp_vss_x2 [expr {$term_y + 6.0}]
rect metal5 $amp_vss_x1 $term_y [expr {$term_x + 4.0}] [expr {$term_y + 6.0}]

set amp_vdd_x1 [expr {$ota_x - 30.0}]
set amp_vdd_x2 [expr {$ota_x - 20.0}]
rect metal7 $amp_vdd_x1 [lindex [lindex $vdd_stripes end] 0] $amp_vdd_x2 [expr {$cmfb_y + 95.0}]
# ota and boosters: a Metal4 sheet along the boosters' top straps, down the
# gaps to the ota's top strap, fed by a stack at the left end
foreach side {left right} {
    side_rect $side metal4 $amp_vdd_x1 [expr {$booster_top - 1.0}] $ota_x [expr {$booster_top + 3.0}]
    side_rect $side metal4 $booster_edge [expr {$ota_top - 1.16}] $ota_x $booster_top
}
stack 4 7 $amp_vdd_x1 [expr {$booster_top - 1.0}] $amp_vdd_x2 [expr {$booster_top + 3.0}]
# cmfb: its Metal5 sheet runs out past the cell's top edge
rect metal5 $amp_vdd_x1 [expr {$cmfb_y + 85.0}] $amp_vdd_x2 [expr {$cmfb_y + 95.0}]
stack 5 7 $amp_vdd_x1 [expr {$cmfb_y + 91.0}] $amp_vdd_x2 [expr {$cmfb_y + 95.0}]

# VSS of feedback, ota and cmfb: a Metal5 to Metal1 stack off the
# termination's sheet between its legs onto the feedback's bottom strap,
# then a Metal1 spine left of the feedback and ota, and Metal3 onto the
# cmfb's bottom track.
set sheet_x1 [expr {$term_x + 28.0}]
set sheet_x2 [expr {$term_x + 34.0}]
rect metal5 $sheet_x1 [expr {$term_y + 58.0}] $sheet_x2 [expr {$fb_y - 1.3}]
stack 1 5 $sheet_x1 [expr {$fb_y - 6.8}] $sheet_x2 [expr {$fb_y - 1.3}]
rect metal1 $sheet_x1 [expr {$fb_y - 6.8}] $sheet_x2 [expr {$fb_y + 2.0}]
set spine_x1 [expr {$fb_x - 2.0}]
set spine_x2 [expr {$fb_x - 0.8}]
rect metal1 $spine_x1 $fb_y $fb_x [expr {$fb_y + 1.6}]
rect metal1 $spine_x1 $fb_y $spine_x2 [expr {$cmfb_y - 0.3}]
rect metal1 $spine_x1 [expr {$ota_y - 0.8}] $ota_x [expr {$ota_y + 0.36}]
stack 1 3 $spine_x1 [expr {$cmfb_y - 1.8}] $spine_x2 [expr {$cmfb_y - 0.3}]
rect metal3 $spine_x1 [expr {$cmfb_y - 1.8}] $spine_x2 [expr {$cmfb_y + 1.6}]

# Line nodes: the stage's strip runs out past the column on TopMetal2 and
# drops to TopMetal1, which joins the termination's leg and goes down to the
# feedback's Metal3 input.
foreach side {left right} {
    if {$side eq "left"} {
        set e1 [expr {$line_x + 44.0}]; set e2 [expr {$line_x + 54.0}]
        set s1 [expr {$line_x + 46.0}]; set s2 $e2
        set t2 [expr {$term_x + 24.96}]
        set k1 [expr {$fb_x - 7.1}]; set k2 [expr {$fb_x - 3.6}]
        set m1 $k2; set m2 $fb_x
    } else {
        set e1 [mirror [expr {$line_x + 54.0}]]; set e2 [mirror [expr {$line_x + 44.0}]]
        set s1 $e1; set s2 [mirror [expr {$line_x + 46.0}]]
        set t2 [expr {$term_x + 37.24}]
        set k1 [expr {$fb_x + 43.6}]; set k2 [expr {$fb_x + 47.1}]
        set m1 [expr {$fb_x + 40.0}]; set m2 $k1
    }
    rect metal7 $e1 $line_node1 $e2 $line_node2
    rect metal6 $s1 [expr {min($term_y + 71.8, $line_node1)}] $s2 [expr {$line_node2 - 0.5}]
    rect via6 [expr {$s1 + 0.5}] [expr {$line_node1 + 0.6}] [expr {$s2 - 0.5}] [expr {$line_node2 - 1.0}]
    rect metal6 [expr {min($s1, $t2)}] [expr {$term_y + 71.8}] [expr {max($s2, $t2)}] [expr {$term_y + 75.8}]
    rect metal6 $k1 [expr {$term_y + 71.8}] $k2 [expr {$fb_y + 10.6}]
    stack 3 6 $k1 [expr {$fb_y + 7.4}] $k2 [expr {$fb_y + 10.6}]
    rect metal3 $m1 [expr {$fb_y + 8.6}] $m2 [expr {$fb_y + 9.4}]
}

# Summing nodes: the feedback's Metal4 stubs run up past its top edge and
# cross over the ota on Metal5 to its input leads.
foreach {stub lead_y lead_x} [list 15.5 18.8 3.5 22.5 25.06 33.5] {
    set x1 [expr {$fb_x + $stub}]
    set x2 [expr {$x1 + 2.0}]
    set yl [expr {$ota_y + $lead_y}]
    rect metal4 $x1 [expr {$fb_y + 39.0}] $x2 [expr {$fb_y + 41.5}]
    rect via4 $x1 [expr {$fb_y + 39.8}] $x2 [expr {$fb_y + 41.5}]
    rect metal5 $x1 [expr {$fb_y + 39.8}] $x2 [expr {$yl + 0.3}]
    set xl [expr {$ota_x + $lead_x}]
    rect metal5 [expr {min($x1, $xl - 0.5)}] [expr {$yl - 0.3}] [expr {max($x2, $xl + 0.5)}] [expr {$yl + 0.3}]
    drop5 $xl [expr {$yl - 0.3}] [expr {$yl + 0.3}]
}

# Outputs: the feedback's stubs go up to TopMetal1 in the gap under the
# ota and drop onto its output leads. OUTN then rises on TopMetal2 over the
# cmfb to the cmfb's top pad, OUTP on TopMetal1 round the cmfb's right side.
set outn_x [expr {$fb_x + 4.5}]
set outp_x [expr {$fb_x + 35.5}]
foreach x [list $outn_x $outp_x] {
    rect metal4 [expr {$x - 0.5}] [expr {$fb_y + 39.0}] [expr {$x + 0.5}] [expr {$fb_y + 43.5}]
    stack 4 6 [expr {$x - 1.2}] [expr {$fb_y + 41.0}] [expr {$x + 1.2}] [expr {$fb_y + 43.5}]
}
set outn_y [expr {$ota_y + [lindex $pin(ota,OUTN) 1]}]
set outn_drop [expr {$ota_x + 18.5}]
rect metal6 [expr {$outn_x - 1.0}] [expr {$fb_y + 41.0}] [expr {$outn_x + 1.0}] [expr {$ota_top + 4.0}]
rect metal6 [expr {$outn_x - 1.0}] [expr {$outn_y - 1.0}] [expr {$outn_drop + 1.0}] [expr {$outn_y + 1.0}]
drop $outn_drop [expr {$outn_y - 0.3}] [expr {$outn_y + 0.3}]
stack 6 7 [expr {$outn_x - 2.0}] $ota_top [expr {$outn_x + 2.0}] [expr {$ota_top + 4.0}]
rect metal7 [expr {$outn_x - 2.0}] $ota_top [expr {$outn_x + 2.0}] $top
stack 6 7 [expr {$outn_x - 2.0}] [expr {$cmfb_y + 91.0}] [expr {$outn_x + 2.0}] [expr {$cmfb_y + 95.0}]
rect metal6 [expr {$outn_x - 2.0}] [expr {$cmfb_y + 88.0}] [expr {$outn_x + 2.0}] [expr {$cmfb_y + 95.0}]

set outp_y [expr {$ota_y + [lindex $pin(ota,OUTP) 1]}]
rect metal6 [expr {$outp_x - 1.0}] [expr {$fb_y + 41.0}] [expr {$outp_x + 1.0}] $top
drop $outp_x [expr {$outp_y - 0.3}] [expr {$outp_y + 0.3}]
rect metal6 [expr {$cmfb_x + 70.0}] [expr {$cmfb_y + 81.0}] [expr {$outp_x + 1.0}] [expr {$cmfb_y + 86.0}]

# cmfb control and bias: its Metal4 stubs come straight down left of the
# ota into the ota's CMC and IBIAS leads.
foreach {stub lead_y} {7.7 26.3 3.5 8.7} {
    set x [expr {$cmfb_x + $stub}]
    set y [expr {$ota_y + $lead_y}]
    rect metal4 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$cmfb_y + 1.0}]
    rect metal4 [expr {$x - 0.4}] [expr {$y - 0.3}] $ota_x [expr {$y + 0.3}]
}

# VOCM and IBIAS rise on 6 um TopMetal2 columns left of the cmfb to the top
# edge, 5 um apart (TM2.bR: they run side by side for more than 50 um).
set vocm_x [expr {$cmfb_x + 4.9}]
set vocm_col [expr {$cmfb_x - 20.5}]
rect via4 [expr {$vocm_x - 0.4}] [expr {$cmfb_y - 0.2}] [expr {$vocm_x + 0.4}] [expr {$cmfb_y + 1.0}]
rect metal5 [expr {$vocm_x - 0.5}] [expr {$cmfb_y - 3.5}] [expr {$vocm_x + 0.5}] [expr {$cmfb_y + 1.0}]
rect metal5 $vocm_col [expr {$cmfb_y - 3.5}] [expr {$vocm_x + 0.5}] [expr {$cmfb_y - 2.0}]
stack 5 7 $vocm_col [expr {$cmfb_y - 5.5}] [expr {$vocm_col + 6.0}] [expr {$cmfb_y - 0.5}]
rect metal7 $vocm_col [expr {$cmfb_y - 5.5}] [expr {$vocm_col + 6.0}] $top

set bias_x [expr {$cmfb_x + 3.5}]
set bias_y [expr {$ota_top - 17.5}]
rect via4 [expr {$bias_x - 0.4}] [expr {$bias_y - 0.4}] [expr {$bias_x + 0.4}] [expr {$bias_y + 0.4}]
rect metal5 [expr {$cmfb_x - 9.5}] [expr {$bias_y - 0.5}] [expr {$bias_x + 0.5}] [expr {$bias_y + 0.5}]
stack 5 7 [expr {$cmfb_x - 9.5}] [expr {$bias_y - 3.0}] [expr {$cmfb_x - 3.5}] [expr {$bias_y + 3.0}]
rect metal7 [expr {$cmfb_x - 9.5}] [expr {$bias_y - 3.0}] [expr {$cmfb_x - 3.5}] $top

# Booster wiring, drawn for the left booster and mirrored for the right.
# FP, REF and GP run straight across the gap on Metal4. The bias climbs
# on a Metal5 column from a Metal5 bar that crosses the ota below the
# boosters, fed from the cmfb's IBIAS stub.
set ref_y [expr {$ota_y + [lindex $pin(ota,REF) 1]}]
set in_y [expr {$booster_y + [lindex $pin(booster,IN) 1]}]
set bref_y [expr {$booster_y + [lindex $pin(booster,REF) 1]}]
set bbias_y [expr {$booster_y + [lindex $pin(booster,BIAS) 1]}]
set bout_y [expr {$booster_y + [lindex $pin(booster,OUT) 1]}]
set gate_y [expr {$ota_y + $gp_y}]
if {abs($bref_y - $ref_y) > 0.001 || abs($bout_y - $gate_y) > 0.001} {
    error "booster REF and OUT do not meet the ota's REF and GP straight across"
}
if {$bbias_y <= $bref_y || $bbias_y >= $bout_y} { error "booster BIAS is not between REF and OUT" }
set pin_x [expr {$booster_edge - 1.0}]
set lead_x [expr {$ota_x + 1.0}]
set bias_col [expr {$booster_edge + 0.8}]
set vss_y [expr {$booster_y - 2.0}]
set bar_y [expr {($outp_y + 1.0 + $vss_y) / 2.0}]

foreach side {left right} {
    foreach y [list $in_y $bref_y $bout_y] {
        side_rect $side metal4 $pin_x [expr {$y - 0.2}] $lead_x [expr {$y + 0.2}]
    }

    # bias
    side_rect $side metal4 $pin_x [expr {$bbias_y - 0.2}] [expr {$bias_col + 0.26}] [expr {$bbias_y + 0.2}]
    side_rect $side metal4 [expr {$bias_col - 0.26}] [expr {$bbias_y - 0.26}] [expr {$bias_col + 0.26}] [expr {$bbias_y + 0.26}]
    side_rect $side via4 [expr {$bias_col - 0.2}] [expr {$bbias_y - 0.2}] [expr {$bias_col + 0.2}] [expr {$bbias_y + 0.2}]
    side_rect $side metal5 [expr {$bias_col - 0.3}] [expr {$bar_y - 0.3}] [expr {$bias_col + 0.3}] [expr {$bbias_y + 0.3}]

    # VSS: the booster's bottom strap drops on Metal1 below the booster and
    # runs to the spine beside the ota, away from FP's lead. The spine on
    # the right rises from the ota's bottom strap.
    side_rect $side metal1 [expr {$booster_edge - 3.0}] $vss_y [expr {$booster_edge - 1.0}] [expr {$booster_y + 0.5}]
    side_rect $side metal1 [expr {$booster_edge - 3.0}] $vss_y $spine_x2 [expr {$vss_y + 1.0}]
}
rect metal1 [flip $ota_x] [expr {$ota_y - 0.8}] [flip $spine_x1] [expr {$ota_y + 0.36}]
rect metal1 [flip $spine_x2] [expr {$ota_y - 0.8}] [flip $spine_x1] [expr {$vss_y + 1.0}]

rect metal5 [expr {$bias_x - 0.4}] [expr {$bar_y - 0.3}] [expr {[flip $bias_col] + 0.3}] [expr {$bar_y + 0.3}]
rect via4 [expr {$bias_x - 0.2}] [expr {$bar_y - 0.2}] [expr {$bias_x + 0.2}] [expr {$bar_y + 0.2}]

# ports
pin PADP metal7 0.0 $pad_node1 $pad_x $pad_node2
pin PADN metal7 [mirror $pad_x] $pad_node1 $width $pad_node2
pin LINEP metal7 $line_x $line_node1 [expr {$line_x + $stage_w}] $line_node2
pin LINEN metal7 [expr {[mirror $line_x] - $stage_w}] $line_node1 [mirror $line_x] $line_node2
pin OUTP metal6 [expr {$outp_x - 1.0}] [expr {$top - 2.0}] [expr {$outp_x + 1.0}] $top
pin OUTN metal7 [expr {$outn_x - 2.0}] [expr {$top - 2.0}] [expr {$outn_x + 2.0}] $top
pin VOCM metal7 $vocm_col [expr {$top - 2.0}] [expr {$vocm_col + 6.0}] $top
pin IBIAS metal7 [expr {$cmfb_x - 9.5}] [expr {$top - 2.0}] [expr {$cmfb_x - 3.5}] $top
lassign [lindex $vdd_stripes 2] y1 y2
pin VDD metal7 $d1 $y1 [expr {$d1 + 12.0}] $y2
lassign [lindex $vss_stripes 0] y1 y2
pin VSS metal7 $clamp_x $y1 [expr {$clamp_x + 20.0}] $y2

gds write subin_core
quit -noprompt
