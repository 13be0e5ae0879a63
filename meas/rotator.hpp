// Phase rotator: positions of the rotated outputs through a walk of codes, their periods and pulses through
// a ramp, and the charge a clock line delivers over its rising edges
#pragma once

#include <cstddef>
#include <vector>

namespace meas {

// One update of the rotator's lines: the time its word changes, the code after it, and the time of the next
// change of any line after it (the next update's select or word change, or the run's end)
struct RotatorUpdate {
  double word_s = 0.0;
  long code = 0;
  double next_s = 0.0;
};

struct RotatorWalk {
  std::size_t outputs_read = 0;          // outputs read at every update (all of them, or the walk throws)
  std::size_t moving_updates = 0;        // updates whose code moved one step from the update before
  std::size_t holds = 0;                 // updates whose code stayed
  std::vector<long> walk_code;           // each update's code, unwrapped along the walk (moves of +-1)
  std::vector<std::vector<double>> positions_s;  // [output][update]: the read edge less its ring node's edge
  double dnl_s = 0.0;                    // worst |step - period / 160| over every moving update and output
  std::size_t dnl_output = 0;
  std::size_t dnl_update = 0;
  double inl_s = 0.0;                    // worst deviation from each output's line over the moving updates
  std::size_t inl_output = 0;
  std::size_t inl_update = 0;
  double spread_s = 0.0;                 // worst spread of one output's positions at one code over its visits
  std::size_t spread_output = 0;
  long spread_code = 0;
  std::size_t spread_visits = 0;
};

// Positions of every output through a walk of updates, each code held at least two ring periods and read on
// the second: output j's position at update u is its first rising edge at or after word_s + 7/8 period_s
// (the second cycle, with room for a run whose ring period differs a little from period_s), which must come
// before next_s, less the latest rising edge of its ring node j at or before that edge. Positions
// are unwrapped by whole periods to the position before plus the code's move. Every code must move by one
// step or none from the update before; every output must be read at every update, or this throws. The step
// error is taken over every moving update (the position's move against one step of period / 160, in the
// walk's direction), the deviation from the line of slope period / 160 through each output's mean over the
// moving updates, and the spread over every visit of a code, holds included.
RotatorWalk measure_rotator_walk(const std::vector<std::vector<double>>& ring_rises_s,
                                 const std::vector<std::vector<double>>& out_rises_s,
                                 const std::vector<RotatorUpdate>& updates, double period_s);

struct RotatorGlitch {
  double worst_period_error_s = 0.0;     // largest |period - T| between rising edges, the samplers' edges
  double worst_fall_period_error_s = 0.0;  // the same between falling edges, for information
  double least_pulse_s = 0.0;            // shortest high or low time
  std::size_t worst_output = 0;
  double worst_at_s = 0.0;               // the edge that closes the worst period
};

// Periods (rising to rising; falling to falling apart) and pulses (rise to fall, fall to rise) of every output
// between from_s and to_s. Each output must have edges there.
RotatorGlitch measure_rotator_glitch(const std::vector<std::vector<double>>& out_rises_s,
                                     const std::vector<std::vector<double>>& out_falls_s, double from_s,
                                     double to_s, double period_s);

// Charge that a current delivers over a rising edge: its integral over edge - half_window .. edge +
// half_window, with edge the first rising edge at or after at_s
double edge_charge_c(const std::vector<double>& time_s, const std::vector<double>& current_a,
                     const std::vector<double>& rises_s, double at_s, double half_window_s);

}  // namespace meas
