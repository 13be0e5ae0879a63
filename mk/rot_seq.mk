# The rotator's update sequence tool (tb/rot_seq.cpp around the verilated rtl/nsk_rot.sv), which the rot
# bench reads, and its test; the proof of the rotator's recovery from any state
.PHONY: rot-seq rot-seq-test rot-recovery-test

ROT_SEQ := $(BUILD)/tb/rot_seq
ROT_SEQ_RTL := rtl/nsk_pkg.sv rtl/nsk_rot.sv

UNIT_TESTS += rot-seq-test rot-recovery-test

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

# The rotator's recovery from any state (design review R44), proved by SymbiYosys on the RTL: task proof must
# pass and task broken, the harness's deliberately wrong check, must fail (sby exits non-zero otherwise); an
# undecided proof, an error or a status file that does not say so fails the test
ROT_RECOVERY := $(BUILD)/tb/rot_recovery

rot-recovery-test: $(ROT_SEQ_RTL) tb/rot_recovery.sv tb/rot_recovery.sby
	@mkdir -p $(BUILD)/tb
	sby -f --prefix $(ROT_RECOVERY) tb/rot_recovery.sby > $(ROT_RECOVERY).log 2>&1 || \
	  { tail -n 30 $(ROT_RECOVERY).log; echo "rot-recovery-test: sby failed" >&2; exit 1; }
	grep -q '^PASS' $(ROT_RECOVERY)_proof/status || \
	  { echo "rot-recovery-test: the proof did not pass" >&2; exit 1; }
	grep -q '^FAIL' $(ROT_RECOVERY)_broken/status || \
	  { echo "rot-recovery-test: the broken check did not fail" >&2; exit 1; }
	@echo "rot-recovery-test: passed" >&2
