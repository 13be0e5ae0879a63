# The reference sweep through the model (design review R2): a cold start at every 0.5 MHz step from 212.5 to
# 287.5 MHz at tt, ss and ff, each followed by the linear loop at its lock point with the trim the logic picked.
# Run by hand, never by CI; its figures go into doc/reference-sweep.md's generated part.
#
# Each corner's tables come from the model bench at that corner (one core, about 5 min), the corners side by
# side; SWEEP_TABLES_TT=DIR (and SWEEP_TABLES_SS, SWEEP_TABLES_FF) reuse a corner's finished table folder.
# The doc is written whatever the steps found; the target fails after writing it when a step failed to lock,
# when the RTL's lock flag disagreed, when a figure lies outside the specification's limit, or when a corner
# did not run to its end.
.PHONY: reference-sweep reference-sweep-corners

SWEEP_DIR := $(BUILD)/sweep
SWEEP_CORNERS := tt ss ff
SWEEP_JOBS ?= 3
sweep_tables = $(SWEEP_TABLES_$(subst tt,TT,$(subst ss,SS,$(subst ff,FF,$1))))

reference-sweep: meas model
	rm -rf $(SWEEP_DIR)
	mkdir -p $(SWEEP_DIR)
	@commit=$$(git rev-parse --short HEAD); \
	changes=no; [ -z "$$(git status --porcelain)" ] || changes=yes; \
	{ echo "# command: $(strip make reference-sweep $(foreach c,$(SWEEP_CORNERS),$(if $(call sweep_tables,$c),SWEEP_TABLES_$(subst tt,TT,$(subst ss,SS,$(subst ff,FF,$c)))=DIR)))"; \
	  echo "# started: $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; \
	  echo "# commit: $$commit"; \
	  echo "# uncommitted changes: $$changes"; } > $(SWEEP_DIR)/sweep.info
	@started=$$(date +%s); \
	$(MAKE) --no-print-directory -k -j $(SWEEP_JOBS) reference-sweep-corners; \
	echo "# wall minutes: $$(awk -v s=$$(( $$(date +%s) - started )) 'BEGIN { printf "%.2f", s / 60 }')" \
	  >> $(SWEEP_DIR)/sweep.info; \
	bash scripts/reference-sweep-doc.sh $(SWEEP_DIR) doc/reference-sweep.md

reference-sweep-corners: $(foreach c,$(SWEEP_CORNERS),$(SWEEP_DIR)/$c/corner.info)

# One corner: its tables, then the sweep
$(SWEEP_DIR)/%/corner.info:
	bash scripts/reference-sweep.sh $* $(SWEEP_DIR)/$* $(call sweep_tables,$*)
