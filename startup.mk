# START-UP OVER MISMATCH
# The start-up trim with +90%, 0 and -90% of full scale held through reset, on
# 20 mismatch samples at slow_cold. It runs outside CI because its 60 runs of
# the whole front end are too long there. doc/startup_mismatch.md is written
# even when a run fails, and lists the failures; the target then still fails.
STARTUP_OUT ?= build/startup

.PHONY: startup

# The comparator is simulated from its layout, so the GDS is built as well.
startup: build layout
	@commit=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD -- benches measure rtl spice xschem layout 'signoff/*.toml' startup.mk \
	    || commit="$$commit with local changes"; \
	start=$$(date +%s); status=0; \
	$(SIGNOFF) sim benches/startup.toml startup --corner slow_cold --samples 20 -j 6 \
	    --out $(STARTUP_OUT) || status=1; \
	minutes=$$(( ($$(date +%s) - start + 30) / 60 )); \
	$(PYTHON) -m benches.startup_table $(STARTUP_OUT) doc/startup_mismatch.md --commit "$$commit" \
	    --minutes $$minutes || status=1; \
	exit $$status
