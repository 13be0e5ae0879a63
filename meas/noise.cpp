// Loop noise sources from ngspice's .noise output
#include "noise.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

#include "records.hpp"
#include "waveform.hpp"

namespace meas {

namespace {

constexpr double table_low_hz = 1e3;
constexpr int table_points = 61;
constexpr int table_points_a_decade = 10;
constexpr double grid_tolerance = 1e-6;
constexpr double sum_tolerance = 1e-6;
constexpr double tail_limit = 0.01;
constexpr std::size_t direct_terms = 2000;

// Generators that the kit's BSIM-CMG and ngspice's resistor report under a device
const std::set<std::string> generator_names{"1overf", "corl", "id",  "igb", "igbd", "igbs",
                                            "igd",    "igs",  "rd",  "rg",  "rs",   "thermal"};

const std::string output_prefix = "onoise_";
const std::string spectrum_name = "onoise_spectrum";

bool parse_number(const std::string& field, double& value) {
  char* end = nullptr;
  errno = 0;
  value = std::strtod(field.c_str(), &end);
  return !field.empty() && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

std::vector<std::string> split(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> fields;
  std::string field;
  while (stream >> field) fields.push_back(field);
  return fields;
}

const std::vector<double>& named_column(const NoiseSweep& sweep, const std::string& name) {
  for (std::size_t k = 0; k < sweep.names.size(); ++k)
    if (sweep.names[k] == name) return sweep.columns[k];
  throw Error("noise sweep has no column '" + name + "'");
}

// Device name without its one-letter type: n.xcp.nsink_base -> xcp.nsink_base
std::string instance_path(const std::string& device) {
  if (device.size() > 2 && device[1] == '.') return device.substr(2);
  return device;
}

// The sampled PSD: held below the sweep, power law inside, falling as 1/f^2 above
class Spectrum {
 public:
  Spectrum(const std::vector<double>& freq_hz, const std::vector<double>& psd)
      : freq_(freq_hz), psd_(psd) {
    if (freq_.size() != psd_.size()) throw Error("frequency and PSD differ in length");
    if (freq_.size() < 2) throw Error("a PSD needs at least 2 frequencies");
    for (std::size_t k = 0; k < freq_.size(); ++k) {
      if (!(freq_[k] > 0.0) || (k > 0 && !(freq_[k] > freq_[k - 1])))
        throw Error("PSD frequencies must be positive and increasing");
      if (!(psd_[k] >= 0.0) || !std::isfinite(psd_[k]))
        throw Error("PSD value at " + std::to_string(freq_[k]) + " Hz is negative or not finite");
    }
  }

  double top_hz() const { return freq_.back(); }

  double at(double f) const {
    if (f <= freq_.front()) return psd_.front();
    if (f >= freq_.back()) return psd_.back() * (freq_.back() / f) * (freq_.back() / f);
    const std::size_t i = static_cast<std::size_t>(
        std::upper_bound(freq_.begin(), freq_.end(), f) - freq_.begin());
    return segment_at(i - 1, f);
  }

  // Integral from a to b (b may be infinite)
  double integral(double a, double b) const {
    if (!(b > a)) return 0.0;
    double sum = 0.0;
    const double low = freq_.front(), high = freq_.back();
    if (a < low) sum += psd_.front() * (std::min(b, low) - a);
    for (std::size_t i = 0; i + 1 < freq_.size(); ++i) {
      const double from = std::max(a, freq_[i]), to = std::min(b, freq_[i + 1]);
      if (to > from) sum += segment_integral(i, from, to);
    }
    if (b > high) {
      const double from = std::max(a, high);
      const double head = psd_.back() * high * high;
      sum += std::isinf(b) ? head / from : head * (1.0 / from - 1.0 / b);
    }
    return sum;
  }

 private:
  double exponent(std::size_t i) const {
    return std::log(psd_[i + 1] / psd_[i]) / std::log(freq_[i + 1] / freq_[i]);
  }

  double segment_at(std::size_t i, double f) const {
    if (psd_[i] == 0.0 || psd_[i + 1] == 0.0)
      return psd_[i] + (psd_[i + 1] - psd_[i]) * (f - freq_[i]) / (freq_[i + 1] - freq_[i]);
    return psd_[i] * std::pow(f / freq_[i], exponent(i));
  }

  double segment_integral(std::size_t i, double from, double to) const {
    if (psd_[i] == 0.0 || psd_[i + 1] == 0.0)
      return 0.5 * (segment_at(i, from) + segment_at(i, to)) * (to - from);
    const double a = exponent(i);
    const double start = segment_at(i, from);
    if (std::fabs(a + 1.0) < 1e-9) return start * from * std::log(to / from);
    return start * from / (a + 1.0) * (std::pow(to / from, a + 1.0) - 1.0);
  }

  std::vector<double> freq_;
  std::vector<double> psd_;
};

}  // namespace

NoiseSweep parse_noise(std::istream& input, const std::string& source) {
  NoiseSweep sweep;
  std::string line;
  std::vector<std::string> header;
  std::size_t line_number = 0;
  while (header.empty() && std::getline(input, line)) {
    ++line_number;
    header = split(line);
  }
  if (header.empty()) throw Error(source + ": empty file");
  if (header.front() != "frequency")
    throw Error(source + ": first column is '" + header.front() +
                "', expected 'frequency' (wrdata of a noise1 plot after set wr_vecnames)");
  if (header.size() < 2) throw Error(source + ": no vector after frequency");
  sweep.names.assign(header.begin() + 1, header.end());
  sweep.columns.assign(sweep.names.size(), {});

  while (std::getline(input, line)) {
    ++line_number;
    const auto fields = split(line);
    if (fields.empty()) continue;
    const std::string where = source + ":" + std::to_string(line_number) + ": ";
    if (fields.size() != header.size())
      throw Error(where + std::to_string(fields.size()) + " fields, header has " +
                  std::to_string(header.size()));
    std::vector<double> values(fields.size());
    for (std::size_t k = 0; k < fields.size(); ++k)
      if (!parse_number(fields[k], values[k]))
        throw Error(where + "field '" + fields[k] + "' is not a number");
    if (!(values[0] > 0.0) || (!sweep.freq_hz.empty() && !(values[0] > sweep.freq_hz.back())))
      throw Error(where + "frequency is not positive and increasing");
    sweep.freq_hz.push_back(values[0]);
    for (std::size_t k = 1; k < values.size(); ++k) sweep.columns[k - 1].push_back(values[k]);
  }
  if (sweep.freq_hz.size() < 2) throw Error(source + ": fewer than 2 frequencies");
  return sweep;
}

NoiseSweep read_noise(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw Error(path + ": cannot open");
  return parse_noise(file, path);
}

std::vector<std::string> noise_devices(const NoiseSweep& sweep) {
  const std::set<std::string> present(sweep.names.begin(), sweep.names.end());
  std::set<std::string> devices;
  for (const auto& name : sweep.names) {
    const auto cut = name.rfind('_');
    if (cut == std::string::npos || name.compare(0, output_prefix.size(), output_prefix) != 0)
      continue;
    const std::string stem = name.substr(0, cut);
    if (generator_names.count(name.substr(cut + 1)) && present.count(stem) &&
        stem.size() > output_prefix.size())
      devices.insert(stem.substr(output_prefix.size()));
  }
  return {devices.begin(), devices.end()};
}

std::vector<double> selected_psd(const NoiseSweep& sweep,
                                 const std::vector<std::string>& selectors) {
  if (selectors.empty()) throw Error("no device selector given");
  const auto devices = noise_devices(sweep);
  if (devices.empty()) throw Error("noise sweep holds no device contributions (give .noise a summary count)");
  const auto& spectrum = named_column(sweep, spectrum_name);
  const std::size_t rows = sweep.freq_hz.size();

  // Check that the device totals make up the output noise
  std::vector<double> all(rows, 0.0), picked(rows, 0.0);
  std::vector<bool> used(selectors.size(), false);
  for (const auto& device : devices) {
    const auto& column = named_column(sweep, output_prefix + device);
    bool chosen = false;
    for (std::size_t s = 0; s < selectors.size(); ++s)
      if (!selectors[s].empty() && instance_path(device).compare(0, selectors[s].size(), selectors[s]) == 0)
        chosen = used[s] = true;
    for (std::size_t k = 0; k < rows; ++k) {
      const double power = column[k] * column[k];
      all[k] += power;
      if (chosen) picked[k] += power;
    }
  }
  for (std::size_t k = 0; k < rows; ++k) {
    const double total = spectrum[k] * spectrum[k];
    if (std::fabs(all[k] - total) > sum_tolerance * total + 1e-300)
      throw Error("device contributions add to " + std::to_string(all[k]) + " at " +
                  std::to_string(sweep.freq_hz[k]) + " Hz, onoise_spectrum squared is " +
                  std::to_string(total) + " (an unknown generator name?)");
  }
  for (std::size_t s = 0; s < selectors.size(); ++s)
    if (!used[s]) throw Error("selector '" + selectors[s] + "' matches no device");
  return picked;
}

std::vector<double> table_grid_hz() {
  std::vector<double> grid;
  for (int k = 0; k < table_points; ++k)
    grid.push_back(table_low_hz * std::pow(10.0, static_cast<double>(k) / table_points_a_decade));
  return grid;
}

void check_table_grid(const std::vector<double>& freq_hz, const std::string& what) {
  const auto grid = table_grid_hz();
  if (freq_hz.size() != grid.size())
    throw Error(what + ": " + std::to_string(freq_hz.size()) + " frequencies, the table has " +
                std::to_string(grid.size()) + " (1 kHz to 1 GHz, 10 a decade)");
  for (std::size_t k = 0; k < grid.size(); ++k)
    if (std::fabs(freq_hz[k] / grid[k] - 1.0) > grid_tolerance)
      throw Error(what + ": frequency " + std::to_string(freq_hz[k]) + " is not the table's " +
                  std::to_string(grid[k]));
}

double integrated_psd(const std::vector<double>& freq_hz, const std::vector<double>& psd) {
  const Spectrum spectrum(freq_hz, psd);
  return spectrum.integral(freq_hz.front(), INFINITY);
}

std::vector<double> folded_psd(const std::vector<double>& freq_hz, const std::vector<double>& psd,
                               double rate_hz, const std::vector<double>& out_hz) {
  if (!(rate_hz > 0.0)) throw Error("sampling rate must be positive");
  const Spectrum spectrum(freq_hz, psd);
  const double top = spectrum.top_hz();
  std::vector<double> folded;
  for (double f : out_hz) {
    if (!(f > 0.0)) throw Error("output frequency must be positive");
    const std::size_t terms =
        std::max(direct_terms, static_cast<std::size_t>(std::ceil(2.0 * f / rate_hz)) + 10);
    double sum = 0.0, tail = 0.0;
    auto add = [&](double x) {
      const double value = spectrum.at(x);
      sum += value;
      if (x > top) tail += value;
    };

    // Sum the images near the sampled band, then the rest as an integral
    for (std::size_t k = 0; k < terms; ++k) add(f + static_cast<double>(k) * rate_hz);
    for (std::size_t k = 1; k <= terms; ++k) add(std::fabs(f - static_cast<double>(k) * rate_hz));
    const double upper_from = f + (static_cast<double>(terms) - 0.5) * rate_hz;
    const double lower_from = (static_cast<double>(terms) + 0.5) * rate_hz - f;
    for (double from : {upper_from, lower_from}) {
      sum += spectrum.integral(from, INFINITY) / rate_hz;
      tail += spectrum.integral(std::max(from, top), INFINITY) / rate_hz;
    }
    if (tail > tail_limit * sum)
      throw Error("the sweep stops at " + std::to_string(top) + " Hz before the noise rolls off: " +
                  "the part above it is " + std::to_string(100.0 * tail / sum) + " % of the sum at " +
                  std::to_string(f) + " Hz");
    folded.push_back(sum);
  }
  return folded;
}

std::vector<TimingStage> parse_timing_stages(std::istream& input, const std::string& source) {
  std::vector<TimingStage> stages;
  for (const Record& record : parse_records(input, source)) {
    // An optional last field weight=W
    double weight = 1.0;
    Record fields = record;
    if (!fields.fields.empty() && fields.fields.back().rfind("weight=", 0) == 0) {
      const std::string text = fields.fields.back().substr(7);
      char* end = nullptr;
      weight = std::strtod(text.c_str(), &end);
      if (text.empty() || *end != '\0' || !(weight > 0.0) || !std::isfinite(weight))
        throw Error(record.where + ": weight '" + text + "' is not a positive number");
      fields.fields.pop_back();
    }
    fields.expect({4, 6}, "name noise_file slope_v_per_s selector,... [current_a half_swing_v] [weight=W]");
    auto positive = [&](std::size_t k, const std::string& what) {
      const double value = fields.number(k);
      if (!(value > 0.0)) throw Error(fields.where + ": " + what + " '" + fields.fields[k] + "' is not positive");
      return value;
    };
    TimingStage stage;
    stage.name = fields.fields[0];
    stage.noise_path = fields.fields[1];
    stage.slope_v_per_s = positive(2, "slope");
    std::stringstream list(fields.fields[3]);
    for (std::string item; std::getline(list, item, ',');)
      if (!item.empty()) stage.selectors.push_back(item);
    if (stage.selectors.empty()) throw Error(fields.where + ": no selector");
    if (fields.fields.size() == 6) {
      stage.held_current_a = positive(4, "held current");
      stage.half_swing_v = positive(5, "half swing");
    }
    stage.weight = weight;
    stages.push_back(stage);
  }
  if (stages.empty()) throw Error(source + ": no stages");
  return stages;
}

std::vector<TimingStage> read_timing_stages(const std::string& path) {
  return read_with(path, parse_timing_stages);
}

std::vector<double> edge_timing_psd(const TimingStage& stage, const std::vector<double>& freq_hz,
                                    const std::vector<double>& selected) {
  if (freq_hz.size() != selected.size()) throw Error("frequency and PSD differ in length");
  if (!(stage.slope_v_per_s > 0.0)) throw Error("stage " + stage.name + ": slope must be positive");
  std::vector<double> timing;
  if (!stage.held()) {
    const double slope2 = stage.slope_v_per_s * stage.slope_v_per_s;
    for (double value : selected) timing.push_back(value * stage.weight * stage.weight / slope2);
    return timing;
  }
  if (!(stage.half_swing_v > 0.0)) throw Error("stage " + stage.name + ": half swing must be positive");
  const double pi = std::acos(-1.0);
  const double window_s = stage.half_swing_v / stage.slope_v_per_s;
  const double scale =
      window_s * window_s * stage.weight * stage.weight / (stage.held_current_a * stage.held_current_a);
  for (std::size_t k = 0; k < freq_hz.size(); ++k) {
    const double x = pi * freq_hz[k] * window_s;
    timing.push_back(selected[k] * scale / (1.0 + x * x));
  }
  return timing;
}

double edge_slope_v_per_s(const std::vector<double>& time_s, const std::vector<double>& value,
                          double level_v, double span_v, bool rising, double from_s) {
  if (time_s.size() != value.size()) throw Error("time and value differ in length");
  if (!(span_v > 0.0)) throw Error("slope span must be positive");
  const double sign = rising ? 1.0 : -1.0;

  // Find the crossing of level, then the last crossing of level - span before it and the first
  // of level + span after it
  auto crosses = [&](std::size_t j, double level) {
    return sign * (value[j] - level) < 0.0 && sign * (value[j + 1] - level) >= 0.0;
  };
  auto crossing = [&](std::size_t j, double level) {
    const double fraction = (level - value[j]) / (value[j + 1] - value[j]);
    return time_s[j] + fraction * (time_s[j + 1] - time_s[j]);
  };
  const double before_v = level_v - sign * span_v, after_v = level_v + sign * span_v;
  for (std::size_t i = 0; i + 1 < time_s.size(); ++i) {
    if (time_s[i] < from_s || !crosses(i, level_v)) continue;
    std::size_t low = i + 1;
    while (low-- > 0 && !crosses(low, before_v)) {
    }
    if (low == static_cast<std::size_t>(-1)) throw Error("edge starts inside the slope span");
    std::size_t high = i;
    while (high + 1 < time_s.size() && !crosses(high, after_v)) ++high;
    if (high + 1 >= time_s.size()) throw Error("edge ends inside the slope span");
    return 2.0 * span_v / (crossing(high, after_v) - crossing(low, before_v));
  }
  throw Error(std::string("no ") + (rising ? "rising" : "falling") + " crossing of " +
              std::to_string(level_v) + " V after " + std::to_string(from_s) + " s");
}

}  // namespace meas
