// Free-running oscillator phase noise from the impulse sensitivity and the cycle's noise currents
#include "osc_noise.hpp"

#include <cmath>
#include <filesystem>

#include "records.hpp"
#include "waveform.hpp"

namespace meas {

namespace {

constexpr double two_pi = 6.283185307179586;
const std::string flicker_suffix = "_1overf";

bool ends_with(const std::string& text, const std::string& tail) {
  return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

}  // namespace

NoiseSpectrum parse_noise_spectrum(std::istream& input, const std::string& source) {
  const auto records = parse_records(input, source, RecordFormat{'\0', false});
  if (records.empty()) throw Error(source + ": empty file");
  const std::vector<std::string>& names = records.front().fields;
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
  for (std::size_t row = 1; row < records.size(); ++row) {
    const Record& record = records[row];
    if (record.fields.size() != names.size())
      throw Error(record.where + ": " + std::to_string(record.fields.size()) + " fields, header has " +
                  std::to_string(names.size()));
    std::vector<double> values;
    for (std::size_t k = 0; k < record.fields.size(); ++k) values.push_back(record.number(k));
    if (!(values[0] > 0.0)) throw Error(record.where + ": frequency is not positive");
    if (!spectrum.freq_hz.empty() && !(values[0] > spectrum.freq_hz.back()))
      throw Error(record.where + ": frequency does not increase");
    for (std::size_t k = 1; k < values.size(); ++k)
      if (values[k] < 0.0) throw Error(record.where + ": negative noise density");
    spectrum.freq_hz.push_back(values[0]);
    spectrum.total_a2_per_hz.push_back(values[1] * values[1]);
    for (std::size_t k = 2; k < values.size(); ++k)
      spectrum.flicker_a2_per_hz[k - 2].push_back(values[k] * values[k]);
  }
  if (spectrum.freq_hz.size() < 2) throw Error(source + ": fewer than 2 frequencies");
  return spectrum;
}

NoiseSpectrum read_noise_spectrum(const std::string& path) { return read_with(path, parse_noise_spectrum); }

std::vector<NoisePoint> read_noise_points(const std::string& path) {
  const std::filesystem::path folder = std::filesystem::path(path).parent_path();
  std::vector<NoisePoint> points;
  for (const Record& record : read_with(path, [](std::istream& input, const std::string& source) {
         return parse_records(input, source);
       })) {
    record.expect({3}, "phase noise_file capacitance_f");
    NoisePoint point;
    point.phase = record.number(0);
    point.capacitance_f = record.number(2);
    if (!(point.capacitance_f > 0.0)) throw Error(record.where + ": capacitance is not positive");
    point.spectrum = read_noise_spectrum((folder / record.fields[1]).string());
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
