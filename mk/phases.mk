# Phases bench and the 200-seed spacing run (design review R7)
.PHONY: phases phases-200 phases-plot

# The long run: seeds 1 to 200 at ss with the nominal wire load, in batches of 25 seeds, each a signoff sim
# run of the phases bench within its time-out; make -j2 runs two batches at once. Each batch finds the same
# band and vctrl again (the search is deterministic). Record the summary in doc/phases.md with its date,
# failures too.
PHASES_LONG_CORNER ?= ss
PHASES_BATCH_SEEDS := 25
PHASES_BATCHES := 1 26 51 76 101 126 151 176
PHASES_LONG := $(BUILD)/phases-200

phases: meas
	signoff sim $(CONFIG) phases --corner $(CORNER)

phases-200: $(PHASES_LONG)/summary.txt
	@cat $<

$(PHASES_LONG)/batch-%/done: | meas
	rm -rf $(PHASES_LONG)/batch-$*
	PHASES_SEEDS=$(PHASES_BATCH_SEEDS) PHASES_FIRST_SEED=$* signoff sim $(CONFIG) phases \
	  --corner $(PHASES_LONG_CORNER) --at cwire=0.15e-15 -j 1 --out $(PHASES_LONG)/batch-$*
	@for side in ph n; do \
	  table=$$(find $(PHASES_LONG)/batch-$* -name seeds_$$side.csv | head -n 1); \
	  test -n "$$table" || { echo "phases-200: batch $* left no seeds_$$side.csv" >&2; exit 1; }; \
	  cp $$table $(PHASES_LONG)/batch-$*/seeds_$$side.csv; \
	done
	touch $@

# Join the batches' tables and judge the 200 seeds together
$(PHASES_LONG)/summary.txt: $(foreach first,$(PHASES_BATCHES),$(PHASES_LONG)/batch-$(first)/done)
	for side in ph n; do \
	  head -n 1 $(PHASES_LONG)/batch-1/seeds_$$side.csv > $(PHASES_LONG)/seeds_$$side.csv; \
	  for first in $(PHASES_BATCHES); do tail -n +2 $(PHASES_LONG)/batch-$$first/seeds_$$side.csv; done \
	    >> $(PHASES_LONG)/seeds_$$side.csv; \
	done
	{ echo "# phases-200 at $(PHASES_LONG_CORNER), seeds 1 to 200, $$(date -u +%Y-%m-%d)"; \
	  grep -h -E '^(band|vctrl_v|freq_ghz|nominal_spacing_error_ps) =' $$(find $(PHASES_LONG)/batch-1 -name command.log); \
	  $(BUILD)/meas/nskmeas spacing-stats --table $(PHASES_LONG)/seeds_ph.csv --nodes $(PHASES_LONG)/seeds_n.csv; \
	} > $@.part
	mv $@.part $@

# Histogram of the 200-seed run's spacing errors (doc/phases-spacing.png); run make phases-200 first
phases-plot: $(PHASES_LONG)/summary.txt
	command -v gnuplot > /dev/null || { apt-get update -qq && apt-get install -y -qq --no-install-recommends gnuplot-nox > /dev/null; }
	gnuplot -e "outputs='$(PHASES_LONG)/seeds_ph.csv'; nodes='$(PHASES_LONG)/seeds_n.csv'; png='doc/phases-spacing.png'" \
	  scripts/phases_plot.gp

# The rotator's spacing in full transient against the sensitivities that CI judges rot_spacing by
# (benches/rot_spacing.sh): the phases bench with PHASES_ROT=full at tt, ss and ff on seeds 1 to 10, each
# corner as two batches of five seeds (1-5 and 6-10), each a signoff sim run on one core; make -j6 runs all
# six at once. The runs go through a configuration that includes the project's with patience 15, since the
# phases bench's time-out is set for CI's run. scripts/rot-spacing-join.sh joins a corner's batches and
# prints both methods' figures over the same seeds, their largest difference on one spacing, and code 0's
# first cycle against its second. Each corner's figures go to $(BUILD)/rot-spacing/CORNER.txt, and
# make rot-spacing-record writes doc/rot-spacing-check.csv (every seed's spacings in full transient, which
# CI's phases runs compare theirs with) and doc/rot-spacing.md from them; record the run, failures too.
ROT_SPACING := $(BUILD)/rot-spacing
ROT_SPACING_CORNERS := tt ss ff
ROT_SPACING_BATCH_SEEDS := 5
ROT_SPACING_BATCHES := 1 6
ROT_SPACING_TABLES := seeds_ph seeds_n full_ph full0c1_pr $(foreach code,0 16 8 40 72 104 136,full$(code)_pr rot$(code)_pr)
.PHONY: rot-spacing rot-spacing-record
rot-spacing: $(foreach corner,$(ROT_SPACING_CORNERS),$(ROT_SPACING)/$(corner).txt)
	@grep -H -E '^(spacing_error_ps|rot_[a-z_0-9]+) =' $^

# One batch: $* is CORNER-FIRST
$(ROT_SPACING)/%/done: | meas rot-seq
	rm -rf $(ROT_SPACING)/$*
	mkdir -p $(ROT_SPACING)/$*
	printf 'include = "$(CONFIG)"\npatience = 15\n' > $(ROT_SPACING)/$*/patience.toml
	PHASES_ROT=full PHASES_SEEDS=$(ROT_SPACING_BATCH_SEEDS) PHASES_FIRST_SEED=$(word 2,$(subst -, ,$*)) \
	  signoff sim $(ROT_SPACING)/$*/patience.toml phases --corner $(word 1,$(subst -, ,$*)) --at cwire=0.15e-15 \
	  -j 1 --out $(ROT_SPACING)/$*/run > $(ROT_SPACING)/$*/sim.log 2>&1; echo "signoff sim exit $$?" >> $(ROT_SPACING)/$*/sim.log
	log=$$(find $(ROT_SPACING)/$*/run -name command.log | head -n 1); \
	  test -n "$$log" || { echo "rot-spacing: batch $* left no command.log" >&2; exit 1; }; \
	  cp $$log $(ROT_SPACING)/$*/command.log; \
	  for table in $(ROT_SPACING_TABLES); do \
	    test -s $$(dirname $$log)/$$table.csv || { echo "rot-spacing: batch $* left no $$table.csv" >&2; exit 1; }; \
	    cp $$(dirname $$log)/$$table.csv $(ROT_SPACING)/$*/; \
	  done
	touch $@

# The full transient's spacings of every corner, as CI's phases runs compare the sensitivities' with them
ROT_SPACING_RECORD := doc/rot-spacing-check.csv
rot-spacing-record: rot-spacing
	@test -n "$(RUN_NAME)" || { echo "rot-spacing-record: give RUN_NAME, the run that made $(ROT_SPACING)" >&2; exit 1; }
	{ echo "# Generated by make rot-spacing-record from $(RUN_NAME): each seed's spacings of the ten rotated outputs"; \
	  echo "# in full transient (benches/rot_spacing.sh, rot_full_session), which CI's phases runs compare the sensitivities' with"; \
	  printf 'corner,code,seed,period_ps'; for k in 0 1 2 3 4 5 6 7 8 9; do printf ',spacing%s_ps' $$k; done; echo; } > $(ROT_SPACING_RECORD).part
	for corner in $(ROT_SPACING_CORNERS); do \
	  bash scripts/rot-spacing-join.sh $(BUILD)/meas/nskmeas $$corner --record $(ROT_SPACING_RECORD).part \
	    $(foreach first,$(ROT_SPACING_BATCHES),$(ROT_SPACING)/$$corner-$(first)) > /dev/null || exit 1; \
	done
	mv $(ROT_SPACING_RECORD).part $(ROT_SPACING_RECORD)

.PRECIOUS: $(ROT_SPACING)/%/done
$(ROT_SPACING)/%.txt: $(foreach first,$(ROT_SPACING_BATCHES),$(ROT_SPACING)/%-$(first)/done)
	bash scripts/rot-spacing-join.sh $(BUILD)/meas/nskmeas $* $(foreach first,$(ROT_SPACING_BATCHES),$(ROT_SPACING)/$*-$(first)) > $@.part
	mv $@.part $@
