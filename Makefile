XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := esd_pad esd_line termination ota cmfb feedback rail_clamp booster
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

# xschem needs a writable HOME with a .xschem folder
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif

.PHONY: all netlists layout typical signoff test clean crossings tlp-2a model-test model-hd3 model-spectrum plots datasheet

all: netlists layout

netlists: $(CELLS:%=build/netlist/%.spice) build/netlist/subin_core.spice

# The kit's xschemrc finds its DRC script through PDK, which may name another kit here
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $<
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

# the two stages and the core's stage wiring follow one script, and the
# clamp's stripes another
build/gds/esd_pad.gds build/gds/esd_line.gds build/gds/subin_core.gds: layout/lib/esd_stage.tcl
build/gds/rail_clamp.gds build/gds/subin_core.gds: layout/lib/clamp_stripes.tcl

# A script that stops with an error (a latch-up check, say) writes no GDS, so
# the old one is removed first and cannot pass for the new one. A GDS with a
# TopMetal2 space under TM2.bR, which the kit's deck misses between wide
# lines and inside a polygon (layout/tm2_wide_space.py), is removed in the
# same way.
build/gds/%.gds: layout/%.tcl layout/resistor_layers.py layout/tm2_wide_space.py
	@mkdir -p build/gds
	rm -f $@
	cd build/gds && timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/gds/$*.log; exit 1; }
	python3 layout/resistor_layers.py $@
	python3 layout/tm2_wide_space.py $@ || { rm -f $@; exit 1; }

# the whole input at the typical corner: gain and HD3
typical: netlists layout
	signoff sim signoff/subin.toml sine --corner tt --out build/typical

signoff: netlists layout
	signoff run signoff/subin.toml

test: model-test
	@python3 -c 'import pytest' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check pytest
	python3 -m pytest -q tests

# the model's self-checking testbench
model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/subin_tb.vvp model/subin.sv model/subin_tb.sv
	cd build/model && vvp -n subin_tb.vvp | tee subin_tb.log
	@grep -q '^PASS subin model' build/model/subin_tb.log

# Long records on the model (not part of CI), written to doc/model/; for a
# corner's parameters, PARAMS=build/signoff/subin/spec/model/ss_hot (the
# record's name then ends in the corner)
model-hd3:
	python3 model/records.py hd3 --params '$(or $(PARAMS),model/defaults)' --out doc/model/hd3_swing$(if $(PARAMS),_$(notdir $(PARAMS))).md

model-spectrum:
	python3 model/records.py spectrum --params '$(or $(PARAMS),model/defaults)' --out doc/model/spectrum_20mhz$(if $(PARAMS),_$(notdir $(PARAMS))).md

# Datasheet plots in doc/plots from a sign-off run of signoff/subin.toml, for
# example make plots RUN=/path/build/signoff/subin RUN_LABEL="CI run of abc1234"
plots:
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check matplotlib
	@test -s build/gds/subin_core.gds || $(MAKE) build/gds/subin_core.gds
	@mkdir -p $(HOME)/.xschem
	python3 doc/plots/make_plots.py --run '$(or $(RUN),build/signoff/subin)' --label '$(RUN_LABEL)'

# The datasheet's generated tables from the same run
datasheet:
	python3 doc/datasheet_tables.py --run '$(or $(RUN),build/signoff/subin)'

clean:
	rm -rf build

# The tlp bench at a 2 A plateau, recorded in doc/notes/tlp-2a.md with its
# failures (not part of CI)
tlp-2a: netlists layout
	rm -rf build/tlp-2a
	-signoff sim signoff/subin.toml tlp --corner tt,ss_hot --at tlp_amps=2 -j 2 --out build/tlp-2a 2>&1 | tee build/tlp-2a.log
	python3 doc/tlp_record.py build/tlp-2a --log build/tlp-2a.log --revision "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')"

# Crossings outside the sign-off corners, run once and recorded in
# doc/notes/crossings.md (not part of CI)
crossings: netlists layout
	signoff sim benches/crossings.toml s11 ramp tlp cdm ac stability sine startup -j 5 --out build/crossings | tee build/crossings.log
