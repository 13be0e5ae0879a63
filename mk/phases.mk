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

# The rotator's spacing (row rot_spacing): the phases bench with its rotator session, 30 seeds at codes 0, 8,
# 16 and 24 with the rotator as phbuf's load, at tt, ss and ff. Each corner runs as two batches of 15 seeds
# (seeds 1-15 and 16-30), each a signoff sim run on one core; make -j6 runs all six at once (36.6 to 39.4 min a
# batch on f27a419, 2026-12-24). The runs go through a configuration that includes the
# project's with patience 15, since the phases bench's time-out is set for CI's run; CI's phases run leaves
# this session out for CI's time. scripts/rot-spacing-join.sh joins a corner's batches' seed tables and
# judges the 30 seeds together, as the bench does within one run. Each corner's figures go to
# $(BUILD)/rot-spacing/CORNER.txt, a row over its limit too (each batch's signoff sim verdict is in its
# log); a batch that left no seed tables fails. Record them, failures too, in the datasheet and the note
# with the run's date.
ROT_SPACING := $(BUILD)/rot-spacing
ROT_SPACING_CORNERS := tt ss ff
ROT_SPACING_BATCH_SEEDS := 15
ROT_SPACING_BATCHES := 1 16
.PHONY: rot-spacing
rot-spacing: $(foreach corner,$(ROT_SPACING_CORNERS),$(ROT_SPACING)/$(corner).txt)
	@grep -H -E '^(spacing_error_ps|rot_[a-z_0-9]+) =' $^

# One batch: $* is CORNER-FIRST
$(ROT_SPACING)/%/done: | meas rot-seq
	rm -rf $(ROT_SPACING)/$*
	mkdir -p $(ROT_SPACING)/$*
	printf 'include = "$(CONFIG)"\npatience = 15\n' > $(ROT_SPACING)/$*/patience.toml
	PHASES_ROT=1 PHASES_SEEDS=$(ROT_SPACING_BATCH_SEEDS) PHASES_FIRST_SEED=$(word 2,$(subst -, ,$*)) \
	  signoff sim $(ROT_SPACING)/$*/patience.toml phases --corner $(word 1,$(subst -, ,$*)) --at cwire=0.15e-15 \
	  -j 1 --out $(ROT_SPACING)/$*/run > $(ROT_SPACING)/$*/sim.log 2>&1; echo "signoff sim exit $$?" >> $(ROT_SPACING)/$*/sim.log
	log=$$(find $(ROT_SPACING)/$*/run -name command.log | head -n 1); \
	  test -n "$$log" || { echo "rot-spacing: batch $* left no command.log" >&2; exit 1; }; \
	  cp $$log $(ROT_SPACING)/$*/command.log; \
	  for table in seeds_ph seeds_n rot0_seeds_pr rot0_seeds_ph rot8_seeds_pr rot8_seeds_ph rot16_seeds_pr \
	    rot16_seeds_ph rot24_seeds_pr rot24_seeds_ph; do \
	    test -s $$(dirname $$log)/$$table.csv || { echo "rot-spacing: batch $* left no $$table.csv" >&2; exit 1; }; \
	    cp $$(dirname $$log)/$$table.csv $(ROT_SPACING)/$*/; \
	  done
	touch $@

.PRECIOUS: $(ROT_SPACING)/%/done
$(ROT_SPACING)/%.txt: $(foreach first,$(ROT_SPACING_BATCHES),$(ROT_SPACING)/%-$(first)/done)
	bash scripts/rot-spacing-join.sh $(BUILD)/meas/nskmeas $(foreach first,$(ROT_SPACING_BATCHES),$(ROT_SPACING)/$*-$(first)) > $@.part
	mv $@.part $@
