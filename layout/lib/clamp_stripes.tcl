# The rail clamp's TopMetal2 stripes as {y1 y2} (um, from the clamp's lower
# edge): VSS below, VDD above. rail_clamp.tcl draws them on a spine at its
# right edge, and subin_core.tcl runs them out to the buses. Not a cell of
# its own.
#
# A TopMetal2 plate wider than 30 um needs slits, so each net is four
# stripes of 20.6 to 23.5 um. TM2.bR keeps lines wider than 5 um 5 um apart
# where they run side by side for more than 50 um, so the stripes of a net
# and the two nets are 5 um apart. The heights give each MC strap 42 TopVia2
# cuts on its net's stripes (a strap's cuts stop 0.5 um inside a stripe and
# inside y 1.5 to 210.5). VSS stripe 3 holds the driver MDN's landing (y 73.0
# to 77.3), and VDD stripe 2 those of RT and MDP (y 152.9 to 159.3).
set vss_stripes {{0.0 23.5} {28.5 51.0} {56.0 78.5} {83.5 104.3}}
set vdd_stripes {{109.3 131.8} {136.8 159.3} {164.3 184.9} {189.9 213.0}}
