// Loop noise sources from ngspice's .noise output
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace meas {

// One .noise sweep written by wrdata from the noise1 plot: the frequency, then amplitude
// densities (V/sqrt(Hz), or A/sqrt(Hz) through a 1-ohm current sense), each device's total and
// its generators, and onoise_spectrum
struct NoiseSweep {
  std::vector<double> freq_hz;
  std::vector<std::string> names;
  std::vector<std::vector<double>> columns;
};

NoiseSweep parse_noise(std::istream& input, const std::string& source);
NoiseSweep read_noise(const std::string& path);

// Names of the device totals (without onoise_), each of which has generator columns
std::vector<std::string> noise_devices(const NoiseSweep& sweep);

// Output PSD of the devices that a selector picks: a selector matches a device whose name,
// after its one-letter type and dot (n.xcp.nsink_base), begins with it. Checks first that the
// squares of all device totals add up to onoise_spectrum squared, and that each selector
// matches a device.
std::vector<double> selected_psd(const NoiseSweep& sweep, const std::vector<std::string>& selectors);

// The table's frequencies: 1 kHz to 1 GHz, 10 a decade, 61 points
std::vector<double> table_grid_hz();

// Check that a sweep's frequencies are the table's
void check_table_grid(const std::vector<double>& freq_hz, const std::string& what);

// Integral of a PSD over its sweep, each segment a power law, plus the tail above the sweep
// taken as falling with the square of frequency
double integrated_psd(const std::vector<double>& freq_hz, const std::vector<double>& psd);

// One-sided PSD of a noise sampled once a period, sum over k of S(|f + k * rate|), at each
// output frequency. Below the sweep S holds its first value; above it S falls with the square
// of frequency. Fails where that tail exceeds 1 % of the sum (the sweep stops short of the
// node's roll-off).
std::vector<double> folded_psd(const std::vector<double>& freq_hz, const std::vector<double>& psd,
                               double rate_hz, const std::vector<double>& out_hz);

// One stage on an edge's path: its .noise sweep, the devices that drive its node and its edge's slope.
// At a switching point (the node at mid-rail, the stage's input set to hold it there) the sweep is the
// node's noise voltage. A held node is a dynamic node that nothing opposes while it switches, so it has no
// switching point: its sweep is the noise current into it, held at mid-rail with the inputs at their levels
// of that moment, held_current_a the current that discharges it there and half_swing_v its swing from the
// rail to mid-rail.
struct TimingStage {
  std::string name;
  std::string noise_path;
  double slope_v_per_s = 0.0;
  std::vector<std::string> selectors;
  double held_current_a = 0.0;  // 0 at a switching point
  double half_swing_v = 0.0;
  double weight = 1.0;          // share of this stage's edge timing that reaches the edge measured
  bool held() const { return held_current_a > 0.0; }
};

// Stage file: one stage a line, 'name noise_file slope_v_per_s selector,...' at a switching point or
// 'name noise_file slope_v_per_s selector,... current_a half_swing_v' at a held node, either with an optional
// last field 'weight=W' (the edge measured moves W s for each s this stage's edge moves); '#' comments
std::vector<TimingStage> parse_timing_stages(std::istream& input, const std::string& source);
std::vector<TimingStage> read_timing_stages(const std::string& path);

// PSD of one edge's timing in s^2/Hz at the sweep's frequencies, before the edge samples it. At a
// switching point S_v / slope^2, times the weight squared. At a held node the edge's error is the noise charge over the discharge,
// divided by the current: S_i tau^2 / I^2 through the window's 1 / (1 + (pi f tau)^2), with tau the
// discharge's span, half_swing / slope (the window has the low-frequency value and the noise bandwidth,
// 1 / (2 tau), of the window's sinc^2).
std::vector<double> edge_timing_psd(const TimingStage& stage, const std::vector<double>& freq_hz,
                                    const std::vector<double>& selected);

// Magnitude of a waveform's slope through level, between level - span and level + span,
// at its first crossing in the given direction at or after from_s
double edge_slope_v_per_s(const std::vector<double>& time_s, const std::vector<double>& value,
                          double level_v, double span_v, bool rising, double from_s);

}  // namespace meas
