# Datasheet plots: the data of a finished sign-off run, recorded in doc/plots/data, drawn into doc/plots
.PHONY: plots-record plots

PLOTS_DATA := doc/plots/data
PLOTS_RUN ?= $(BUILD)/signoff/namskewring/spec

# Copy a run's data: make plots-record RUN_NAME="clean-clone CI run of COMMIT, DATE" [PLOTS_RUN=DIR]
plots-record:
	@test -n "$(RUN_NAME)" || { echo "plots-record: give RUN_NAME, the run that made $(PLOTS_RUN)" >&2; exit 1; }
	bash scripts/plots-record.sh $(PLOTS_RUN) $(PLOTS_DATA) "$(RUN_NAME)"

# Draw the tuning curves, the doubled wire loads, the lock transient, the phase noise by source and the ring's
# ISF and free-running noise; the logic's layout is drawn by make flow-plot from a flow run
plots: model
	bash scripts/plots.sh $(PLOTS_DATA) doc/plots $(BUILD)/model/nskmodel $(BUILD)/plots

# Rewrite the results tables of the datasheet and the README from the recorded run's figures
.PHONY: datasheet
datasheet:
	python3 scripts/datasheet-tables.py $(PLOTS_DATA) doc/datasheet.md README.md

# The phase rotator's plot: make rot-record ROT_RUN=DIR RUN_NAME="..." copies the rot bench's positions at tt,
# ss and ff from a run's spec folder (a sign-off run, or signoff sim ... rot --out X, whose spec folder is
# X/spec); make rot-plot draws doc/plots/rot_steps.png from them
ROT_RUN ?= $(BUILD)/signoff/namskewring/spec
.PHONY: rot-record rot-plot
rot-record:
	@test -n "$(RUN_NAME)" || { echo "rot-record: give RUN_NAME, the run that made $(ROT_RUN)" >&2; exit 1; }
	bash scripts/rot-plot.sh record $(ROT_RUN) $(PLOTS_DATA) "$(RUN_NAME)"

rot-plot:
	bash scripts/rot-plot.sh draw $(PLOTS_DATA) doc/plots
