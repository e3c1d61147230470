# esd_line: the line stage, drawn by layout/lib/esd_stage.tcl with the sizes
# listed there.
source [file join [file dirname [info script]] lib esd_stage.tcl]
esd_stage::draw esd_line
quit -noprompt
