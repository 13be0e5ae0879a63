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

// Magnitude of a waveform's slope through level, between level - span and level + span,
// at its first crossing in the given direction at or after from_s
double edge_slope_v_per_s(const std::vector<double>& time_s, const std::vector<double>& value,
                          double level_v, double span_v, bool rising, double from_s);

}  // namespace meas
