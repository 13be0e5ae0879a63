# flow: the RTL did not pass the flow's SystemVerilog front end

Seen in the first run of the flow bench (`bash flow/run.sh` on rtl/ as it stands, 2026-12-23): synthesis
stopped at once, "Design elaboration failed". Read by hand with yosys's read_slang, the one error is in
nsk_logic at the detector hold after a gap, `always_ff @(negedge ref_clk_i or negedge rst_ref_n or posedge
gap_fdiv)`: "multiple asynchronous loads unsupported". The flop has both an asynchronous clear (the reset)
and an asynchronous set (the gap), and slang's synthesis takes one asynchronous load a flop. Yosys's own
read_verilog, the flow's other front end, stops earlier, at the package's unpacked trim table.

Cause: slang's synthesis infers one asynchronous load a flop, and this process asks for two. The kit has
a flop with set and clear (DFFASRHQNx1, which the flow maps every register to), so the cell is there; the
front end can't reach it from this way of writing it.

Fix: in rtl/nsk_logic.sv the flop takes one asynchronous load, the set, driven by the gap or the reset
(`gap_hold_set = gap_fdiv || !rst_ref_n`), so the hold is up through reset, when the sequencer holds pfd_en
low anyway, and falls at the first falling reference edge after both are gone. With it read_slang
elaborates the design, the reset test gives 0 unknown outputs and the logic bench passes its 83 cases
(`signoff sim ... reset` and `... logic`, 2026-12-23), and the flow runs to its figures.
