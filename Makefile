# guetrim build and test targets

SHELL   := /bin/bash
CELLS   := bod_ref bod_div bod_ladder_ctl bod_ladder_array bod_comp bod_out
NETLIST := $(CELLS:%=build/netlist/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM  := xschem --rcfile xschem/xschemrc -n -s -q -x -o build/netlist --tcl 'set top_is_subckt 1; set undo_type memory'

RTL_SRC  := rtl/trim_sar.sv rtl/trim_top.sv rtl/trim_top_cosim.sv
# trim_sar's settling wait in clock cycles (1 MHz): WAIT - 1 at least twice the detector's decision time at
# half an LSB, the ladder's settling after a code change included (doc/design_review.rst, L4).
# flow/config.mk reads this line for the netlist's WAIT.
RTL_WAIT := 100

.PHONY: all netlist schematics schematics-check rtl rtl-check logic-tb cosim-smoke tcltest size sim layout png kit-rules test crossings flow model-table datasheet clean
all: netlist rtl layout

netlist: $(NETLIST)

build/netlist/%.spice: xschem/%.sch xschem/nhv.sym xschem/phv.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) $< </dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist of $* misses a symbol"; exit 1; }

# rewrite the scripted schematics; their outputs are committed, so netlist never runs this
SCHEMATICS := bod_comp bod_ladder_ctl bod_ladder_array
schematics:
	for s in $(SCHEMATICS); do tclsh scripts/$${s}_sch.tcl || exit 1; done

# type the scripted schematics out again and compare them with the committed ones
schematics-check:
	@mkdir -p build/schematics
	@for s in $(SCHEMATICS); do \
	  tclsh scripts/$${s}_sch.tcl build/schematics/$$s.sch || exit 1; \
	  cmp -s xschem/$$s.sch build/schematics/$$s.sch || \
	    { echo "xschem/$$s.sch differs from what scripts/$${s}_sch.tcl types out (make schematics)"; exit 1; }; \
	done

layout: build/layout/bod_ladder_array.mag

build/layout/bod_ladder_array.mag: layout/bod_ladder_array.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/bod_ladder_array.log 2>&1 || { tail -20 build/layout/bod_ladder_array.log; exit 1; }
	@! grep -n -i 'error\|invalid\|no such' build/layout/bod_ladder_array.log || { echo "Magic reported an error drawing bod_ladder_array"; exit 1; }
	@test -f $@ || { echo "Magic wrote no $@"; exit 1; }
	@grep 'bod_ladder_array:' build/layout/bod_ladder_array.log

png: doc/bod_ladder_array.png

kit-rules: build/layout/bod_ladder_array.mag
	tclsh scripts/kit_rules.tcl $<

doc/bod_ladder_array.png: build/layout/bod_ladder_array.mag scripts/layout_png.py
	klayout -zz -rd gds=build/layout/bod_ladder_array.gds -rd png=$@ -r scripts/layout_png.py

rtl: build/rtl/trim_top_cosim.vvp

build/rtl/trim_top_cosim.vvp: $(RTL_SRC)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s trim_top_cosim -P trim_top_cosim.WAIT=$(RTL_WAIT) -o $@ $(RTL_SRC)

# lint and a synthesis read-in of the logic
rtl-check: $(RTL_SRC)
	verilator --lint-only -Wall --top-module trim_sar rtl/trim_sar.sv
	verilator --lint-only -Wall --top-module trim_top rtl/trim_sar.sv rtl/trim_top.sv
	verilator --lint-only -Wall --top-module trim_top_cosim $(RTL_SRC)
	yosys -q -p "read_slang rtl/trim_sar.sv rtl/trim_top.sv; synth -top trim_top; check -assert"

# the logic bench as signoff runs it (command bench logic_tb)
logic-tb:
	SIGNOFF_DIR=build/logic_tb tclsh scripts/logic_tb.tcl

# the d_cosim bridge on its own (a smoke deck with no kit models)
cosim-smoke: build/rtl/trim_top_cosim.vvp
	ngspice -b tests/cosim_smoke.sp > build/rtl/cosim_smoke.log 2>&1 || { tail -20 build/rtl/cosim_smoke.log; exit 1; }
	@grep -q '^smoke_ok = 1' build/rtl/cosim_smoke.log || { tail -20 build/rtl/cosim_smoke.log; exit 1; }
	@grep -E '^(code|k|done|fail|t_before_trim|t_after_trim|smoke_ok) =' build/rtl/cosim_smoke.log

# every tests/*.test file; a failure that tests/misses lists is reported, not fatal
tcltest:
	tclsh tests/all.tcl

size:
	tclsh scripts/ladder_size.tcl

sim: netlist rtl layout
	signoff sim signoff/guetrim.toml detect --corner tt --samples 0

test: schematics-check netlist rtl rtl-check cosim-smoke tcltest kit-rules

# crossing corners: one bench a job, its corners in turn (a bench's run folder is emptied by each run)
CROSS_CORNERS := x_ss_3v0_0c x_ff_3v0_70c x_ss_rcbcs_0c x_ff_rcbcs_0c x_ff_rcwcs_70c
CROSS_BENCHES := refloop refstart ladder delay compdc powerup_fast detect trimrange trimsearch
# trimrange (some 20 minutes a run) and trimsearch only where the trim range is least (R10): res bcs at 0 C
trimrange_CORNERS := x_ss_rcbcs_0c x_ff_rcbcs_0c
trimsearch_CORNERS := x_ss_rcbcs_0c x_ff_rcbcs_0c
crossings: $(CROSS_BENCHES:%=build/crossings/%.done)

build/crossings/%.done: netlist rtl
	@mkdir -p build/crossings
	@for c in $(or $($*_CORNERS),$(CROSS_CORNERS)); do \
	  echo "crossings: $* at $$c"; \
	  signoff sim signoff/crossings/crossings.toml $* --corner $$c --samples 0 > build/crossings/$*_$$c.log 2>&1; \
	  cp build/signoff/crossings.sim.$*/spec/values.csv build/crossings/$*_$$c.csv 2>/dev/null || \
	    echo "crossings: $* at $$c gave no values" | tee -a build/crossings/$*_$$c.log; \
	done
	@touch $@

# RTL to detailed routing, then the router's violations and the slack at the slow and fast corners
flow:
	tclsh scripts/flow.tcl build/flow

# the model bench at tt gives the parameters and netlists; the table's run steps all 64 codes (scripts/model.tcl)
model-table: netlist layout
	signoff sim signoff/guetrim.toml model --corner tt --out build/signoff/model_table
	tclsh scripts/model.tcl table build/signoff/model_table/spec/model/tt

clean:
	rm -rf build

# datasheet plots and characteristics from the last signoff run of guetrim.toml
datasheet: doc/model_table.md
	@test -f build/signoff/guetrim/spec/values.csv || { echo "no build/signoff/guetrim/spec/values.csv: run signoff first"; exit 1; }
	python3 scripts/datasheet_plots.py build/signoff/guetrim/spec/values.csv doc/model_table.md doc/plots
