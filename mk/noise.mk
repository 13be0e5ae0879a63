# Oscillator noise: the recorded ISF and phase noise tables and their plots
.PHONY: noise-record noise-plot

NOISE_RECORD := doc/plots/data

# Copy the tables of finished model runs: make noise-record RUN_TT=DIR RUN_SS=DIR RUN_FF=DIR, each DIR the
# bench's folder of a `signoff sim ... model` run (build/runs/NAME/spec/model/CORNER)
noise-record:
	@for corner in tt ss ff; do \
	  dir=$$(case $$corner in tt) echo "$(RUN_TT)";; ss) echo "$(RUN_SS)";; ff) echo "$(RUN_FF)";; esac); \
	  test -s "$$dir/noise_isf.csv" && test -s "$$dir/tables/noise_osc.csv" || \
	    { echo "noise-record: no noise tables in '$$dir' for $$corner" >&2; exit 1; }; \
	  { echo "# ISF at $$corner, copied from the model bench's noise_isf.csv (written by nskmeas isf)"; \
	    cat "$$dir/noise_isf.csv"; } > $(NOISE_RECORD)/isf_$$corner.csv; \
	  cp "$$dir/tables/noise_osc.csv" $(NOISE_RECORD)/noise_osc_$$corner.csv; \
	done
	@mkdir -p $(NOISE_RECORD)/tables_ss && \
	  for table in osc pump blocks noise_osc noise_loop; do \
	    test -s "$(RUN_SS)/tables/$$table.csv" || { echo "noise-record: no $$table.csv in '$(RUN_SS)/tables'" >&2; exit 1; }; \
	    cp "$(RUN_SS)/tables/$$table.csv" $(NOISE_RECORD)/tables_ss/; \
	  done

# Draw doc/plots/ring_isf.png, doc/plots/osc_phase_noise.png and doc/plots/loop_phase_noise.png (the
# closed loop at ss by source, from the model) from the recorded tables
noise-plot: model
	$(BUILD)/model/nskmodel noise --tables $(NOISE_RECORD)/tables_ss --csv $(BUILD)/loop_phase_noise_ss.csv
	bash scripts/noise-plot.sh $(NOISE_RECORD) doc/plots $(BUILD)/loop_phase_noise_ss.csv

# Rerun the noise bench in a copy of a model run's folder for a check (note on the kicks and points):
# make noise-check RUN=build/runs/NAME CORNER=tt OUT=build/runs/NEW [NOISE_NODE=3] [NOISE_CHARGE_C=150e-18]
# [NOISE_POINTS=20]
.PHONY: noise-check
noise-check: meas
	NOISE_NODE=$(or $(NOISE_NODE),0) NOISE_CHARGE_C=$(or $(NOISE_CHARGE_C),75e-18) \
	  NOISE_POINTS=$(or $(NOISE_POINTS),12) bash scripts/noise-check.sh $(RUN) $(CORNER) $(OUT)
