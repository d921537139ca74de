# LAYOUT
MAGIC        ?= magic
MAGICRC      ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PLOT_PYTHON  ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: layout layout-plot

layout: build/layout/comparator.gds build/layout/bootstrap_switch.gds

# signoff/comparator.toml judges the GDS, so sign-off builds it first.
signoff: layout

# Magic keeps going after a Tcl error, so the old GDS is removed first and
# the rule fails unless the script wrote a new one.
build/layout/comparator.gds: layout/comparator.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl \
	    < /dev/null > build/layout/comparator.log 2>&1 || true
	@test -s $@ || { tail -20 build/layout/comparator.log; exit 1; }

build/layout/bootstrap_switch.gds: layout/bootstrap_switch.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/bootstrap_switch.tcl \
	    < /dev/null > build/layout/bootstrap_switch.log 2>&1 || true
	@test -s $@ || { tail -20 build/layout/bootstrap_switch.log; exit 1; }

layout-plot: doc/comparator_layout.png doc/bootstrap_switch_layout.png

doc/comparator_layout.png: build/layout/comparator.gds layout/plot_layout.py
	$(PLOT_PYTHON) layout/plot_layout.py $< $@

doc/bootstrap_switch_layout.png: build/layout/bootstrap_switch.gds layout/plot_layout.py
	$(PLOT_PYTHON) layout/plot_layout.py $< $@
