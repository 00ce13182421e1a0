# Visel-front build: schematics to SPICE, tests, sign-off

CELLS    := ota cmfb pseudores startup biasgen trim
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/cells/%.spice) build/cells/core.spice
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VENV     := build/venv
PYTHON   ?= $(VENV)/bin/python

# The benches' post scripts run as python3 -m visel... and import spicelib, so every target that simulates finds
# the virtual environment's python3 first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlist layout picture test signoff check typical ramp crossings known-answers datasheet pending clean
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

$(VENV)/installed: requirements.txt
	test -x $(VENV)/bin/python || python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

test: netlist $(VENV)/installed
	$(PYTHON) -m pytest -q tests

signoff: netlist layout $(VENV)/installed
	signoff run signoff/core.toml
	signoff run signoff/visel.toml

check: test signoff

typical: netlist layout $(VENV)/installed
	@for bench in ac noise main psrr stability startup supply; do \
	  signoff sim signoff/visel.toml $$bench --corner tt || exit 1; done

# OUTSIDE CI
# Each run has its own folder under build/outside, and JOBS run at a time (two unless given). The logs are kept for doc/crossings.rst
# and doc/design_review.rst.
OUTSIDE   := build/outside
JOBS      ?= 2
RAMPS     := tt ss_cold ff_hot
CROSSINGS := ss_cold_1v62_rc_low ss_cold_1v62_rc_high ss_cold_1v98_rc_low ss_cold_1v98_rc_high \
             ff_hot_1v62_rc_low ff_hot_1v62_rc_high ff_hot_1v98_rc_low ff_hot_1v98_rc_high
SHORTEST  := op stuck_dc ac noise psrr stability startup main pseudores_op startup_sequence trim_cap

ramp: netlist layout $(VENV)/installed
	@mkdir -p $(OUTSIDE)
	printf '%s\n' $(RAMPS) | xargs -P $(JOBS) -I{} sh -c \
	  'signoff sim signoff/visel.toml ramp --corner {} --out $(OUTSIDE)/ramp-{} > $(OUTSIDE)/ramp-{}.log 2>&1; \
	   status=$$?; echo "ramp {}: exit $$status"; head -n 1 $(OUTSIDE)/ramp-{}.log; exit $$status'

# Each block's shortest bench once at each crossing: nominal devices, no mismatch samples
crossings: netlist layout $(VENV)/installed
	@mkdir -p $(OUTSIDE)
	for corner in $(CROSSINGS); do for bench in $(SHORTEST); do echo $$bench $$corner; done; done | \
	xargs -P $(JOBS) -L 1 sh -c \
	  'signoff sim signoff/crossings.toml $$0 --corner $$1 --samples 0 --out $(OUTSIDE)/$$0-$$1 > $(OUTSIDE)/$$0-$$1.log 2>&1; \
	   status=$$?; echo "$$0 $$1: exit $$status"; head -n 1 $(OUTSIDE)/$$0-$$1.log; exit $$status'

# Known-answer noise benches, recorded in doc/noise_checks.rst
known-answers: netlist $(VENV)/installed
	signoff sim signoff/visel.toml ka_pair_noise --corner tt --out $(OUTSIDE)/ka_pair_noise
	signoff sim signoff/visel.toml ka_pseudores_noise --corner tt --out $(OUTSIDE)/ka_pseudores_noise

# Runs behind doc/datasheet.rst and its plots, two at a time: the transfer, noise, SAR tracking and trim
# capacitance at the three corners, 20 mismatch samples of psrr (with the DC offset) at each, and the THD sweeps
# at ss_cold, the worst corner of row thd. The level sweep names its 1 kHz, since row low_tone_thd gives bench
# tone 100 Hz and 200 Hz. About 30 minutes on 2 cores. A sweep point whose channel restarted
# fails its run, and the sweeps go on so that the datasheet can list it.
SHEET   := $(OUTSIDE)/sheet
CORNERS := tt,ss_cold,ff_hot
LEVELS  := 0.0707,0.1414,0.25,0.35355,0.495,0.594,0.7071
TONES   := 20,50,100,200,500,1000,2000,5000,10000,20000

datasheet: netlist layout $(VENV)/installed
	@mkdir -p $(SHEET)
	signoff sim signoff/visel.toml ac noise tracking psrr trim_cap --corner $(CORNERS) -j 2 --out $(SHEET)/corners \
	  > $(SHEET)/corners.log 2>&1 || { tail -n 20 $(SHEET)/corners.log; exit 1; }
	signoff sim signoff/visel.toml tone --corner ss_cold --at stim_hz=1000 --at stim_peak=$(LEVELS) -j 2 \
	  --out $(SHEET)/levels \
	  > $(SHEET)/levels.log 2>&1 || echo "some runs of the level sweep failed; tools/datasheet.py lists them"
	signoff sim signoff/visel.toml tone --corner ss_cold --at stim_hz=$(TONES) -j 2 --out $(SHEET)/tones \
	  > $(SHEET)/tones.log 2>&1 || echo "some runs of the frequency sweep failed; tools/datasheet.py lists them"
	$(PYTHON) tools/datasheet.py $(SHEET) doc

pending:
	@cat signoff/pending

clean:
	rm -rf build
