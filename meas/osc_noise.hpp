// Free-running oscillator phase noise from the impulse sensitivity and the cycle's noise currents
#pragma once

#include <cstddef>
#include <istream>
#include <optional>
#include <string>
#include <vector>

#include "isf.hpp"

namespace meas {

// Noise current into the node at one phase of the cycle: the whole and each device's flicker part,
// one-sided, in A^2/Hz at each frequency
struct NoiseSpectrum {
  std::vector<double> freq_hz;
  std::vector<double> total_a2_per_hz;
  std::vector<std::string> flicker_names;
  std::vector<std::vector<double>> flicker_a2_per_hz;  // one vector a device
};

// ngspice wrdata of a noise run: 'frequency onoise_spectrum NAME_1overf ...', densities in V/sqrt(Hz)
// across a 1-ohm transresistance, so each squared is the current's PSD
NoiseSpectrum parse_noise_spectrum(std::istream& input, const std::string& source);
NoiseSpectrum read_noise_spectrum(const std::string& path);

struct NoisePoint {
  double phase;
  double capacitance_f;
  NoiseSpectrum spectrum;
};

// One line a bias point: 'phase noise_file capacitance_f'; files relative to the list's folder
std::vector<NoisePoint> read_noise_points(const std::string& path);

struct OscNoise {
  std::vector<double> freq_hz;
  std::vector<double> thermal_rad2_per_hz;
  std::vector<double> flicker_rad2_per_hz;
};

// Cyclostationary combination over `nodes` alike, uncorrelated nodes:
//   white   S = nodes * <h(t)^2 S_white(t, f)> / (2 pi f)^2
//   flicker S = nodes * sum over devices <h(t) sqrt(S_device(t, f))>^2 / (2 pi f)^2
// with <> the mean over the cycle, h in rad/C
OscNoise combine_osc_noise(const CycleFunction& isf_rad_per_c,
                           const std::vector<NoisePoint>& points, std::size_t nodes);

// Frequency where flicker falls to the white part, interpolated on log scales; none when they
// do not cross inside the table
std::optional<double> flicker_corner_hz(const OscNoise& noise);

// The table's frequency grid: 1 kHz to 1 GHz at 10 points a decade
void check_table_grid(const std::vector<double>& freq_hz);

}  // namespace meas
