XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := esd_pad esd_line termination ota cmfb feedback rail_clamp

# xschem needs a writable HOME with a .xschem folder
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif

.PHONY: all netlists typical signoff test clean

all: netlists

netlists: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $<
	@test -s $@

# the whole input at the typical corner: gain and HD3
typical: netlists
	signoff sim signoff/subin.toml sine --corner tt --out build/typical

signoff: netlists
	signoff run signoff/subin.toml

test:
	@python3 -c 'import pytest' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check pytest
	python3 -m pytest -q tests

clean:
	rm -rf build
