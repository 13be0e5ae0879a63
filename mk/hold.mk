# Holdover droop at the fast, hot crossing (design review R23): the hold bench at ff and 125 C, where the
# preset switch leaks most, run by hand, never by CI; its figures go into doc/hold.md's generated part.
.PHONY: hold hold-hot

HOLD_HOT_DIR := $(BUILD)/hold-hot

hold:
	signoff sim $(CONFIG) hold --corner $(CORNER)

# The run's log is kept whatever its exit status; the doc's generator refuses a run with no figures
hold-hot:
	rm -rf $(HOLD_HOT_DIR)
	mkdir -p $(HOLD_HOT_DIR)
	@command='signoff sim $(CONFIG) hold --corner ff --at temp=125 -j 1 --out $(HOLD_HOT_DIR)/run'; \
	started=$$(date +%s); \
	commit=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD -- benches/hold.sh analog signoff || commit="$$commit with uncommitted changes to the bench, netlists or sign-off files"; \
	{ echo "# command: $$command"; echo "# started: $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; echo "# commit: $$commit"; } > $(HOLD_HOT_DIR)/sim.log; \
	$$command >> $(HOLD_HOT_DIR)/sim.log 2>&1; \
	status=$$?; \
	{ echo "# exit status: $$status"; \
	  echo "# wall minutes: $$(awk -v s=$$(( $$(date +%s) - started )) 'BEGIN { printf "%.2f", s / 60 }')"; } >> $(HOLD_HOT_DIR)/sim.log
	bash scripts/hold-hot-doc.sh $(HOLD_HOT_DIR) doc/hold.md
