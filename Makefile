XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := esd_pad esd_line termination ota cmfb feedback rail_clamp
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

# xschem needs a writable HOME with a .xschem folder
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif

.PHONY: all netlists layout typical signoff test clean crossings

all: netlists layout

netlists: $(CELLS:%=build/netlist/%.spice) build/netlist/subin_core.spice

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $<
	@test -s $@

# The core's netlist for LVS: spice/subin_core.sp over the leaves' netlists,
# whose subcircuit lines xschem writes as comments at the top level.
build/netlist/subin_core.spice: spice/subin_core.sp $(CELLS:%=build/netlist/%.spice)
	{ cat spice/subin_core.sp; for cell in $(CELLS); do \
	    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$$cell.spice; \
	done; } > $@

# Each script runs in build/gds and writes CELL.gds there. Magic leaves the
# resistor marker layers out, so they are added to the GDS afterwards.
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/subin_core.gds: $(CELLS:%=build/gds/%.gds)

# the two stages and the core's stage wiring follow one script
build/gds/esd_pad.gds build/gds/esd_line.gds build/gds/subin_core.gds: layout/lib/esd_stage.tcl

build/gds/%.gds: layout/%.tcl layout/resistor_layers.py
	@mkdir -p build/gds
	cd build/gds && timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/gds/$*.log; exit 1; }
	python3 layout/resistor_layers.py $@

# the whole input at the typical corner: gain and HD3
typical: netlists layout
	signoff sim signoff/subin.toml sine --corner tt --out build/typical

signoff: netlists layout
	signoff run signoff/subin.toml

test:
	@python3 -c 'import pytest' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check pytest
	python3 -m pytest -q tests

clean:
	rm -rf build

# Crossings outside the sign-off corners, run once and recorded in
# doc/notes/crossings.md (not part of CI)
crossings: netlists layout
	signoff sim benches/crossings.toml s11 ramp tlp cdm ac stability sine startup -j 5 --out build/crossings | tee build/crossings.log
