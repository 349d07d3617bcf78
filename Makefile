SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
BUILD := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# leaf cells, netlisted from their schematics
CELLS := matramp_bias matramp_sink matramp_opamp matramp_cap matramp_sum_cap matramp_output \
         matramp_reset_switch matramp_stop_switch matramp_ladder matramp_comparator
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists logic layout model flow figures plots psrr-phases crossings cpu-times results test test-measure test-logic test-model test-results signoff clean

all: netlists logic layout model

netlists: $(NETLISTS)

# xschem exits 1 without a .xschem folder in HOME, so it gets a home of its own
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(BUILD)/xschem $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(BUILD)/xschem) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# drawn cells, one Magic script each; Magic exits 0 after a failed command, so
# its log is searched as well
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/gds/%.gds,$(wildcard layout/matramp_*.tcl))

layout: $(LAYOUTS)

$(BUILD)/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1; \
	  status=$$?; if [ $$status -ne 0 ] || [ ! -s $*.gds ] || grep -Eq '^(Error|.*: error)' $*.log; then \
	    cat $*.log; rm -f $*.gds; exit 1; fi

# control logic
LOGIC := $(BUILD)/logic

logic: $(LOGIC)/matramp_ctrl_cosim.vvp

# the wrapper goes first, so that its timescale holds for matramp_ctrl too
$(LOGIC)/matramp_ctrl_cosim.vvp: rtl/matramp_ctrl_cosim.sv rtl/matramp_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s matramp_ctrl_cosim -o $@ $^

# the testbench drives matramp_ctrl inside the real-number model, and the model
# goes first so that its timescale holds for matramp_ctrl too
LOGIC_PARAMS := tests/cases/model_params_typical.txt

$(LOGIC)/matramp_ctrl_tb.vvp: rtl/matramp_model.sv rtl/matramp_ctrl.sv verif/matramp_ctrl_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s matramp_ctrl_tb -o $@ $^

# ngspice expands ROOT in an .include path but not in a model string, so the
# deck and its include get the substitution that signoff makes in its benches
$(LOGIC)/ctrl_cosim.sp: tests/cases/ctrl_cosim.sp benches/ctrl_xspice.inc
	@mkdir -p $(@D)
	sed 's|\$$ROOT|$(CURDIR)|g' benches/ctrl_xspice.inc > $(LOGIC)/ctrl_xspice.inc
	sed -e 's|\$$ROOT/benches/ctrl_xspice.inc|ctrl_xspice.inc|' -e 's|\$$ROOT|$(CURDIR)|g' $< > $@

# the testbench exits 0 with failed checks, so its counts decide. A .vvp that
# Icarus cannot run leaves ngspice waiting, hence the time-out.
test-logic: logic $(LOGIC)/matramp_ctrl_tb.vvp $(LOGIC)/ctrl_cosim.sp
	@for test in cases reset; do \
	  log=$(LOGIC)/matramp_ctrl_tb_$$test.log; \
	  echo "vvp -n $(LOGIC)/matramp_ctrl_tb.vvp +params=$(LOGIC_PARAMS) +test=$$test"; \
	  vvp -n $(LOGIC)/matramp_ctrl_tb.vvp +params=$(LOGIC_PARAMS) +test=$$test > $$log; status=$$?; \
	  cat $$log; test $$status -eq 0 && grep -qx 'logic: failures = 0' $$log && \
	    grep -qx 'logic: reset_unknowns = 0' $$log || exit 1; \
	done
	cd $(LOGIC) && timeout 300 ngspice -b ctrl_cosim.sp > ctrl_cosim.log 2>&1; status=$$?; \
	  grep '^ctrl_cosim' ctrl_cosim.log; test $$status -eq 0 && grep -q '^ctrl_cosim: pass' ctrl_cosim.log

# the model's testbench compiled by Verilator, for the long record of the
# histogram test; Icarus runs the same sources everywhere else
MODEL_SOURCES := rtl/matramp_model.sv rtl/matramp_ctrl.sv verif/matramp_model_tb.sv

model: $(BUILD)/model/Vmatramp_model_tb

$(BUILD)/model/Vmatramp_model_tb: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module matramp_model_tb \
	  -Mdir $(@D) $(MODEL_SOURCES) > $(@D)/verilator.log 2>&1 || { cat $(@D)/verilator.log; exit 1; }

# control logic through the stock OpenROAD flow on sky130hd, into FLOW_WORK
FLOW_WORK ?= $(BUILD)/flow

flow:
	@test -n "$(FLOW_HOME)" || { echo "flow: FLOW_HOME is not set"; exit 1; }
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(abspath $(FLOW_WORK)) PDK_ROOT=$(PDK_ROOT) finish

# measurement scripts

test-measure:
	tclsh tests/measure.test

# real-number model: known answers, parameter files and the testbench's modes
test-model:
	tclsh tests/model.test

# results tables: worst picks, missing and garbled runs, the datasheet's parts
test-results:
	tclsh tests/results.test

# whole sign-off of every configuration, the drawn cells first and the whole
# block last, so that the last line is the block's verdict. Only SIGNOFF PASS is
# signed off, and OPEN means that all that failed stands in signoff/pending.
CONFIGS := $(filter-out signoff/matramp.toml,$(sort $(wildcard signoff/*.toml))) signoff/matramp.toml
CONFIGS := $(filter-out signoff/matramp.limits.toml,$(CONFIGS))

# at most five runs at once: on the shared machine an ngspice run took up to 1.5
# times its CPU time with five others beside it, and top, inl and inl_sampled
# have 30-minute time-outs (see the note on the top bench's run time); a 2-core
# machine runs two. psrr starts a quarter of the machine's cores by itself, so
# its three corners and two more runs fill 8 cores. With four, inl_sampled
# waited until psrr and top had finished, and the whole CI run took 104
# minutes.
JOBS := $(shell n=$$(nproc); echo $$(( n < 5 ? n : 5 )))

signoff: all
	@mkdir -p $(BUILD)
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); start=$$(date +%s); \
	  signoff run -j $(JOBS) $$config 2>&1 | tee $(BUILD)/signoff-$$name.log; \
	  result=$${PIPESTATUS[0]}; \
	  echo "signoff run $$name wall time: $$(( $$(date +%s) - start )) s"; \
	  tail -n 1 $(BUILD)/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || result=1; \
	  test $$result -eq 0 || status=1; \
	done; \
	tail -n 1 $(BUILD)/signoff-matramp.log; exit $$status

# block benches at the crossings of the ranges, outside CI; the table in
# doc/crossings.rst is written from the run, misses included
crossings: all
	@mkdir -p $(BUILD)
	signoff run crossings/matramp_crossings.toml 2>&1 | tee $(BUILD)/crossings.log; \
	tail -n 1 $(BUILD)/crossings.log | grep -Eq '^SIGNOFF' || exit 1
	tclsh doc/results.tcl crossings

# pictures of the drawn cells for the datasheet
figures: layout
	@for gds in $(LAYOUTS); do \
	  cell=$$(basename $$gds .gds); \
	  $(PYTHON_EXE) layout/snapshot.py $$gds doc/figures/$$cell.png || exit 1; \
	done

# datasheet plots in doc/figures, from fresh runs of the inl and psrr benches
# at tt and of the model bench at every corner; -j 1 for the first, since psrr
# runs several at once by itself
PLOTS := $(BUILD)/plots

# the psrr bench's 10 MHz phases outside the whole run, which takes one
EVERY_PHASE := PSRR_10MHZ_PHASES="0 90 180 270"

plots: all
	@command -v gnuplot > /dev/null || { echo "plots: gnuplot is not installed (Debian package gnuplot-nox)"; exit 1; }
	$(EVERY_PHASE) signoff sim signoff/matramp.toml inl psrr --corner tt --samples 0 -j 1 --out $(PLOTS)/transistor
	signoff sim signoff/matramp.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out $(PLOTS)/model
	tclsh doc/plots.tcl -work $(PLOTS) $(PLOTS)/transistor $(PLOTS)/model

# the psrr bench with every 10 MHz phase at every corner; its figures are kept
# in the note on supply rejection at the worst phase
psrr-phases: all
	$(EVERY_PHASE) signoff sim signoff/matramp.toml psrr --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(BUILD)/psrr-phases

# CPU time of each bench at each corner, written to doc/cpu_time.rst
cpu-times: all
	tclsh doc/cpu_times.tcl $(or $(PARALLEL),2) $(BENCHES)

# results tables of the README and the datasheet from the last whole run of
# the block
results:
	tclsh doc/results.tcl readme
	tclsh doc/results.tcl datasheet

test: all test-measure test-logic test-model test-results signoff

clean:
	rm -rf $(BUILD)
