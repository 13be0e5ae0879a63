# The ring's regulator by hand at every corner; its figures are recorded in the note on the regulator
.PHONY: vreg-char

vreg-char:
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) vreg_char --corner $$corner --out $(BUILD)/vreg-char/$$corner || exit 1; \
	done

# The supply bench by hand at every corner: its agreement figure is recorded on the pending list
.PHONY: supply-tone
supply-tone:
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) supply_tone --corner $$corner --out $(BUILD)/supply-tone/$$corner || exit 1; \
	done

# The ring's rail floor and pushing by hand at one corner (RING_STAGE_L sets the stage devices' length in the
# bench's copy of the netlist, RING_RAIL_V the rail of the pairs); recorded in the note on the rail's sums
.PHONY: ring-push
ring-push:
	RING_STAGE_L=$(RING_STAGE_L) RING_RAIL_V=$(RING_RAIL_V) signoff sim $(CONFIG) ring_push --corner $(CORNER) \
	  --out $(BUILD)/ring-push/$(CORNER)$(if $(RING_STAGE_L),-$(RING_STAGE_L))$(if $(RING_RAIL_V),-$(RING_RAIL_V))

# The osc bench by hand with the ring's stage devices at OSC_RAIL_L and the ring on vreg's output, at every
# process corner and temperature end and tt at 25 C, each with its doubled-wire run at that temperature (the
# bench's rows bring it): the range rows on the rail and the tables that size the filter, the pump's trims and
# the trim table for the ring's move (make loop-size); recorded in the note on the loop for the regulated rail.
# Two ngspice runs a condition, conditions in parallel under make -j. A missed row is a result and is kept; a
# run that measured nothing stops the target.
OSC_RAIL_L ?= 30n
OSC_RAIL := $(BUILD)/osc-rail-$(OSC_RAIL_L)
OSC_RAIL_RUNS := tt_25 tt_-40 tt_125 ss_-40 ss_125 ff_-40 ff_125
.PHONY: osc-rail loop-size
osc-rail: $(OSC_RAIL_RUNS:%=$(OSC_RAIL)/%.out)

$(OSC_RAIL)/%.out: | meas model
	mkdir -p $(OSC_RAIL)
	run=$*; corner=$${run%%_*}; temp=$${run#*_}; \
	RING_STAGE_L=$(OSC_RAIL_L) RING_ON_VREG=1 signoff sim -j 2 $(CONFIG) osc --corner $$corner --at temp=$$temp \
	  --out $(OSC_RAIL)/$$run > $@.tmp 2>&1 || \
	  { ! grep -qE "not measured|exited with" $@.tmp && grep -q "^row .*, missed on" $@.tmp; } || \
	  { tail -n 30 $@.tmp; exit 1; }
	mv $@.tmp $@

# The filter, the pump's trim currents and the trim table searched on the tables of make osc-rail
loop-size: osc-rail
	python3 scripts/loop-size.py --model $(BUILD)/model/nskmodel --runs $(OSC_RAIL) $(OSC_RAIL_RUNS) \
	  > $(OSC_RAIL)/loop-size.txt
	cat $(OSC_RAIL)/loop-size.txt
