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
