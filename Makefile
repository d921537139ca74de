# Flensar build, whole-circuit run and tests

PYTHON   ?= python3
XSCHEM   ?= xschem
IVERILOG ?= iverilog

LEAVES   := comparator bootstrap_switch short_switch cdac_driver clock_gen vref_decap
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
COSIM    := build/cosim/sar_ctrl_cosim

.PHONY: all build netlist cdac cosim run test clean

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
cdac: spice/cdac.spice

spice/cdac.spice: spice/gen_cdac.py
	$(PYTHON) spice/gen_cdac.py > $@

clean:
	rm -rf build spec
