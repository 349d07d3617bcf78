SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
BUILD := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# leaf cells, netlisted from their schematics
CELLS := matramp_bias matramp_sink matramp_opamp matramp_cap matramp_sum_cap matramp_output \
         matramp_reset_switch matramp_stop_switch matramp_ladder matramp_comparator
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists logic layout figures crossings cpu-times results test test-measure test-logic signoff clean

all: netlists logic layout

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

$(LOGIC)/matramp_ctrl_tb.vvp: verif/matramp_ctrl_tb.sv rtl/matramp_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s matramp_ctrl_tb -o $@ $^

# ngspice expands ROOT in an .include path but not in a model string, so the
# deck and its include get the substitution that signoff makes in its benches
$(LOGIC)/ctrl_cosim.sp: tests/cases/ctrl_cosim.sp benches/ctrl_xspice.inc
	@mkdir -p $(@D)
	sed 's|\$$ROOT|$(CURDIR)|g' benches/ctrl_xspice.inc > $(LOGIC)/ctrl_xspice.inc
	sed -e 's|\$$ROOT/benches/ctrl_xspice.inc|ctrl_xspice.inc|' -e 's|\$$ROOT|$(CURDIR)|g' $< > $@

# a .vvp that Icarus cannot run leaves ngspice waiting, hence the time-out
test-logic: logic $(LOGIC)/matramp_ctrl_tb.vvp $(LOGIC)/ctrl_cosim.sp
	vvp -n $(LOGIC)/matramp_ctrl_tb.vvp > $(LOGIC)/matramp_ctrl_tb.log; status=$$?; \
	  cat $(LOGIC)/matramp_ctrl_tb.log; test $$status -eq 0
	cd $(LOGIC) && timeout 300 ngspice -b ctrl_cosim.sp > ctrl_cosim.log 2>&1; status=$$?; \
	  grep '^ctrl_cosim' ctrl_cosim.log; test $$status -eq 0 && grep -q '^ctrl_cosim: pass' ctrl_cosim.log

# measurement scripts

test-measure:
	tclsh tests/measure.test

# whole sign-off of every configuration, the drawn cells first and the whole
# block last, so that the last line is the block's verdict. Only SIGNOFF PASS is
# signed off, and OPEN means that all that failed stands in signoff/pending.
CONFIGS := $(filter-out signoff/matramp.toml,$(sort $(wildcard signoff/*.toml))) signoff/matramp.toml
CONFIGS := $(filter-out signoff/matramp.limits.toml,$(CONFIGS))

signoff: all
	@mkdir -p $(BUILD)
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); start=$$(date +%s); \
	  signoff run $$config 2>&1 | tee $(BUILD)/signoff-$$name.log; \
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

# CPU time of each bench at each corner, written to doc/cpu_time.rst
cpu-times: all
	tclsh doc/cpu_times.tcl $(or $(PARALLEL),2) $(BENCHES)

# results table of the README from the last whole run of the block
results:
	tclsh doc/results.tcl readme

test: all test-measure test-logic signoff

clean:
	rm -rf $(BUILD)
