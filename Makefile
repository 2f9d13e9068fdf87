# Isoblank build and checks

PYTHON ?= /usr/bin/python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlist rtl logic flow model_records datasheet_plots layout extracted layout_plot results test channel signoff range headroom crossings clean

all: netlist rtl layout extracted

netlist: $(NETLISTS)

# xschem comments out the top level's .subckt line unless it writes an LVS netlist, which drops
# the junction areas, so we netlist normally and uncomment the two lines.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' build/cells/$*.raw.spice > $@
	@rm -f build/cells/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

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

# Magic writes each finger as its own transistor, which makes the whole channel three times slower to
# simulate, so the whole-channel rows run on a copy with the fingers merged.
extracted: build/extracted/preamp_core_merged.spice

build/extracted/preamp_core_merged.spice: build/layout/preamp_core.gds build/cells/preamp_core.spice tools/merge_fingers.py
	signoff extract signoff/preamp_core.toml preamp_core
	$(PYTHON) tools/merge_fingers.py build/extracted/preamp_core.spice $@

layout_plot: doc/preamp_core_klayout.png

doc/preamp_core_klayout.png: layout/plot_preamp_core.py build/layout/preamp_core.gds
	klayout -zz -r layout/plot_preamp_core.py -rd gds=build/layout/preamp_core.gds -rd png=$@

# The README's results tables, from the last signoff runs in build/signoff
results:
	@$(PYTHON) tools/results_table.py signoff/isoblank.toml build/signoff/isoblank signoff/pending "extracted core" \
	  "model=model on the extracted core" logic=RTL "flow=routed netlist"
	@echo
	@$(PYTHON) tools/results_table.py signoff/blocks.toml build/signoff/blocks signoff/pending schematic
	@echo
	@$(PYTHON) tools/results_table.py signoff/preamp_core.toml build/signoff/preamp_core signoff/pending extracted

# The timing logic's Icarus benches, and its run through the stock OpenROAD flow and OpenSTA
logic:
	@mkdir -p build/logic
	SIGNOFF_DIR=build/logic PYTHONPATH=. $(PYTHON) benches/logic.py

flow:
	@mkdir -p build/flow
	SIGNOFF_DIR=build/flow PYTHONPATH=. $(PYTHON) benches/flow.py

# The model's long records, from a model bench run at tt: the output from -40 to 125 C, the noise
# spectrum and the converter residue. signoff sim exits 0 even when the bench fails, so the records
# script looks for the run's factors itself.
model_records: all
	signoff sim signoff/isoblank.toml model --corner tt
	$(PYTHON) -m model.records build/signoff/isoblank.sim.model doc/records

# The datasheet's plots, from the last signoff run of signoff/isoblank.toml and the model's records.
# They need matplotlib (python3-matplotlib), which CI does not install because it does not plot.
RUN_NAME ?= the last signoff run
datasheet_plots:
	$(PYTHON) tools/datasheet_plots.py build/signoff/isoblank doc/records doc "$(RUN_NAME)"

test: all
	$(PYTHON) -m pytest -q tests

channel: all
	signoff sim signoff/isoblank.toml function --corner tt

signoff: all
	signoff run signoff/isoblank.toml

# Every whole-channel row at the crossing ff_hot_1v62 as well, and the supply bench, which CI has no
# room for. The report is in build/signoff/range.
range: all
	signoff run benches/range.toml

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

# Block benches at the crossings of benches/crossings.toml, one run at a time, because each run of a
# configuration empties its output folder. Each run gets a folder of its own under build/crossings,
# where its main figures are looked for, since signoff sim can exit 0 with nothing printed.
CROSSING_CORNERS := ss_cold_1v98 ff_hot_1v62 ss_cold_passives_low ss_hot_passives_low \
	ff_hot_passives_high
CROSSING_BENCHES := startup:settle_us pair:residual_k,ratio_27 chopper_ron:chopper_ron_max_ohm \
	loop_preamp:pm_deg,cm_pm_deg,gain_db,tau_ns drivers:gap_ns,pulse_settle_ns,pulse_clear_ns \
	oneshot:td_ns_m40,td_ns_125,deadband_fit_k loop_filter:pm_deg,cm_pm_deg,filter_loop_fit_k \
	filter_step:settle_us switch_path:switch_path_fit_k
crossings: all
	@mkdir -p build/crossings; status=0; start=$$(date +%s); \
	for entry in $(CROSSING_BENCHES); do \
	  bench=$${entry%%:*}; figures=$$(echo $${entry#*:} | tr , ' '); \
	  for corner in $(CROSSING_CORNERS); do \
	    out=build/crossings/$$bench.$$corner; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner -j 1 --out $$out > $$out.log 2>&1; \
	    line="$$bench $$corner:"; \
	    for figure in $$figures; do \
	      value=$$(cat $$out/spec/$$bench/$$corner/run.log $$out/spec/$$bench/$$corner/post.log 2>/dev/null | \
	        sed -n "s/^ *$$figure *= *\([-+0-9.eE]*\) *$$/\1/p" | tail -n 1); \
	      if [ -n "$$value" ]; then line="$$line $$figure=$$(printf '%.4g' $$value)"; \
	      else line="$$line $$figure missing"; status=1; fi; \
	    done; \
	    met=$$(sed -n 's/^row \([^,]*\), met .*/\1/p' $$out.log | paste -sd ' '); \
	    missed=$$(grep '^row ' $$out.log | grep -v '^row [^,]*, met ' | sed 's/^row \([^,]*\),.*/\1/' | paste -sd ' '); \
	    [ -z "$$missed" ] || status=1; \
	    [ -n "$$met$$missed" ] || { missed="no row printed"; status=1; }; \
	    echo "$$line; rows met: $${met:-none}; missed: $${missed:-none}"; \
	  done; \
	done; \
	echo "crossings took $$(( ($$(date +%s) - start) / 60 )) min; logs in build/crossings"; \
	exit $$status

clean:
	rm -rf build
