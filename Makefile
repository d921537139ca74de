# Flensar build, whole-circuit run and tests

PYTHON   ?= python3
XSCHEM   ?= xschem
IVERILOG ?= iverilog
SIGNOFF  ?= signoff

LEAVES   := comparator bootstrap_switch short_switch cdac_driver clock_gen vref_decap
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONTROL  := rtl/sar_ctrl.sv
CONFIGS  := $(wildcard signoff/*.toml)

.PHONY: all build netlist cdac cosim run test pytest signoff clean

all: run

build: netlist cdac cosim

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
cosim: build/cosim/sar_ctrl_cosim build/cosim/trim_sequencer

build/cosim/sar_ctrl_cosim: rtl/sar_ctrl_cosim.sv $(CONTROL)
	@mkdir -p build/cosim
	$(IVERILOG) -g2012 -o $@ -s sar_ctrl_cosim $^

build/cosim/trim_sequencer: benches/trim_sequencer.sv $(CONTROL)
	@mkdir -p build/cosim
	$(IVERILOG) -g2012 -o $@ -s trim_sequencer_cosim $^

# WHOLE CIRCUIT AT TYPICAL
run: build
	$(SIGNOFF) sim signoff/flensar.toml adc --corner tt

# TESTS AND SIGN-OFF
test: build pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build spec

# LAYOUT
-include layout/layout.mk
-include startup.mk
