# RECORDS OUTSIDE CI: OFFSET DRIFT AFTER TRIM AND THE I/Q PAIR
# Each target runs its samples at tt on RECORD_JOBS workers and then writes its
# document, which it writes even when a run fails; the target then still fails.
# The runs name the commit they started on (with "with local changes" where the
# tree differs from it), and the table names that commit.
OFFSET_DRIFT_OUT ?= build/offset_drift
OFFSET_DRIFT_CHECK_OUT ?= build/offset_drift_check
IQ_PAIR_OUT ?= build/iq_pair
IQ_NOMINAL_OUT ?= build/iq_pair_nominal
RECORD_JOBS ?= 2

.PHONY: offset-drift offset-drift-runs offset-drift-table iq-pair iq-pair-runs iq-pair-table

define record_commit
commit=$$(git rev-parse --short HEAD); \
git diff --quiet HEAD -- benches measure model rtl spice xschem layout 'signoff/*.toml' records.mk \
    || commit="$$commit with local changes"
endef

# Twenty samples trimmed at 27 C and measured again at -40 C, 85 C and 27 C, and
# four samples on which the deck's search is checked against the controller's.
offset-drift-runs: build layout
	@$(record_commit); echo "$$commit" > $(OFFSET_DRIFT_OUT).commit; \
	start=$$(date +%s); status=0; \
	$(SIGNOFF) sim benches/offset_drift.toml offset_drift --corner tt --samples 20 -j $(RECORD_JOBS) \
	    --out $(OFFSET_DRIFT_OUT) > $(OFFSET_DRIFT_OUT).log 2>&1 || status=1; \
	$(SIGNOFF) sim benches/offset_drift.toml offset_drift_check --corner tt --samples 4 -j $(RECORD_JOBS) \
	    --out $(OFFSET_DRIFT_CHECK_OUT) > $(OFFSET_DRIFT_CHECK_OUT).log 2>&1 || status=1; \
	echo $$(( ($$(date +%s) - start + 30) / 60 )) > $(OFFSET_DRIFT_OUT).minutes; \
	exit $$status

# The runs, then the document, which is written even when a run failed.
offset-drift:
	@status=0; $(MAKE) --no-print-directory offset-drift-runs || status=1; \
	$(MAKE) --no-print-directory offset-drift-table || status=1; exit $$status

offset-drift-table:
	$(PYTHON) -m benches.offset_drift_table $(OFFSET_DRIFT_OUT) $(OFFSET_DRIFT_CHECK_OUT) doc/offset_drift.md \
	    --commit "$$(cat $(OFFSET_DRIFT_OUT).commit)" --minutes $$(cat $(OFFSET_DRIFT_OUT).minutes)

# Forty samples, each one channel's offset, trim step and top-plate gain, and the
# model bench's nominal run at tt for every other parameter of the pair model.
iq-pair-runs: build layout
	@$(record_commit); echo "$$commit" > $(IQ_PAIR_OUT).commit; \
	start=$$(date +%s); status=0; \
	$(SIGNOFF) sim signoff/flensar.toml model --corner tt --samples 0 -j 1 \
	    --out $(IQ_NOMINAL_OUT) > $(IQ_NOMINAL_OUT).log 2>&1 || status=1; \
	$(SIGNOFF) sim benches/iq_pair.toml iq_pair --corner tt --samples 40 -j $(RECORD_JOBS) \
	    --out $(IQ_PAIR_OUT) > $(IQ_PAIR_OUT).log 2>&1 || status=1; \
	echo $$(( ($$(date +%s) - start + 30) / 60 )) > $(IQ_PAIR_OUT).minutes; \
	exit $$status

iq-pair:
	@status=0; $(MAKE) --no-print-directory iq-pair-runs || status=1; \
	$(MAKE) --no-print-directory iq-pair-table || status=1; exit $$status

iq-pair-table:
	$(PYTHON) -m benches.iq_pair_table $(IQ_PAIR_OUT) $(IQ_NOMINAL_OUT) doc/iq_pair.md \
	    --commit "$$(cat $(IQ_PAIR_OUT).commit)" --minutes $$(cat $(IQ_PAIR_OUT).minutes)
