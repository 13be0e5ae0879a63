# Loop and model benches
.PHONY: loop preset

loop: meas
	signoff sim $(CONFIG) loop --corner $(CORNER)

preset:
	signoff sim $(CONFIG) preset --corner $(CORNER)
