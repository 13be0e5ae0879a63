# Detector offset bench, each device group's share of it, and its agreement with the closed loop
# (design review R25). offset-groups and offset-loop are run by hand, never by CI.
.PHONY: offset offset-groups offset-loop

OFFSET_DIR := $(BUILD)/offset/$(CORNER)
OFFSET_GROUP_NAMES := pump amplifiers detector bias
OFFSET_ALL_GROUPS := pump,amplifiers,detector,bias

offset: meas
	signoff sim $(CONFIG) offset --corner $(CORNER)

# make offset-groups CORNER=ss [-j2]: the bench with every group's mismatch, then with each group's
# alone (the same draws), and a table of each group's worst, mean, sigma and share of the variance
offset-groups: $(foreach group,all $(OFFSET_GROUP_NAMES),$(OFFSET_DIR)/groups/$(group)/seeds.csv)
	@echo "# offset-groups at $(CORNER), $$(date -u +%Y-%m-%d): 30 seeds each, the same draws kept to each group"
	@printf '%-11s %9s %9s %9s %9s %9s\n' group worst_ps mean_ps sigma_ps matched share_pct
	@for group in all $(OFFSET_GROUP_NAMES); do \
	  dir=$(OFFSET_DIR)/groups/$$group; \
	  $(BUILD)/meas/nskmeas offset-stats --table $$dir/seeds.csv --whole $(OFFSET_DIR)/groups/all/seeds.csv \
	    > $$dir/stats.out || exit 1; \
	  pick() { awk -v name="$$1" '$$1 == name && $$2 == "=" { print $$3; found = 1 } END { exit !found }' "$$2"; }; \
	  printf '%-11s %9.2f %9.2f %9.2f %9.2f %9.1f\n' $$group "$$(pick offset_error_ps $$dir/stats.out)" \
	    "$$(pick offset_mean_ps $$dir/stats.out)" "$$(pick offset_sigma_ps $$dir/stats.out)" \
	    "$$(pick offset_matched_ps $$dir/figures.txt)" "$$(pick variance_share_pct $$dir/stats.out)" || exit 1; \
	done

# One run of the bench with the mismatch of the named groups (all: every group); it keeps the seeds'
# table, the bench's figures and each seed's alter lines
$(OFFSET_DIR)/groups/%/seeds.csv: | meas
	rm -rf $(@D)
	mkdir -p $(@D)
	OFFSET_GROUPS=$(if $(filter all,$*),$(OFFSET_ALL_GROUPS),$*) \
	  signoff sim $(CONFIG) offset --corner $(CORNER) -j 1 --out $(@D)/run > $(@D)/sim.log 2>&1 || true
	@log=$$(find $(@D)/run -name command.log | head -n 1); \
	  test -n "$$log" && grep -q '^offset_error_ps = ' "$$log" || \
	  { echo "offset-groups: the bench with group $* gave no figure; see $(@D)/sim.log" >&2; exit 1; }; \
	  grep -E '^[a-z_0-9]+ = ' "$$log" > $(@D)/figures.txt; \
	  cp "$$(dirname "$$log")"/seed*.alter $(@D)/; \
	  cp "$$(dirname "$$log")"/seeds.csv $@

# make offset-loop CORNER=ss: three of the bench's seeds (the worst, the median and the best) in the spur
# bench's closed loop with the same alter lines, the error averaged over 149 to 197 ns
offset-loop: $(OFFSET_DIR)/groups/all/seeds.csv
	bash scripts/offset-loop.sh $(CORNER) $(OFFSET_DIR)/groups/all $(OFFSET_DIR)/loop
