# Rerun the noise bench in a copy of a model run's folder for a check (note on the kicks and points):
# make noise-check RUN=build/runs/NAME CORNER=tt OUT=build/runs/NEW [NOISE_NODE=3] [NOISE_CHARGE_C=150e-18]
# [NOISE_POINTS=20]
.PHONY: noise-check
noise-check: meas
	NOISE_NODE=$(or $(NOISE_NODE),0) NOISE_CHARGE_C=$(or $(NOISE_CHARGE_C),75e-18) \
	  NOISE_POINTS=$(or $(NOISE_POINTS),12) bash scripts/noise-check.sh $(RUN) $(CORNER) $(OUT)
