// Characterisation tables
#include "tables.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace nsk {

namespace {

constexpr unsigned band_count = 16;
constexpr unsigned trim_count = 4;
constexpr double pi = 3.14159265358979323846;

struct Csv {
  std::string path;
  std::vector<std::string> header;
  std::vector<std::vector<std::string>> rows;
  std::vector<int> line_numbers;
  std::vector<std::string> comments;  // '#' lines, without the '#'
};

std::string trim_space(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

std::vector<std::string> split(const std::string& line) {
  std::vector<std::string> fields;
  std::stringstream stream(line);
  std::string field;
  while (std::getline(stream, field, ',')) fields.push_back(trim_space(field));
  if (!line.empty() && line.back() == ',') fields.push_back("");
  return fields;
}

// Read a CSV with '#' comments; the first other line is the header
Csv read_csv(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw TableError(path + ": cannot open");
  Csv csv;
  csv.path = path;
  std::string line;
  int number = 0;
  while (std::getline(file, line)) {
    ++number;
    const std::string text = trim_space(line);
    if (!text.empty() && text[0] == '#') csv.comments.push_back(text.substr(1));
    if (text.empty() || text[0] == '#') continue;
    if (csv.header.empty()) {
      csv.header = split(text);
      continue;
    }
    csv.rows.push_back(split(text));
    csv.line_numbers.push_back(number);
  }
  if (csv.header.empty()) throw TableError(path + ": no header");
  if (csv.rows.empty()) throw TableError(path + ": no rows");
  return csv;
}

std::size_t column(const Csv& csv, const std::string& name) {
  for (std::size_t i = 0; i < csv.header.size(); ++i) {
    if (csv.header[i] == name) return i;
  }
  throw TableError(csv.path + ": no column " + name);
}

std::string where(const Csv& csv, std::size_t row) {
  return csv.path + ":" + std::to_string(csv.line_numbers[row]);
}

double number(const Csv& csv, std::size_t row, std::size_t col) {
  const auto& fields = csv.rows[row];
  if (fields.size() != csv.header.size()) throw TableError(where(csv, row) + ": wrong field count");
  const std::string& text = fields[col];
  if (text.empty()) throw TableError(where(csv, row) + ": empty field");
  char* end = nullptr;
  errno = 0;
  const double value = std::strtod(text.c_str(), &end);
  if (errno != 0 || *end != '\0' || !std::isfinite(value)) {
    throw TableError(where(csv, row) + ": not a number: " + text);
  }
  return value;
}

unsigned index(const Csv& csv, std::size_t row, std::size_t col, unsigned count) {
  const double value = number(csv, row, col);
  if (value < 0 || value >= count || value != std::floor(value)) {
    throw TableError(where(csv, row) + ": index out of range");
  }
  return static_cast<unsigned>(value);
}

// Append a point, x strictly increasing as written
void append(std::vector<double>& x, std::vector<double>& y, double xv, double yv, const std::string& at) {
  if (!x.empty() && !(xv > x.back())) throw TableError(at + ": vctrl not strictly increasing");
  x.push_back(xv);
  y.push_back(yv);
}

// Frequency column of a noise table: positive, strictly increasing, enough rows, spanning 1 kHz to 1 GHz
std::vector<double> noise_frequencies(const Csv& csv) {
  const std::size_t freq_col = column(csv, "freq_hz");
  if (csv.rows.size() < noise_table_rows) {
    throw TableError(csv.path + ": " + std::to_string(csv.rows.size()) + " rows, fewer than " +
                     std::to_string(noise_table_rows));
  }
  std::vector<double> freq;
  for (std::size_t row = 0; row < csv.rows.size(); ++row) {
    const double f = number(csv, row, freq_col);
    if (!(f > 0) || (!freq.empty() && !(f > freq.back()))) {
      throw TableError(where(csv, row) + ": frequency not positive and strictly increasing");
    }
    freq.push_back(f);
  }
  const double slack = 1e-6;
  if (freq.front() > noise_table_low_hz * (1 + slack) || freq.back() < noise_table_high_hz * (1 - slack)) {
    throw TableError(csv.path + ": frequencies do not span 1 kHz to 1 GHz");
  }
  return freq;
}

// A column of non-negative spectral densities
LogLogCurve noise_column(const Csv& csv, const std::vector<double>& freq, const std::string& name) {
  const std::size_t col = column(csv, name);
  std::vector<double> value;
  for (std::size_t row = 0; row < csv.rows.size(); ++row) {
    const double v = number(csv, row, col);
    if (v < 0) throw TableError(where(csv, row) + ": negative " + name);
    value.push_back(v);
  }
  try {
    return LogLogCurve(freq, value);
  } catch (const std::invalid_argument& error) {
    throw TableError(csv.path + ": " + name + ": " + error.what());
  }
}

// The value of NAME=VALUE in the comment lines, given exactly once
double comment_value(const Csv& csv, const std::string& name) {
  const std::string key = name + "=";
  double value = 0;
  int found = 0;
  for (const std::string& comment : csv.comments) {
    for (auto at = comment.find(key); at != std::string::npos; at = comment.find(key, at + 1)) {
      if (at > 0 && (std::isalnum(static_cast<unsigned char>(comment[at - 1])) || comment[at - 1] == '_')) continue;
      const std::size_t start = at + key.size();
      const std::size_t stop = comment.find_first_of(" \t,;)", start);
      const std::string text = comment.substr(start, stop == std::string::npos ? std::string::npos : stop - start);
      char* end = nullptr;
      errno = 0;
      value = std::strtod(text.c_str(), &end);
      if (text.empty() || errno != 0 || *end != '\0' || !std::isfinite(value)) {
        throw TableError(csv.path + ": " + name + " is not a number: " + text);
      }
      ++found;
    }
  }
  if (found != 1) throw TableError(csv.path + ": " + name + " given " + std::to_string(found) + " times, not once");
  return value;
}

}  // namespace

OscNoiseTable read_osc_noise(const std::string& path) {
  const Csv csv = read_csv(path);
  const std::vector<double> freq = noise_frequencies(csv);
  OscNoiseTable table;
  table.f0_hz = comment_value(csv, "f0_hz");
  if (!(table.f0_hz > 0)) throw TableError(path + ": f0_hz not positive");
  table.thermal_rad2_per_hz = noise_column(csv, freq, "thermal_rad2_per_hz");
  table.flicker_rad2_per_hz = noise_column(csv, freq, "flicker_rad2_per_hz");
  return table;
}

LoopNoiseTable read_loop_noise(const std::string& path) {
  const Csv csv = read_csv(path);
  const std::vector<double> freq = noise_frequencies(csv);
  LoopNoiseTable table;
  table.pump_a2_per_hz = noise_column(csv, freq, "pump_a2_per_hz");
  table.bias_a2_per_hz = noise_column(csv, freq, "bias_a2_per_hz");
  table.filter_v2_per_hz = noise_column(csv, freq, "filter_v2_per_hz");
  table.detector_s2_per_hz = noise_column(csv, freq, "detector_s2_per_hz");
  table.divider_s2_per_hz = noise_column(csv, freq, "divider_s2_per_hz");
  const double trim = comment_value(csv, "pump_trim");
  if (!(trim >= 0 && trim <= 3 && trim == std::floor(trim))) throw TableError(path + ": pump_trim is not 0 to 3");
  table.pump_trim = static_cast<unsigned>(trim);
  table.pump_icp_a = comment_value(csv, "pump_icp_ua") * 1e-6;
  if (!(table.pump_icp_a > 0)) throw TableError(path + ": pump_icp_ua not positive");
  return table;
}

SupplyTable read_supply(const std::string& path) {
  const Csv csv = read_csv(path);
  const std::size_t freq_col = column(csv, "freq_hz");
  const std::size_t re_col = column(csv, "re");
  const std::size_t im_col = column(csv, "im");
  if (csv.rows.size() < 2) throw TableError(path + ": fewer than 2 rows");

  SupplyTable table;
  for (std::size_t row = 0; row < csv.rows.size(); ++row) {
    const double f = number(csv, row, freq_col);
    if (!(f > 0) || (!table.freq_hz.empty() && !(f > table.freq_hz.back()))) {
      throw TableError(where(csv, row) + ": frequency not positive and strictly increasing");
    }
    const std::complex<double> transfer(number(csv, row, re_col), number(csv, row, im_col));
    const double magnitude = std::abs(transfer);
    if (!(magnitude > 0) || !std::isfinite(magnitude)) {
      throw TableError(where(csv, row) + ": a transfer of zero or beyond range has no log magnitude");
    }
    // Unwrap: take the step from the row before within half a turn
    double phase_rad = std::arg(transfer);
    if (!table.phase_rad.empty()) phase_rad += 2 * pi * std::round((table.phase_rad.back() - phase_rad) / (2 * pi));
    table.freq_hz.push_back(f);
    table.log_magnitude.push_back(std::log(magnitude));
    table.phase_rad.push_back(phase_rad);
  }
  return table;
}

std::vector<PushPoint> read_push_points(const std::string& path) {
  const Csv csv = read_csv(path);
  const std::size_t ref_col = column(csv, "ref_mhz");
  const std::size_t band_col = column(csv, "band");
  const std::size_t trim_col = column(csv, "trim");
  const std::size_t vctrl_col = column(csv, "vctrl_v");
  const std::size_t push_col = column(csv, "push_ghz_per_v");

  std::vector<PushPoint> points;
  for (std::size_t row = 0; row < csv.rows.size(); ++row) {
    PushPoint point;
    point.ref_mhz = number(csv, row, ref_col);
    if (!(point.ref_mhz > 0)) throw TableError(where(csv, row) + ": reference not positive");
    point.band = index(csv, row, band_col, band_count);
    point.trim = index(csv, row, trim_col, trim_count);
    point.vctrl_v = number(csv, row, vctrl_col);
    point.push_ghz_per_v = number(csv, row, push_col);
    points.push_back(point);
  }
  return points;
}

OscTable read_osc(const std::string& path) {
  const Csv csv = read_csv(path);
  const std::size_t band_col = column(csv, "band");
  const std::size_t vctrl_col = column(csv, "vctrl_v");
  const std::size_t freq_col = column(csv, "freq_ghz");

  std::vector<std::vector<double>> x(band_count), y(band_count);
  for (std::size_t row = 0; row < csv.rows.size(); ++row) {
    const unsigned band = index(csv, row, band_col, band_count);
    const double freq = number(csv, row, freq_col);
    if (freq < 0) throw TableError(where(csv, row) + ": negative frequency");
    append(x[band], y[band], number(csv, row, vctrl_col), freq, where(csv, row));
  }

  OscTable table;
  for (unsigned band = 0; band < band_count; ++band) {
    if (x[band].size() < 3) {
      throw TableError(path + ": band " + std::to_string(band) + " has fewer than 3 points");
    }
    table.freq_ghz.emplace_back(x[band], y[band]);
  }
  return table;
}

PumpTable read_pump(const std::string& path) {
  const Csv csv = read_csv(path);
  const std::size_t trim_col = column(csv, "trim");
  const std::size_t vctrl_col = column(csv, "vctrl_v");
  const std::size_t up_col = column(csv, "iup_ua");
  const std::size_t dn_col = column(csv, "idn_ua");

  std::vector<std::vector<double>> x(trim_count), up(trim_count), dn(trim_count);
  for (std::size_t row = 0; row < csv.rows.size(); ++row) {
    const unsigned trim = index(csv, row, trim_col, trim_count);
    const double iup = number(csv, row, up_col);
    const double idn = number(csv, row, dn_col);
    if (iup < 0 || idn < 0) throw TableError(where(csv, row) + ": negative current magnitude");
    const double vctrl = number(csv, row, vctrl_col);
    append(x[trim], up[trim], vctrl, iup, where(csv, row));
    dn[trim].push_back(idn);
  }

  PumpTable table;
  for (unsigned trim = 0; trim < trim_count; ++trim) {
    if (x[trim].size() < 5) {
      throw TableError(path + ": trim " + std::to_string(trim) + " has fewer than 5 points");
    }
    table.iup_ua.emplace_back(x[trim], up[trim]);
    table.idn_ua.emplace_back(x[trim], dn[trim]);
  }
  return table;
}

Blocks read_blocks(const std::string& path) {
  const Csv csv = read_csv(path);
  const std::size_t name_col = column(csv, "name");
  const std::size_t value_col = column(csv, "value");

  std::map<std::string, double> values;
  for (std::size_t row = 0; row < csv.rows.size(); ++row) {
    const double value = number(csv, row, value_col);
    const std::string& name = csv.rows[row][name_col];
    if (!values.emplace(name, value).second) throw TableError(where(csv, row) + ": repeated " + name);
  }

  // Every value present, and positive where zero would be nonsense
  auto get = [&](const std::string& name, bool zero_allowed) {
    const auto found = values.find(name);
    if (found == values.end()) throw TableError(path + ": no value " + name);
    if (found->second < 0 || (!zero_allowed && found->second == 0)) {
      throw TableError(path + ": " + name + " out of range");
    }
    return found->second;
  };

  auto optional = [&](const std::string& name) {
    return values.count(name) ? get(name, true) : 0.0;
  };

  Blocks blocks;
  blocks.vdd_v = get("vdd_v", false);
  blocks.vmid_v = get("vmid_v", false);
  blocks.r1_ohm = get("r1_ohm", false);
  blocks.c1_f = get("c1_f", false);
  blocks.c2_f = get("c2_f", false);
  blocks.preset_ohm = get("preset_ohm", false);
  blocks.pfd_reset_s = get("pfd_reset_ps", true) * 1e-12;
  blocks.pfd_up_delay_s = optional("pfd_up_delay_ps") * 1e-12;
  blocks.pfd_dn_delay_s = optional("pfd_dn_delay_ps") * 1e-12;
  // The pulse-width window: the event model's cold starts and the logic bench need it and fail without it
  // (cold_start, logic_bench); the linear loop and the trim lookup of the osc bench's tables do not use it
  blocks.pfd_window_s = values.count("pfd_window_ps") ? get("pfd_window_ps", false) * 1e-12 : 0.0;
  blocks.refbuf_delay_s = get("refbuf_delay_ps", true) * 1e-12;
  blocks.div_delay_s = get("div_delay_ps", true) * 1e-12;
  blocks.bias_settle_s = get("bias_settle_ns", true) * 1e-9;
  blocks.ref_mhz_nominal = get("ref_mhz_nominal", false);
  if (blocks.vmid_v >= blocks.vdd_v) throw TableError(path + ": vmid_v not below vdd_v");
  return blocks;
}

Tables read_tables(const std::string& folder) {
  Tables tables;
  tables.osc = read_osc(folder + "/osc.csv");
  tables.pump = read_pump(folder + "/pump.csv");
  tables.blocks = read_blocks(folder + "/blocks.csv");
  // The noise tables are optional here; the commands that need them say so
  if (std::filesystem::exists(folder + "/noise_osc.csv")) tables.osc_noise = read_osc_noise(folder + "/noise_osc.csv");
  if (std::filesystem::exists(folder + "/noise_loop.csv")) {
    tables.loop_noise = read_loop_noise(folder + "/noise_loop.csv");
  }
  if (std::filesystem::exists(folder + "/supply.csv")) tables.supply = read_supply(folder + "/supply.csv");
  return tables;
}

double OscTable::freq_ghz_at(unsigned band, double vctrl_v) const {
  if (band >= freq_ghz.size()) throw std::out_of_range("band out of range");
  const MonotoneCurve& curve = freq_ghz[band];
  const double f = curve(std::fmin(std::fmax(vctrl_v, curve.x_front()), curve.x_back()));
  return f > 0 ? f : 0.0;
}

double OscTable::slope_ghz_per_v(unsigned band, double vctrl_v) const {
  if (band >= freq_ghz.size()) throw std::out_of_range("band out of range");
  const MonotoneCurve& curve = freq_ghz[band];
  if (vctrl_v < curve.x_front() || vctrl_v > curve.x_back()) return 0.0;
  return curve.slope(vctrl_v);
}

std::complex<double> SupplyTable::transfer_at(double f_hz) const {
  if (freq_hz.size() < 2) throw std::logic_error("supply table with fewer than 2 rows");
  // Take a frequency a rounding away from an end as the end
  const double slack = 1e-9;
  if (!(f_hz >= freq_hz.front() * (1 - slack) && f_hz <= freq_hz.back() * (1 + slack))) {
    std::ostringstream message;
    message << "supply table: " << f_hz << " Hz outside its rows, " << freq_hz.front() << " to " << freq_hz.back()
            << " Hz";
    throw std::out_of_range(message.str());
  }
  const double f = std::fmin(std::fmax(f_hz, freq_hz.front()), freq_hz.back());

  // The row at or below f, and f's place from it to the next in log f
  const std::size_t above = std::upper_bound(freq_hz.begin(), freq_hz.end(), f) - freq_hz.begin();
  const std::size_t row = std::min(std::max<std::size_t>(above, 1), freq_hz.size() - 1) - 1;
  const double place = std::log(f / freq_hz[row]) / std::log(freq_hz[row + 1] / freq_hz[row]);
  const double log_magnitude_at = log_magnitude[row] + place * (log_magnitude[row + 1] - log_magnitude[row]);
  const double phase_at_rad = phase_rad[row] + place * (phase_rad[row + 1] - phase_rad[row]);
  return std::polar(std::exp(log_magnitude_at), phase_at_rad);
}

double PumpTable::iup_a(unsigned trim, double vctrl_v) const {
  if (trim >= iup_ua.size()) throw std::out_of_range("trim out of range");
  const double i = iup_ua[trim](vctrl_v);
  return i > 0 ? i * 1e-6 : 0.0;
}

double PumpTable::idn_a(unsigned trim, double vctrl_v) const {
  if (trim >= idn_ua.size()) throw std::out_of_range("trim out of range");
  const double i = idn_ua[trim](vctrl_v);
  return i > 0 ? i * 1e-6 : 0.0;
}

}  // namespace nsk
