# Loop and preset benches
.PHONY: loop loop-full preset

loop: meas model
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Whole transistor deck at ss or ff instead of the split run, outside CI (design review R17)
# About 35 min of one core a corner; record the result with its date, failures too.
loop-full: meas model
	@case "$(CORNER)" in ss|ff) ;; *) echo "loop-full: CORNER must be ss or ff" >&2; exit 2 ;; esac
	LOOP_MODE=full signoff sim $(CONFIG) loop --corner $(CORNER)

preset:
	signoff sim $(CONFIG) preset --corner $(CORNER)
