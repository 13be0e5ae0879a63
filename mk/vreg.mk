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
