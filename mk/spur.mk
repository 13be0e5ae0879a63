# Reference spur bench
.PHONY: spur

# make spur CORNER=ss; a wire-load run: make spur CORNER=tt AT=cwire=0.3e-15
spur: meas
	signoff sim $(CONFIG) spur --corner $(CORNER) $(if $(AT),--at $(AT))
