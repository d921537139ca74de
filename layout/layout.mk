# LAYOUT
MAGIC        ?= magic
MAGICRC      ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PLOT_PYTHON  ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: layout layout-plot

layout: build/layout/comparator.gds build/layout/cdac.gds build/layout/bootstrap_switch.gds

# The drawn blocks' own configurations judge the GDS, so sign-off builds them first.
signoff: layout

# Magic keeps going after a Tcl error, so the old GDS is removed first and
# the rule fails unless the script wrote a new one.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< \
	    < /dev/null > build/layout/$*.log 2>&1 || true
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

layout-plot: doc/comparator_layout.png doc/cdac_layout.png doc/bootstrap_switch_layout.png

doc/%_layout.png: build/layout/%.gds layout/plot_layout.py
	$(PLOT_PYTHON) layout/plot_layout.py $< $@ $(if $(filter cdac,$*),--width 640)
