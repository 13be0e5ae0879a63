// Logic constants

package nsk_pkg;

  // Register addresses
  localparam logic [3:0] AddrCtrl        = 4'h0;
  localparam logic [3:0] AddrBand        = 4'h1;
  localparam logic [3:0] AddrTrim        = 4'h2;
  localparam logic [3:0] AddrStatus      = 4'h3;
  localparam logic [3:0] AddrRefCountLow = 4'h4;
  localparam logic [3:0] AddrRefCountHigh = 4'h5;
  localparam logic [3:0] AddrSearchCount = 4'h6;
  localparam logic [3:0] AddrRestarts    = 4'h7;
  localparam logic [3:0] AddrEvents      = 4'h8;
  localparam logic [3:0] AddrRotCtrl     = 4'h9;
  localparam logic [3:0] AddrRotCode     = 4'hA;
  localparam logic [3:0] AddrId          = 4'hF;

  localparam logic [7:0] IdValue   = 8'h4E;
  localparam logic [7:0] CtrlReset = 8'h10;

  // Sequencer timing in reference cycles
  localparam int unsigned BiasWaitCycles    = 288;
  localparam int unsigned RingSettleCycles  = 8;
  localparam int unsigned RingStartCycles   = 16;
  localparam int unsigned RearmCycles       = 4;
  localparam int unsigned StepWaitCycles    = 8;
  localparam int unsigned CountCycles       = 32;
  localparam int unsigned FinalCountCycles  = 64;
  localparam int unsigned LockTimeoutCycles = 1024;
  localparam int unsigned LockWindowCycles  = 256;

  // Pulse-width rule of the lock detector (design review R24), in reference cycles. At a slip of 0.1 % the
  // error moves 4 ps a cycle and crosses the whole window, from one side to the other: its pulses read narrow
  // for 2 (W - reset pulse) / 4 ps cycles, 131 at a window of 300 ps over a 38 ps reset pulse. Lock needs a
  // longer run than that; in lock every pulse is narrow, and lock is declared at the second 256-cycle window
  // end at the earliest, so a run of 160 delays no lock.
  localparam int unsigned NarrowRunCycles   = 160;
  // While locked, the window's cut stops every fdiv-leading pulse wider than the window, so the loop can't
  // pull such an error back until lock is dropped: a run of 16 wide pulses (64 ns at 250 MHz) is loss. The
  // reference step allowed in lock (100 ps) keeps its pulses inside the window and makes none.
  localparam int unsigned WideLossCycles    = 16;

  // Gap detector: fdiv rising edges, the one that sees the last reference toggle the first, that set gap
  localparam int unsigned GapEdges          = 3;

  // Search counts of fdiv edges
  localparam int unsigned CountTarget      = 64;
  localparam int unsigned FinalCountTarget = 128;
  localparam int unsigned RingDeadEdges    = 8;

  // Watchdogs and reference monitor in register-clock cycles
  localparam int unsigned ToggleDivideLog2  = 7;
  localparam int unsigned DeadClockCycles   = 512;
  localparam int unsigned MonitorCycles     = 1024;

  // Counter widths
  localparam int unsigned EdgeCountWidth = 12;
  localparam int unsigned RefCountWidth  = 17;

  // Phase rotator (architecture, "The phase rotator"): 160 codes of 1.5625 ps, one fdiv period's ten phases of
  // 16 steps; 16 legs a side on a thermometer word, and one-hot selects of five phases a side
  localparam int unsigned RotCodes     = 160;
  localparam int unsigned RotCodeWidth = 8;
  localparam int unsigned RotLegs      = 16;
  localparam int unsigned RotSelects   = 5;
  // The manual walk goes the shorter way round; at half a turn, up
  localparam int unsigned RotHalfTurn  = RotCodes / 2;
  // The code's cyclic Gray code leaves out the middle 96 of the 256 reflected codes
  localparam int unsigned RotGraySkip  = 256 - RotCodes;

  // rot_step: 2'b00 and 2'b11 hold
  localparam logic [1:0] RotStepUp   = 2'b01;
  localparam logic [1:0] RotStepDown = 2'b10;

  // Reset pump trim
  localparam logic [1:0] TrimReset = 2'b10;

  // Pump trim by reference range and band. Keep each entry a sized literal (2'b10): the reset test
  // flattens this table for Icarus, which has no unpacked array parameter, and the logic bench reads it.
  localparam logic [1:0] TRIM_TABLE [3][16] = '{
    '{2'b10, 2'b10, 2'b10, 2'b10, 2'b10, 2'b10, 2'b01, 2'b11,
      2'b11, 2'b11, 2'b11, 2'b11, 2'b11, 2'b11, 2'b11, 2'b11},
    '{2'b10, 2'b10, 2'b01, 2'b01, 2'b01, 2'b11, 2'b11, 2'b10,
      2'b10, 2'b11, 2'b11, 2'b11, 2'b11, 2'b10, 2'b10, 2'b10},
    '{2'b01, 2'b01, 2'b10, 2'b10, 2'b10, 2'b01, 2'b10, 2'b10,
      2'b10, 2'b10, 2'b10, 2'b10, 2'b10, 2'b10, 2'b10, 2'b10}
  };

  // Look up the pump trim
  function automatic logic [1:0] trim_from_table(logic [1:0] ref_range, logic [3:0] band);
    logic [1:0] row;
    row = ref_range[1] ? 2'd2 : ref_range;
    return TRIM_TABLE[row][band];
  endfunction

endpackage
