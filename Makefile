# Isoblank build and checks

PYTHON ?= /usr/bin/python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlist schematics rtl layout layout_plot test channel signoff headroom clean

all: netlist rtl layout

netlist: $(NETLISTS)

# xschem comments out the top level's .subckt line unless it writes an LVS netlist, which drops
# the junction areas, so we netlist normally and uncomment the two lines.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' build/cells/$*.raw.spice > $@
	@rm -f build/cells/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# The leaf cells are written from the device tables in tools/schematics.
SCHEMATICS := bias mirror pnp_pair preamp_core preamp_drivers oneshot filter
schematics:
	@for cell in $(SCHEMATICS); do $(PYTHON) tools/schematics/$$cell.py || exit 1; done

rtl: build/rtl/timing.vvp

build/rtl/timing.vvp: rtl/timing.sv rtl/timing_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s timing_cosim rtl/timing.sv rtl/timing_cosim.sv

# Magic exits 0 even when the script fails, so the GDS is removed first and looked for after.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/preamp_core.gds

build/layout/preamp_core.gds: layout/preamp_core.tcl build/cells/preamp_core.spice
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/preamp_core.tcl \
	  > preamp_core.log 2>&1 < /dev/null || true
	@test -f $@ || { grep -i error build/layout/preamp_core.log; echo "no $@"; exit 1; }

layout_plot: doc/preamp_core_klayout.png

doc/preamp_core_klayout.png: layout/plot_preamp_core.py build/layout/preamp_core.gds
	klayout -zz -r layout/plot_preamp_core.py -rd gds=build/layout/preamp_core.gds -rd png=$@

test: all
	$(PYTHON) -m pytest -q tests

channel: all
	signoff sim signoff/isoblank.toml function --corner tt

signoff: all
	signoff run signoff/isoblank.toml

# The listing names devices, which signoff keeps only for a schematic run. signoff sim exits 0
# even when a deck prints nothing, so each bench's main figure is looked for in its output.
HEADROOM := headroom_frontend:frontend_min_margin_mv headroom_preamp:preamp_min_margin_mv \
	headroom_filter:filter_min_margin_mv chopper_ron:chopper_ron_max_ohm
headroom: all
	@for entry in $(HEADROOM); do \
	  bench=$${entry%%:*}; figure=$${entry#*:}; \
	  signoff sim signoff/blocks.toml $$bench --corner ss_cold --schematic > build/$$bench.log 2>&1; \
	  cat build/$$bench.log; \
	  grep -q "^$$bench ss_cold: .*$$figure=" build/$$bench.log || { echo "$$bench printed no $$figure"; exit 1; }; \
	done

clean:
	rm -rf build
