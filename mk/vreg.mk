# The ring's regulator by hand at every corner; its figures are recorded in the note on the regulator
.PHONY: vreg-char

vreg-char:
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) vreg_char --corner $$corner --out $(BUILD)/vreg-char/$$corner || exit 1; \
	done
