// Start-up sequencer and band search

module nsk_sequencer
  import nsk_pkg::*;
(
  input  logic                      clk_i,
  input  logic                      rst_ni,

  // Control from the register block
  input  logic                      enable_i,
  input  logic                      auto_relock_i,
  input  logic                      manual_band_i,
  input  logic                      manual_trim_i,
  input  logic [1:0]                ref_range_i,
  input  logic [3:0]                band_manual_i,
  input  logic [1:0]                trim_manual_i,

  // Divided-clock counts and clock watchdogs
  input  logic [EdgeCountWidth-1:0] rise_count_i,
  input  logic [EdgeCountWidth-1:0] fall_count_i,
  input  logic                      ref_absent_i,
  input  logic                      fdiv_absent_i,
  input  logic                      gap_i,          // reference gap from the fdiv domain, synchronised

  // Lock detector
  input  logic                      detect_locked_i,
  input  logic                      detect_loss_i,
  output logic                      detect_clear_o,

  // Analog controls
  output logic                      bias_en_o,
  output logic                      ring_start_o,
  output logic                      div_rst_o,
  output logic                      preset_o,
  output logic                      pfd_en_o,
  output logic                      hold_en_o,
  output logic [3:0]                band_o,
  output logic [1:0]                trim_o,

  // Status
  output logic                      locked_o,
  output logic                      gap_event_o,    // toggles at each gap taken while locked
  output logic                      busy_o,
  output logic                      search_done_o,
  output logic                      search_failed_o,
  output logic                      lock_timeout_o,
  output logic [7:0]                search_count_o,
  output logic [7:0]                restarts_o
);

  typedef enum logic [3:0] {
    StIdle,
    StBias,
    StRingHold,
    StRingSettle,
    StPresetSettle,
    StStepWait,
    StStepCount,
    StRearm,
    StLockWait,
    StLocked,
    StLossCheck,
    StLost,
    StRefHold,
    StFailed,
    StGapRearm
  } state_e;

  typedef enum logic [2:0] {
    PhaseBinary,
    PhaseLower,
    PhaseUpper,
    PhaseSingle,
    PhaseStep
  } phase_e;

  localparam int unsigned PresetSettleCycles = 64;
  localparam int unsigned LossCheckCycles    = 4;
  localparam int unsigned LockSettleCycles   = 8;

  state_e state_q, state_d;
  phase_e phase_q, phase_d;
  logic [10:0] timer_q, timer_d;
  logic [3:0]  band_q, band_d;
  logic [3:0]  binary_q, binary_d;
  logic [1:0]  bit_q, bit_d;
  logic [8:0]  lower_count_q, lower_count_d;
  logic        too_fast_q, too_fast_d;
  logic        stepped_q, stepped_d;
  logic [EdgeCountWidth-1:0] rise_start_q, rise_start_d;
  logic [EdgeCountWidth-1:0] fall_start_q, fall_start_d;
  logic [7:0]  search_count_q, search_count_d;
  logic [7:0]  restarts_q, restarts_d;
  logic        search_done_q, search_done_d;
  logic        search_failed_q, search_failed_d;
  logic        lock_timeout_q, lock_timeout_d;
  logic [1:0]  trim_q, trim_d;
  logic        gap_rearmed_q, gap_rearmed_d;
  logic        gap_seen_q;
  logic        gap_event_q, gap_event_d;
  logic        locked_q;
  logic        gap_take;

  // Take each gap once, on its rising edge
  assign gap_take = gap_i && !gap_seen_q;

  // Output stage, clocked on the falling edge
  logic bias_en_q, ring_start_q, div_rst_q, preset_q, pfd_en_q, hold_en_q;
  logic bias_en, ring_start, div_rst, preset, pfd_en, hold_en;

  // Count both edges over the window
  logic [EdgeCountWidth-1:0] rise_edges, fall_edges;
  logic [EdgeCountWidth:0]   edges;
  logic [10:0]               window_last;
  logic [8:0]                edges_capped;
  logic [8:0]                lower_error, upper_error;

  assign rise_edges = rise_count_i - rise_start_q;
  assign fall_edges = fall_count_i - fall_start_q;
  assign edges = {1'b0, rise_edges} + {1'b0, fall_edges};
  assign edges_capped = (edges > 13'd511) ? 9'd511 : edges[8:0];
  assign window_last = (phase_q == PhaseLower || phase_q == PhaseUpper)
                     ? 11'(FinalCountCycles - 1) : 11'(CountCycles - 1);

  // Measure each neighbour against the target
  assign lower_error = (lower_count_q > 9'(FinalCountTarget))
                     ? lower_count_q - 9'(FinalCountTarget) : 9'(FinalCountTarget) - lower_count_q;
  assign upper_error = (edges_capped > 9'(FinalCountTarget))
                     ? edges_capped - 9'(FinalCountTarget) : 9'(FinalCountTarget) - edges_capped;

  // Decode the state
  logic holds_on_absence, detect_clear, busy, holdover;

  always_comb begin
    ring_start       = 1'b0;
    div_rst          = 1'b0;
    pfd_en           = 1'b0;
    detect_clear     = 1'b1;
    busy             = 1'b1;
    holds_on_absence = 1'b1;
    holdover         = 1'b0;
    hold_en          = 1'b0;
    unique case (state_q)
      StIdle: begin
        ring_start       = 1'b1;
        div_rst          = 1'b1;
        busy             = 1'b0;
        holds_on_absence = 1'b0;
      end
      StBias: begin
        ring_start       = 1'b1;
        div_rst          = 1'b1;
        holds_on_absence = 1'b0;
      end
      StRingHold: begin
        ring_start = 1'b1;
        div_rst    = 1'b1;
      end
      StRingSettle, StRearm: begin
        div_rst = 1'b1;
      end
      StLockWait, StLossCheck: begin
        pfd_en       = 1'b1;
        detect_clear = 1'b0;
      end
      StLocked: begin
        pfd_en       = 1'b1;
        detect_clear = 1'b0;
        busy         = 1'b0;
        hold_en      = 1'b1;
      end
      StGapRearm: begin
        // Holdover: vctrl holds on the filter, the divider restarts with band and trim kept
        div_rst  = 1'b1;
        holdover = 1'b1;
      end
      StLost: begin
        pfd_en = 1'b1;
        busy   = 1'b0;
      end
      StRefHold: begin
        holds_on_absence = 1'b0;
      end
      StFailed: begin
        busy             = 1'b0;
        holds_on_absence = 1'b0;
      end
      default: ;
    endcase
    bias_en = (state_q != StIdle);
    preset  = !pfd_en && !holdover;
  end

  // Compute the next state
  always_comb begin
    state_d         = state_q;
    phase_d         = phase_q;
    timer_d         = timer_q + 11'd1;
    band_d          = band_q;
    binary_d        = binary_q;
    bit_d           = bit_q;
    lower_count_d   = lower_count_q;
    too_fast_d      = too_fast_q;
    stepped_d       = stepped_q;
    rise_start_d    = rise_start_q;
    fall_start_d    = fall_start_q;
    search_count_d  = search_count_q;
    restarts_d      = restarts_q;
    search_done_d   = search_done_q;
    search_failed_d = search_failed_q;
    lock_timeout_d  = lock_timeout_q;
    gap_rearmed_d   = gap_rearmed_q;
    gap_event_d     = gap_event_q;

    unique case (state_q)
      StIdle: begin
        timer_d = '0;
        if (enable_i) begin
          state_d         = StBias;
          search_done_d   = 1'b0;
          search_failed_d = 1'b0;
          lock_timeout_d  = 1'b0;
        end
      end

      StBias: begin
        if (timer_q == 11'(BiasWaitCycles - 1)) begin
          state_d = StRingSettle;
          timer_d = '0;
        end
      end

      StRingHold: begin
        if (timer_q == 11'(RingStartCycles - 1)) begin
          state_d = StRingSettle;
          timer_d = '0;
        end
      end

      StRingSettle: begin
        if (timer_q == 11'(RingSettleCycles - 1)) begin
          state_d = StPresetSettle;
          timer_d = '0;
        end
      end

      StPresetSettle: begin
        if (timer_q == 11'(PresetSettleCycles - 1)) begin
          state_d = StStepWait;
          timer_d = '0;
        end
      end

      StStepWait: begin
        if (timer_q == 11'(StepWaitCycles - 1)) begin
          state_d      = StStepCount;
          timer_d      = '0;
          rise_start_d = rise_count_i;
          fall_start_d = fall_count_i;
        end
      end

      StStepCount: begin
        if (timer_q == window_last) begin
          timer_d        = '0;
          search_count_d = (edges > 13'd255) ? 8'hFF : edges[7:0];
          if (edges < 13'(RingDeadEdges)) begin
            // Restart a stopped ring and search again
            state_d    = StRingHold;
            restarts_d = (restarts_q == 8'hFF) ? 8'hFF : restarts_q + 8'd1;
          end else begin
            unique case (phase_q)
              PhaseBinary: begin
                // Keep the trial bit while the band runs fast
                if (edges > 13'(CountTarget)) begin
                  binary_d = binary_q | (4'd1 << bit_q);
                end
                if (bit_q != 2'd0) begin
                  bit_d   = bit_q - 2'd1;
                  band_d  = binary_d | (4'd1 << (bit_q - 2'd1));
                  state_d = StStepWait;
                end else begin
                  band_d  = binary_d;
                  phase_d = PhaseLower;
                  state_d = StStepWait;
                end
              end

              PhaseLower: begin
                lower_count_d = edges_capped;
                if (band_q == 4'd15) begin
                  too_fast_d    = edges > 13'(FinalCountTarget);
                  search_done_d = 1'b1;
                  state_d       = StRearm;
                end else begin
                  band_d  = band_q + 4'd1;
                  phase_d = PhaseUpper;
                  state_d = StStepWait;
                end
              end

              PhaseUpper: begin
                // Keep the nearer of the two neighbours
                if (upper_error < lower_error) begin
                  too_fast_d = edges > 13'(FinalCountTarget);
                end else begin
                  band_d     = band_q - 4'd1;
                  too_fast_d = lower_count_q > 9'(FinalCountTarget);
                end
                search_done_d = 1'b1;
                state_d       = StRearm;
              end

              PhaseSingle: begin
                too_fast_d    = edges > 13'(CountTarget);
                search_done_d = 1'b1;
                state_d       = StRearm;
              end

              default: begin
                too_fast_d = edges > 13'(CountTarget);
                state_d    = StRearm;
              end
            endcase
          end
        end
      end

      StRearm: begin
        if (timer_q == 11'(RearmCycles - 1)) begin
          state_d = StLockWait;
          timer_d = '0;
        end
      end

      StLockWait: begin
        if (detect_locked_i) begin
          state_d       = StLocked;
          gap_rearmed_d = 1'b0;
        end else if (timer_q == 11'(LockTimeoutCycles - 1)) begin
          lock_timeout_d = 1'b1;
          timer_d        = '0;
          if (gap_rearmed_q) begin
            // No lock after a gap's re-arm: search afresh, or wait for the host
            gap_rearmed_d = 1'b0;
            if (auto_relock_i) begin
              state_d = StPresetSettle;
            end else begin
              state_d = StLost;
            end
          end else if (manual_band_i) begin
            state_d = StLockWait;
          end else if (stepped_q
                    || (too_fast_q && band_q == 4'd15)
                    || (!too_fast_q && band_q == 4'd0)) begin
            search_failed_d = 1'b1;
            state_d         = StFailed;
          end else begin
            // Step one band toward the target and count it again
            band_d    = too_fast_q ? band_q + 4'd1 : band_q - 4'd1;
            stepped_d = 1'b1;
            phase_d   = PhaseStep;
            state_d   = StPresetSettle;
          end
        end
      end

      StLocked: begin
        timer_d = '0;
        if (fdiv_absent_i) begin
          state_d    = StRingHold;
          restarts_d = (restarts_q == 8'hFF) ? 8'hFF : restarts_q + 8'd1;
        end else if (gap_take) begin
          state_d       = StGapRearm;
          gap_rearmed_d = 1'b1;
          gap_event_d   = !gap_event_q;
        end else if (detect_loss_i) begin
          state_d = StLossCheck;
        end
      end

      StLossCheck: begin
        if (fdiv_absent_i) begin
          state_d    = StRingHold;
          timer_d    = '0;
          restarts_d = (restarts_q == 8'hFF) ? 8'hFF : restarts_q + 8'd1;
        end else if (gap_take) begin
          state_d       = StGapRearm;
          timer_d       = '0;
          gap_rearmed_d = 1'b1;
          gap_event_d   = !gap_event_q;
        end else if (timer_q == 11'(LossCheckCycles - 1)) begin
          timer_d = '0;
          if (auto_relock_i) begin
            state_d = StPresetSettle;
          end else begin
            state_d = StLost;
          end
        end
      end

      StLost: begin
        timer_d = '0;
        if (fdiv_absent_i) begin
          state_d    = StRingHold;
          restarts_d = (restarts_q == 8'hFF) ? 8'hFF : restarts_q + 8'd1;
        end else if (auto_relock_i) begin
          state_d = StPresetSettle;
        end
      end

      StGapRearm: begin
        if (timer_q == 11'(RearmCycles - 1)) begin
          state_d = StLockWait;
          timer_d = '0;
        end
      end

      StRefHold: begin
        timer_d = '0;
        if (!ref_absent_i) begin
          state_d = StPresetSettle;
        end
      end

      StFailed: begin
        timer_d = '0;
      end

      default: begin
        state_d = StIdle;
        timer_d = '0;
      end
    endcase

    // Hold after a dead reference, searching again once it is back
    if (ref_absent_i && holds_on_absence) begin
      state_d = StRefHold;
      timer_d = '0;
    end

    // Start a fresh search on every way into the preset settle but a band step
    if (state_d == StPresetSettle && state_q != StPresetSettle && (state_q != StLockWait || gap_rearmed_q)) begin
      gap_rearmed_d  = 1'b0;
      search_done_d  = 1'b0;
      lock_timeout_d = 1'b0;
      stepped_d      = 1'b0;
      bit_d          = 2'd3;
      binary_d       = 4'd0;
      if (manual_band_i) begin
        phase_d = PhaseSingle;
      end else begin
        phase_d = PhaseBinary;
        band_d  = 4'b1000;
      end
    end

    // Follow the manual band
    if (manual_band_i) begin
      band_d = band_manual_i;
    end

    // A search or a restart forgets the gap's re-arm
    if (state_d == StRefHold || state_d == StRingHold) begin
      gap_rearmed_d = 1'b0;
    end

    // Hold the sequencer in reset while disabled
    if (!enable_i) begin
      state_d       = StIdle;
      timer_d       = '0;
      gap_rearmed_d = 1'b0;
    end
  end

  // Pick the pump trim
  always_comb begin
    if (manual_trim_i) begin
      trim_d = trim_manual_i;
    end else begin
      trim_d = trim_from_table(ref_range_i, band_q);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= StIdle;
      phase_q         <= PhaseBinary;
      timer_q         <= '0;
      band_q          <= 4'b1000;
      binary_q        <= '0;
      bit_q           <= 2'd3;
      lower_count_q   <= '0;
      too_fast_q      <= 1'b0;
      stepped_q       <= 1'b0;
      rise_start_q    <= '0;
      fall_start_q    <= '0;
      search_count_q  <= '0;
      restarts_q      <= '0;
      search_done_q   <= 1'b0;
      search_failed_q <= 1'b0;
      lock_timeout_q  <= 1'b0;
      trim_q          <= TrimReset;
      gap_rearmed_q   <= 1'b0;
      gap_seen_q      <= 1'b0;
      gap_event_q     <= 1'b0;
      locked_q        <= 1'b0;
    end else begin
      state_q         <= state_d;
      phase_q         <= phase_d;
      timer_q         <= timer_d;
      band_q          <= band_d;
      binary_q        <= binary_d;
      bit_q           <= bit_d;
      lower_count_q   <= lower_count_d;
      too_fast_q      <= too_fast_d;
      stepped_q       <= stepped_d;
      rise_start_q    <= rise_start_d;
      fall_start_q    <= fall_start_d;
      search_count_q  <= search_count_d;
      restarts_q      <= restarts_d;
      search_done_q   <= search_done_d;
      search_failed_q <= search_failed_d;
      lock_timeout_q  <= lock_timeout_d;
      trim_q          <= trim_d;
      gap_rearmed_q   <= gap_rearmed_d;
      gap_seen_q      <= gap_i;
      gap_event_q     <= gap_event_d;
      locked_q        <= (state_d == StLocked);
    end
  end


  // Release the divider, the preset and the detector on a falling reference edge
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bias_en_q    <= 1'b0;
      ring_start_q <= 1'b1;
      div_rst_q    <= 1'b1;
      preset_q     <= 1'b1;
      pfd_en_q     <= 1'b0;
      hold_en_q    <= 1'b0;
    end else begin
      bias_en_q    <= bias_en;
      ring_start_q <= ring_start;
      div_rst_q    <= div_rst;
      preset_q     <= preset;
      pfd_en_q     <= pfd_en;
      hold_en_q    <= hold_en;
    end
  end

  assign bias_en_o    = bias_en_q;
  assign ring_start_o = ring_start_q;
  assign div_rst_o    = div_rst_q;
  assign preset_o     = preset_q;
  assign pfd_en_o     = pfd_en_q;
  assign hold_en_o    = hold_en_q;
  assign band_o       = band_q;
  assign trim_o       = trim_q;

  // Start the slip count once the restarted divider's edges are through the synchroniser
  assign detect_clear_o  = detect_clear || (state_q == StLockWait && timer_q < 11'(LockSettleCycles));
  assign locked_o        = locked_q;
  assign gap_event_o     = gap_event_q;
  assign busy_o          = busy;
  assign search_done_o   = search_done_q;
  assign search_failed_o = search_failed_q;
  assign lock_timeout_o  = lock_timeout_q;
  assign search_count_o  = search_count_q;
  assign restarts_o      = restarts_q;

  // Count window and the locked state, visible to the testbench
  logic counting /*verilator public_flat_rd*/;
  logic locked_state /*verilator public_flat_rd*/;
  assign counting     = (state_q == StStepCount);
  assign locked_state = locked_q;

endmodule
