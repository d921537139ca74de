# LAYOUT
MAGIC        ?= magic
MAGICRC      ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PLOT_PYTHON  ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: layout layout-plot

layout: build/layout/comparator.gds build/layout/cdac.gds

# signoff/comparator.toml and signoff/cdac.toml judge the GDS, so sign-off builds them first.
signoff: layout

# Magic keeps going after a Tcl error, so the old GDS is removed first and
# the rule fails unless the script wrote a new one.
build/layout/comparator.gds: layout/comparator.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl \
	    < /dev/null > build/layout/comparator.log 2>&1 || true
	@test -s $@ || { tail -20 build/layout/comparator.log; exit 1; }

build/layout/cdac.gds: layout/cdac.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/cdac.tcl \
	    < /dev/null > build/layout/cdac.log 2>&1 || true
	@test -s $@ || { tail -20 build/layout/cdac.log; exit 1; }

layout-plot: doc/comparator_layout.png doc/cdac_layout.png

doc/comparator_layout.png: build/layout/comparator.gds layout/plot_layout.py
	$(PLOT_PYTHON) layout/plot_layout.py $< $@

doc/cdac_layout.png: build/layout/cdac.gds layout/plot_layout.py
	$(PLOT_PYTHON) layout/plot_layout.py $< $@ --width 640
