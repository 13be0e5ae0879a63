# Range crossings: each block's shortest bench once where the specification's ranges cross
.PHONY: crossings crossings-runs crossings-clean

CROSSINGS_DIR := $(BUILD)/crossings
CROSSINGS_JOBS ?= 2
CROSSING_NAMES := ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSSING_BENCHES := osc ring_start release preset model spur phases

# Conditions of each crossing, over the corner's own values
# Each names temp and cwire although its corner holds them: the osc bench's rows sweep both temperature
# ends and the doubled wire load, and naming one value of each runs that bench once.
crossing_ss_cold := --corner ss --at temp=-40 --at cwire=0.15e-15
crossing_ff_hot_low := --corner ff --at temp=125 --at vdd=0.665 --at cwire=0.15e-15
crossing_ss_rc_low := --corner ss --at temp=125 --at rscale=0.85 --at cscale=0.85 --at cwire=0.15e-15
crossing_ff_rc_high := --corner ff --at temp=-40 --at rscale=1.15 --at cscale=1.15 --at cwire=0.15e-15

CROSSING_RUNS := $(foreach crossing,$(CROSSING_NAMES),$(foreach bench,$(CROSSING_BENCHES),$(crossing).$(bench)))

# Run what is missing, two simulators at a time, then write the summary
crossings: meas model
	$(MAKE) -j$(CROSSINGS_JOBS) crossings-runs
	bash scripts/crossings-summary.sh $(CROSSINGS_DIR) doc/crossings.md "$(CROSSING_NAMES)" "$(CROSSING_BENCHES)"

crossings-runs: $(CROSSING_RUNS:%=$(CROSSINGS_DIR)/%.out)

# Run one bench at one crossing
# A run that fails or misses a row is recorded as it is, so the recipe never stops the others.
$(CROSSINGS_DIR)/%.out:
	@mkdir -p $(CROSSINGS_DIR)
	@echo "crossings: $* started at $$(date -u +%H:%M:%S)"
	@command='signoff sim $(CONFIG) $(patsubst .%,%,$(suffix $*)) $(crossing_$(basename $*)) -j 1 --out $(CROSSINGS_DIR)/$*'; \
	started=$$(date +%s); \
	{ echo "# command: $$command"; echo "# started: $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; } > $@.part; \
	$$command >> $@.part 2>&1; \
	status=$$?; \
	{ echo "# exit status: $$status"; \
	  echo "# wall minutes: $$(awk -v s=$$(( $$(date +%s) - started )) 'BEGIN { printf "%.1f", s / 60 }')"; } >> $@.part; \
	mv $@.part $@; \
	echo "crossings: $* finished with status $$status"

crossings-clean:
	rm -rf $(CROSSINGS_DIR)
