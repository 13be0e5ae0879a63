# The rotator's update sequence tool (tb/rot_seq.cpp around the verilated rtl/nsk_rot.sv), which the rot
# bench reads, and its test
.PHONY: rot-seq rot-seq-test

ROT_SEQ := $(BUILD)/tb/rot_seq
ROT_SEQ_RTL := rtl/nsk_pkg.sv rtl/nsk_rot.sv

UNIT_TESTS += rot-seq-test

rot-seq: setup $(ROT_SEQ)

$(ROT_SEQ): $(ROT_SEQ_RTL) tb/rot_seq.cpp tb/rot_def.hpp mk/rot_seq.mk
	@mkdir -p $(BUILD)/tb
	verilator --cc --exe --build -j 2 -Wall -Wno-UNUSEDPARAM --no-timing --top-module nsk_rot --prefix Vnsk_rot \
	  -CFLAGS "-std=c++17 -O2 -Wall -Wextra" -Mdir $(BUILD)/tb/rot_seq.obj -o rot_seq \
	  $(ROT_SEQ_RTL) $(CURDIR)/tb/rot_seq.cpp
	cp $(BUILD)/tb/rot_seq.obj/rot_seq $@

# Whole turns each way and a walk the other way round, every edge checked against the definition by the tool;
# bad arguments must fail
rot-seq-test: $(ROT_SEQ)
	bash tb/rot_seq_test.sh $(ROT_SEQ)
