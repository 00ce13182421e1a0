# Visel-front build: schematics to SPICE, tests, sign-off

CELLS    := ota cmfb pseudores startup biasgen trim
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/cells/%.spice) build/cells/core.spice
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON   ?= python3

.PHONY: all netlist layout picture test signoff check typical ramp known-answers pending clean
all: netlist layout

netlist: $(NETLISTS)

# The drawn core is one leaf: its schematic holds the ota, the cmfb and the level that joins them.
build/cells/core.spice: build/cells/ota.spice build/cells/cmfb.spice spice/core.spice
	cat $^ > $@

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl </dev/null
	@test -s $@ || { echo "layout of core is missing or empty" >&2; exit 1; }

picture: build/layout/core.gds
	$${PYTHON_EXE:-python3} layout/picture.py build/layout/core.gds doc/core_layout.png

# xschem comments out the top cell's .subckt lines and their continuations, so they are restored here for the
# SPICE levels above
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $<
	@test -s $@ || { echo "netlist of $* is missing or empty" >&2; exit 1; }
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	sed -i -e '/^\.subckt /{:more' -e 'n;s/^\*+/+/;t more' -e '}' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*" >&2; exit 1; }

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run signoff/core.toml
	signoff run signoff/visel.toml

check: test signoff

typical: netlist layout
	@for bench in ac noise main psrr stability startup supply; do \
	  signoff sim signoff/visel.toml $$bench --corner tt || exit 1; done

ramp: netlist layout
	signoff sim signoff/visel.toml ramp --corner tt

# Known-answer noise benches, recorded in doc/noise_checks.rst
known-answers: netlist
	tools/blocksim benches/blocks/ka_pair_noise.sp tt
	tools/blocksim benches/blocks/ka_pseudores_noise.sp tt

pending:
	@cat signoff/pending

clean:
	rm -rf build
