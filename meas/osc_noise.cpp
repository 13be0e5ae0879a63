// Free-running oscillator phase noise from the impulse sensitivity and the cycle's noise currents
#include "osc_noise.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "waveform.hpp"

namespace meas {

namespace {

constexpr double two_pi = 6.283185307179586;
const std::string flicker_suffix = "_1overf";

double parse_number(const std::string& field, const std::string& where) {
  char* end = nullptr;
  errno = 0;
  const double value = std::strtod(field.c_str(), &end);
  if (field.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw Error(where + ": not a number: '" + field + "'");
  return value;
}

bool ends_with(const std::string& text, const std::string& tail) {
  return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

}  // namespace

NoiseSpectrum parse_noise_spectrum(std::istream& input, const std::string& source) {
  std::string line;
  std::vector<std::string> names;
  if (!std::getline(input, line)) throw Error(source + ": empty file");
  {
    std::istringstream header(line);
    for (std::string name; header >> name;) names.push_back(name);
  }
  if (names.size() < 2 || names[0] != "frequency" || names[1] != "onoise_spectrum")
    throw Error(source + ": header must begin 'frequency onoise_spectrum'");

  // Every further column is one device's flicker noise
  NoiseSpectrum spectrum;
  for (std::size_t k = 2; k < names.size(); ++k) {
    if (!ends_with(names[k], flicker_suffix))
      throw Error(source + ": column '" + names[k] + "' is not a flicker source");
    spectrum.flicker_names.push_back(names[k]);
  }
  spectrum.flicker_a2_per_hz.resize(spectrum.flicker_names.size());

  // Read densities and square them
  std::size_t number = 1;
  while (std::getline(input, line)) {
    ++number;
    const std::string where = source + ":" + std::to_string(number);
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    std::istringstream fields(line);
    std::vector<double> values;
    for (std::string field; fields >> field;) values.push_back(parse_number(field, where));
    if (values.size() != names.size())
      throw Error(where + ": " + std::to_string(values.size()) + " fields, header has " +
                  std::to_string(names.size()));
    if (!(values[0] > 0.0)) throw Error(where + ": frequency is not positive");
    if (!spectrum.freq_hz.empty() && !(values[0] > spectrum.freq_hz.back()))
      throw Error(where + ": frequency does not increase");
    for (std::size_t k = 1; k < values.size(); ++k)
      if (values[k] < 0.0) throw Error(where + ": negative noise density");
    spectrum.freq_hz.push_back(values[0]);
    spectrum.total_a2_per_hz.push_back(values[1] * values[1]);
    for (std::size_t k = 2; k < values.size(); ++k)
      spectrum.flicker_a2_per_hz[k - 2].push_back(values[k] * values[k]);
  }
  if (spectrum.freq_hz.size() < 2) throw Error(source + ": fewer than 2 frequencies");
  return spectrum;
}

NoiseSpectrum read_noise_spectrum(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw Error(path + ": cannot open");
  return parse_noise_spectrum(input, path);
}

std::vector<NoisePoint> read_noise_points(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw Error(path + ": cannot open");
  const std::filesystem::path folder = std::filesystem::path(path).parent_path();
  std::vector<NoisePoint> points;
  std::string line;
  std::size_t number = 0;
  while (std::getline(input, line)) {
    ++number;
    const std::string where = path + ":" + std::to_string(number);
    const auto first = line.find_first_not_of(" \t\r");
    if (first == std::string::npos || line[first] == '#') continue;
    std::istringstream fields(line);
    std::string phase_text, file, capacitance_text, extra;
    if (!(fields >> phase_text >> file >> capacitance_text) || (fields >> extra))
      throw Error(where + ": expected 'phase noise_file capacitance_f'");
    NoisePoint point;
    point.phase = parse_number(phase_text, where);
    point.capacitance_f = parse_number(capacitance_text, where);
    if (!(point.capacitance_f > 0.0)) throw Error(where + ": capacitance is not positive");
    point.spectrum = read_noise_spectrum((folder / file).string());
    points.push_back(std::move(point));
  }
  if (points.empty()) throw Error(path + ": no bias points");
  return points;
}

OscNoise combine_osc_noise(const CycleFunction& isf_rad_per_c,
                           const std::vector<NoisePoint>& points, std::size_t nodes) {
  if (points.size() < 2) throw Error("the cycle needs at least 2 bias points");
  if (nodes == 0) throw Error("no nodes");
  const NoiseSpectrum& first = points.front().spectrum;
  const std::size_t devices = first.flicker_names.size();
  for (const auto& point : points) {
    if (point.spectrum.freq_hz.size() != first.freq_hz.size())
      throw Error("bias points differ in their frequencies");
    for (std::size_t k = 0; k < first.freq_hz.size(); ++k)
      if (std::fabs(point.spectrum.freq_hz[k] / first.freq_hz[k] - 1.0) > 1e-9)
        throw Error("bias points differ in their frequencies");
    if (point.spectrum.flicker_names != first.flicker_names)
      throw Error("bias points differ in their flicker sources");
  }

  OscNoise noise;
  noise.freq_hz = first.freq_hz;
  for (std::size_t k = 0; k < first.freq_hz.size(); ++k) {
    const double omega = two_pi * first.freq_hz[k];

    // White part: the cycle mean of h^2 times the white current PSD
    std::vector<CycleFunction::Sample> white;
    for (const auto& point : points) {
      double flicker_sum = 0.0;
      for (std::size_t d = 0; d < devices; ++d) flicker_sum += point.spectrum.flicker_a2_per_hz[d][k];
      double white_psd = point.spectrum.total_a2_per_hz[k] - flicker_sum;
      // Rounding in the densities' last digits can leave a tiny negative remainder
      if (white_psd < 0.0) {
        if (white_psd < -1e-6 * point.spectrum.total_a2_per_hz[k])
          throw Error("a point's flicker parts exceed its whole noise");
        white_psd = 0.0;
      }
      const double h = isf_rad_per_c.at(point.phase);
      white.push_back({point.phase, h * h * white_psd});
    }
    noise.thermal_rad2_per_hz.push_back(static_cast<double>(nodes) * CycleFunction(white).mean() /
                                        (omega * omega));

    // Flicker: each device's noise keeps its own modulation, so its effective sensitivity is the
    // cycle mean of h times its noise amplitude
    double flicker = 0.0;
    for (std::size_t d = 0; d < devices; ++d) {
      std::vector<CycleFunction::Sample> weighted;
      for (const auto& point : points)
        weighted.push_back({point.phase, isf_rad_per_c.at(point.phase) *
                                             std::sqrt(point.spectrum.flicker_a2_per_hz[d][k])});
      const double mean = CycleFunction(weighted).mean();
      flicker += mean * mean;
    }
    noise.flicker_rad2_per_hz.push_back(static_cast<double>(nodes) * flicker / (omega * omega));
  }
  return noise;
}

std::optional<double> flicker_corner_hz(const OscNoise& noise) {
  const auto& f = noise.freq_hz;
  for (std::size_t k = 0; k + 1 < f.size(); ++k) {
    const double a = std::log(noise.flicker_rad2_per_hz[k] / noise.thermal_rad2_per_hz[k]);
    const double b = std::log(noise.flicker_rad2_per_hz[k + 1] / noise.thermal_rad2_per_hz[k + 1]);
    if (!std::isfinite(a) || !std::isfinite(b)) continue;
    if (a >= 0.0 && b < 0.0) {
      const double fraction = a / (a - b);
      return std::exp(std::log(f[k]) + fraction * (std::log(f[k + 1]) - std::log(f[k])));
    }
  }
  return std::nullopt;
}

void check_table_grid(const std::vector<double>& freq_hz) {
  if (freq_hz.size() != 61)
    throw Error("the table needs 61 frequencies, 1 kHz to 1 GHz at 10 a decade; got " +
                std::to_string(freq_hz.size()));
  for (std::size_t k = 0; k < freq_hz.size(); ++k) {
    const double expected = std::pow(10.0, 3.0 + static_cast<double>(k) / 10.0);
    if (std::fabs(freq_hz[k] / expected - 1.0) > 1e-6)
      throw Error("frequency " + std::to_string(freq_hz[k]) + " Hz is off the table's grid");
  }
}

}  // namespace meas
