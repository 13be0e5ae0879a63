// Phase rotator: positions of the rotated outputs through a code sweep, their periods and pulses through
// a ramp, and the charge a clock line delivers over its rising edges
#pragma once

#include <cstddef>
#include <vector>

namespace meas {

// One update of the rotator's word: the time the word changes and the code after it
struct RotatorUpdate {
  double word_s = 0.0;
  long code = 0;
};

struct RotatorSweep {
  std::size_t first_update = 0;          // index of the update that sets the sweep's first code
  std::vector<std::size_t> clean;        // outputs with an edge clear of every word change at each code
  double dnl_s = 0.0;                    // worst |step - period / 160| over the clean outputs
  double inl_s = 0.0;                    // worst |position - (code * period / 160 + offset)|
  std::size_t worst_output = 0;          // output and code (the step's upper code) of the worst step
  long worst_code = 0;
  std::vector<double> positions_s;       // the worst output's positions, one a code
};

// Each output j's position at code c is its first rising edge at or after the word change that sets c
// plus settle_s, and before the next word change, less the latest rising edge of its ring node j at or
// before that edge; positions are unwrapped by whole periods from code to code. The sweep is the updates
// whose codes run first_code, first_code + 1, .. last_code (mod 160), the first such run in the list.
// An output is clean when it has such an edge at every code of the sweep; the figures are over the clean
// outputs, and there must be one.
RotatorSweep measure_rotator_sweep(const std::vector<std::vector<double>>& ring_rises_s,
                                   const std::vector<std::vector<double>>& out_rises_s,
                                   const std::vector<RotatorUpdate>& updates, long first_code,
                                   long last_code, double settle_s, double period_s);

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
