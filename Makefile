# Flensar build, whole-circuit run and tests

PYTHON   ?= python3
XSCHEM   ?= xschem
IVERILOG ?= iverilog
SIGNOFF  ?= signoff

LEAVES   := comparator bootstrap_switch short_switch cdac_driver clock_gen vref_decap
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONTROL  := rtl/sar_ctrl.sv
CONFIGS  := $(wildcard signoff/*.toml)

.PHONY: all build netlist cdac cosim model flow run test pytest signoff crossings clean

all: run

build: netlist cdac cosim flow

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && $(XSCHEM) -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	    -o ../build/netlist -N $*.spice $*.sch
	@test -s $@

# CDAC
# The generator's output is committed beside it; the build checks that they agree.
cdac: spice/gen_cdac.py
	@mkdir -p build
	$(PYTHON) spice/gen_cdac.py > build/cdac.spice
	cmp build/cdac.spice spice/cdac.spice

# CONTROLLER FOR D_COSIM
cosim: build/cosim/sar_ctrl_cosim build/cosim/sar_ctrl_pair_cosim build/cosim/trim_sequencer build/cosim/trim_range_sequencer

build/cosim/sar_ctrl_cosim: rtl/sar_ctrl_cosim.sv $(CONTROL)
	@mkdir -p build/cosim
	$(IVERILOG) -g2012 -o $@ -s sar_ctrl_cosim $^

# Both controllers of the I/Q pair in one simulation (the shell says why).
build/cosim/sar_ctrl_pair_cosim: rtl/sar_ctrl_pair_cosim.sv $(CONTROL)
	@mkdir -p build/cosim
	$(IVERILOG) -g2012 -o $@ -s sar_ctrl_pair_cosim $^

build/cosim/trim_sequencer: benches/trim_sequencer.sv $(CONTROL)
	@mkdir -p build/cosim
	$(IVERILOG) -g2012 -o $@ -s trim_sequencer_cosim $^

# Where no residual row runs, the trim bench needs only the pre-trim and
# full-code bisections, so this build starts in the first of them.
build/cosim/trim_range_sequencer: benches/trim_sequencer.sv $(CONTROL)
	@mkdir -p build/cosim
	$(IVERILOG) -g2012 -Ptrim_sequencer_cosim.RANGE_ONLY=1 -o $@ -s trim_sequencer_cosim $^

# CONTROLLER PLACE AND ROUTE
# A full run starts from an empty build/flow and stamps its sources last, so a
# failed run leaves no stamp and is run again.
FLOW_SOURCES := $(CONTROL) flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/flow.sh

flow: build/flow/sources.sha256

build/flow/sources.sha256: $(FLOW_SOURCES)
	flow/flow.sh

# MODEL AND CONTROLLER TESTBENCHES
# The controller benches compile their own copies in the run folder, so these
# builds only show that the model and every testbench compile.
MODEL := model/flensar_adc_model.sv model/flensar_comparator_model.sv
MODEL_BENCHES := tb_controller tb_controller_reset tb_model_dc tb_comparator_noise

model: $(MODEL_BENCHES:%=build/model/%)

build/model/tb_controller: tests/tb_controller.sv $(MODEL) $(CONTROL)
build/model/tb_controller_reset: tests/tb_controller_reset.sv $(CONTROL)
build/model/tb_model_dc: tests/tb_model_dc.sv $(MODEL) $(CONTROL)
build/model/tb_comparator_noise: tests/tb_comparator_noise.sv model/flensar_comparator_model.sv

$(MODEL_BENCHES:%=build/model/%):
	@mkdir -p build/model
	$(IVERILOG) -g2012 -o $@ -s $(notdir $@) $^

# WHOLE CIRCUIT AT TYPICAL
run: build
	$(SIGNOFF) sim signoff/flensar.toml adc --corner tt

# TESTS AND SIGN-OFF
test: build pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# The whole circuit's configuration runs beside the drawn blocks' own, which
# share two cores one after another; each log is printed whole once both end.
MAIN_CONFIG   := signoff/flensar.toml
OTHER_CONFIGS := $(filter-out $(MAIN_CONFIG) %.limits.toml,$(CONFIGS))
SIGNOFF_LOGS  := build/signoff-logs

signoff: build
	@rm -rf $(SIGNOFF_LOGS); mkdir -p $(SIGNOFF_LOGS); \
	( $(SIGNOFF) run $(MAIN_CONFIG) > $(SIGNOFF_LOGS)/flensar.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/flensar.status ) & \
	( for config in $(OTHER_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config -j 2 > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.status; \
	  done ) & \
	wait; status=0; \
	for config in $(OTHER_CONFIGS) $(MAIN_CONFIG); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat $(SIGNOFF_LOGS)/$$name.log; \
	    test "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

# CROSSINGS
# The shortest bench of each block at the crossings of the specification's
# ranges, once outside CI; doc/crossings.md records every figure.
CROSSINGS := slow_hot fast_low_hot fast_high_cold slow_cold_fast_passives fast_hot_slow_passives
CROSSING_BENCHES := decision kickback noise switches vref trim

crossings: build layout
	@rm -rf build/crossings
	@git rev-parse --short HEAD > build/crossings.commit
	@for corner in $(CROSSINGS); do \
	    $(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 2 -j 1 \
	        --out build/crossings/$$corner > build/crossings.$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) crossings/crossings_table.py build/crossings $$(cat build/crossings.commit) > doc/crossings.md

clean:
	rm -rf build spec

# LAYOUT
-include layout/layout.mk
-include startup.mk
-include checks.mk
-include records.mk
