# Build notes

**The kit's xschemrc under another PDK.** The kit's xschemrc finds its DRC
script through the PDK variable, which names sky130A on this machine. Every
xschem run in CI stopped the rcfile at line 435 with "couldn't read file
.../sky130A/libs.tech/xschem/xschem-drc". The netlists still came out right,
because the symbol paths are set before that line, but the message hid any
real error. Fix: the Makefile and the plot script run xschem with
PDK=ihp-sg13g2. The seven leaf netlists were the same before and after.

**Attempt records for out-of-reach rows.** signoff reads each entry of a
row's out_of_reach as the path of a file holding one attempt. Entries written
as plain sentences failed the spec check with "there is no file". Fix: one
file per attempt in doc/attempts/, each giving the change, the figure, the
run and where the attempt is recorded in the design notes.
