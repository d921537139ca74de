# MODEL CHECKS OUTSIDE CI
# Each target writes its document even when a run fails, and then still fails.
SNDR_MISMATCH_OUT ?= build/sndr_mismatch
TOP_PLATE_OUT ?= build/top_plate
SNDR_MISMATCH_CORNER ?= fast_hot
SNDR_MISMATCH_JOBS ?= 6

.PHONY: sndr-mismatch top-plate

define commit_name
commit=$$(git rev-parse --short HEAD); \
git diff --quiet HEAD -- benches measure model rtl spice xschem layout 'signoff/*.toml' checks.mk \
    || commit="$$commit with local changes"
endef

# Twenty samples of the model bench, each with its own CDAC and comparator draw.
sndr-mismatch: build layout
	@$(commit_name); \
	start=$$(date +%s); status=0; \
	$(SIGNOFF) sim benches/sndr_mismatch.toml model --corner $(SNDR_MISMATCH_CORNER) --samples 20 -j $(SNDR_MISMATCH_JOBS) \
	    --out $(SNDR_MISMATCH_OUT) || status=1; \
	minutes=$$(( ($$(date +%s) - start + 30) / 60 )); \
	$(PYTHON) -m benches.sndr_mismatch_table $(SNDR_MISMATCH_OUT) doc/sndr_mismatch.md --commit "$$commit" \
	    --minutes $$minutes || status=1; \
	exit $$status

# The adc bench at tt as built and with 10 fF and 50 fF more on top_p.
top-plate: build layout
	@$(commit_name); \
	status=0; \
	$(SIGNOFF) sim benches/top_plate.toml adc --corner tt -j 3 --out $(TOP_PLATE_OUT) || status=1; \
	$(PYTHON) -m benches.top_plate_table $(TOP_PLATE_OUT) doc/top_plate_check.md --commit "$$commit" || status=1; \
	exit $$status

# DATASHEET PLOTS
# From the model bench run of a sign-off (MODEL_RUN, one corner's folder) and
# the folder that make sndr-mismatch left. Needs matplotlib.
MODEL_RUN ?= build/signoff/flensar/spec/model/fast_hot
.PHONY: datasheet-plots

datasheet-plots:
	$(PYTHON) doc/plot_datasheet.py --model-run $(MODEL_RUN) --mismatch $(SNDR_MISMATCH_OUT)

# The model on 20 seeds with CDAC weights drawn at the kit reference model's
# 1.12% a unit, every other parameter from one model bench run at fast_hot
# (WEIGHT_DRAW_RUN, for example a sign-off's). Needs matplotlib for the plot.
WEIGHT_DRAW_RUN ?= build/signoff/flensar/spec/model/fast_hot
WEIGHT_DRAW_SOURCE ?= the model bench's fast_hot run in build/signoff
.PHONY: sndr-weight-draw

sndr-weight-draw:
	@$(commit_name); \
	$(PYTHON) -m benches.weight_draw $(WEIGHT_DRAW_RUN) doc/sndr_mismatch.md --commit "$$commit" \
	    --source "$(WEIGHT_DRAW_SOURCE)" --plot doc/plots/inl_dnl_weight_draw.png
