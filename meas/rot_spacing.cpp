// The rotator's spacing under threshold mismatch, from per-device sensitivities
#include "rot_spacing.hpp"

#include <algorithm>
#include <cmath>
#include <regex>
#include <sstream>

#include "table.hpp"
#include "waveform.hpp"

namespace meas {

namespace {

constexpr double two_pi = 6.283185307179586;

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

const SensRun& only_run(const std::vector<SensRun>& runs, const std::string& kind) {
  const SensRun* found = nullptr;
  for (const auto& run : runs)
    if (run.kind == kind) {
      if (found) throw Error("the deck's log holds more than one " + kind + " run");
      found = &run;
    }
  if (!found) throw Error("the deck's log holds no " + kind + " run");
  return *found;
}

double lookup(const ClassSensitivity& sens, const std::string& path) {
  const auto found = sens.s_per_v.find(path);
  if (found == sens.s_per_v.end()) throw Error("no sensitivity for the deck's device " + path);
  return found->second;
}

// Bit k of the word (bit 15 first in the text)
char word_bit(const std::string& word, int k) { return word[static_cast<std::size_t>(15 - k)]; }

}  // namespace

std::vector<SensRun> parse_sens_log(std::istream& input, const std::string& source, std::size_t edges) {
  if (edges == 0) throw Error("the deck's runs need at least one edge");
  std::vector<SensRun> runs;
  std::string line;
  std::size_t number = 0;
  while (std::getline(input, line)) {
    ++number;
    const std::string text = trim(line);
    if (text.compare(0, 5, "sens ") != 0) continue;
    const std::string where = source + ":" + std::to_string(number);
    std::istringstream fields(text.substr(5));
    SensRun run;
    std::string delta, extra;
    if (!(fields >> run.kind >> run.device >> delta) || (fields >> extra))
      throw Error(where + ": expected 'sens KIND DEVICE DELTA', got '" + text + "'");
    if (run.kind != "nominal" && run.kind != "shift_a" && run.kind != "shift_b" && run.kind != "moved")
      throw Error(where + ": unknown run kind '" + run.kind + "'");
    run.delta = parse_number(delta, where);
    if (run.kind != "nominal" && run.delta == 0.0) throw Error(where + ": a " + run.kind + " run moves nothing");
    for (std::size_t k = 1; k <= edges; ++k) {
      if (!std::getline(input, line)) throw Error(where + ": the log ends before edge " + std::to_string(k));
      ++number;
      const std::string edge = trim(line);
      const std::string name = "e" + std::to_string(k);
      const auto equals = edge.find('=');
      if (equals == std::string::npos || trim(edge.substr(0, equals)) != name)
        throw Error(source + ":" + std::to_string(number) + ": expected '" + name + " = value', got '" + edge + "'");
      run.edges_s.push_back(parse_number(trim(edge.substr(equals + 1)), source + ":" + std::to_string(number)));
    }
    runs.push_back(run);
  }
  if (runs.empty()) throw Error(source + ": no 'sens' run in the log");
  return runs;
}

std::map<std::string, ClassSensitivity> cell_sensitivity(const std::vector<SensRun>& runs,
                                                         const std::map<std::string, std::size_t>& reads,
                                                         double max_move_s) {
  const SensRun& nominal = only_run(runs, "nominal");
  const SensRun& shift_a = only_run(runs, "shift_a");
  const SensRun& shift_b = only_run(runs, "shift_b");
  for (const auto& [name, index] : reads)
    if (index >= nominal.edges_s.size())
      throw Error("class " + name + " reads edge " + std::to_string(index + 1) + " of " +
                  std::to_string(nominal.edges_s.size()));
  std::map<std::string, ClassSensitivity> classes;
  for (const auto& run : runs) {
    if (run.edges_s.size() != nominal.edges_s.size()) throw Error("runs of unequal edge counts");
    const double allowed = run.kind.compare(0, 6, "shift_") == 0 ? std::fabs(run.delta) + max_move_s : max_move_s;
    for (std::size_t k = 0; k < run.edges_s.size(); ++k)
      if (std::fabs(run.edges_s[k] - nominal.edges_s[k]) > allowed)
        throw Error("run " + run.kind + " " + run.device + " moved edge " + std::to_string(k + 1) + " by " +
                    std::to_string((run.edges_s[k] - nominal.edges_s[k]) * 1e12) + " ps, more than a small move");
  }
  for (const auto& [name, index] : reads) {
    ClassSensitivity& sens = classes[name];
    sens.gain_a = (shift_a.edges_s[index] - nominal.edges_s[index]) / shift_a.delta;
    sens.gain_b = (shift_b.edges_s[index] - nominal.edges_s[index]) / shift_b.delta;
    for (const auto& run : runs) {
      if (run.kind != "moved") continue;
      if (!sens.s_per_v.emplace(run.device, (run.edges_s[index] - nominal.edges_s[index]) / run.delta).second)
        throw Error("the deck moved " + run.device + " twice");
    }
  }
  return classes;
}

std::string code_class(const RotState& state) {
  if (state.word == std::string(16, '0')) return "0";
  if (state.word == std::string(16, '1')) return "16";
  if (state.word == "0000000011111111") return "mid";
  throw Error("code " + std::to_string(state.code) + ": word " + state.word +
              " is none of the deck's classes (all 0, 00FF, all 1)");
}

std::vector<CellTerm> cell_terms(std::size_t k, const RotState& state, const ClassSensitivity& sens,
                                 const std::vector<std::string>& cell_devices,
                                 const std::vector<std::string>& buffer_devices,
                                 const std::vector<std::string>& sampler_devices, std::size_t* omitted) {
  const std::size_t phases = 10;
  if (state.word.size() != 16) throw Error("a word of other than 16 bits");
  if (state.sa < 0 || state.sa > 4 || state.sb < 0 || state.sb > 4) throw Error("a select outside 0..4");
  // legs stand for their half of the word: legs 0-7 share a state, and so do legs 8-15
  for (int j = 1; j < 8; ++j)
    if (word_bit(state.word, j) != word_bit(state.word, 0) || word_bit(state.word, j + 8) != word_bit(state.word, 8))
      throw Error("code " + std::to_string(state.code) + ": word " + state.word + " splits a half of the legs");
  static const std::regex mux("^xm([ab])([0-4])\\.(.+)$");
  static const std::regex leg("^xleg([0-9]+)\\.(.+)$");
  const std::size_t a = (k + 2 * static_cast<std::size_t>(state.sa)) % phases;
  const std::size_t b = (k + 2 * static_cast<std::size_t>(state.sb) + 1) % phases;
  std::vector<CellTerm> terms;
  for (const auto& device : buffer_devices) {
    terms.push_back({"n.xphbuf.xphase" + std::to_string(a) + "." + device, lookup(sens, "xbufa." + device)});
    terms.push_back({"n.xphbuf.xphase" + std::to_string(b) + "." + device, lookup(sens, "xbufb." + device)});
  }
  const std::string cell = "n.xrot.xcell" + std::to_string(k) + ".";
  for (const auto& device : cell_devices) {
    std::smatch match;
    std::string deck;
    if (std::regex_match(device, match, mux)) {
      const int selected = match[1] == "a" ? state.sa : state.sb;
      deck = "xcell.xm" + match[1].str() + (std::stoi(match[2]) == selected ? "0" : "1") + "." + match[3].str();
    } else if (std::regex_match(device, match, leg)) {
      const int j = std::stoi(match[1]);
      if (j > 15) throw Error("leg " + match[1].str() + " of a 16-leg cell");
      deck = "xcell.xleg" + std::string(j < 8 ? "0" : "8") + "." + match[2].str();
    } else {
      deck = "xcell." + device;
    }
    terms.push_back({cell + device, lookup(sens, deck)});
  }
  std::size_t left = 0;
  for (const auto& device : sampler_devices) {
    const auto found = sens.s_per_v.find("xsample." + device);
    if (found == sens.s_per_v.end()) {
      ++left;
      continue;
    }
    terms.push_back({"n.xsample" + std::to_string(k) + "." + device, found->second});
  }
  if (omitted) *omitted = left;
  return terms;
}

SeedSpacing rotated_spacing(const SpacingRow& ring, const RotState& state, const ClassSensitivity& sens,
                            const std::vector<std::string>& cell_devices,
                            const std::vector<std::string>& buffer_devices,
                            const std::vector<std::string>& sampler_devices, const Draw& draw) {
  const std::size_t phases = 10;
  if (ring.spacing_ps.size() != phases) throw Error("a ring row of other than ten spacings");
  const double period = ring.period_ps * 1e-12;
  // ring node j's edge less j T/10, from the seed's spacings (dn(j) = dn(j - 10) after a whole period)
  std::vector<double> dn(phases, 0.0);
  double t = 0.0;
  for (std::size_t j = 0; j < phases; ++j) {
    dn[j] = t - static_cast<double>(j) * period / phases;
    t += ring.spacing_ps[j] * 1e-12;
  }
  SeedSpacing result;
  std::vector<double> out(phases, 0.0);
  for (std::size_t k = 0; k < phases; ++k) {
    const std::size_t a = (k + 2 * static_cast<std::size_t>(state.sa)) % phases;
    const std::size_t b = (k + 2 * static_cast<std::size_t>(state.sb) + 1) % phases;
    double edge = static_cast<double>(k) * period / phases + sens.gain_a * dn[a] + sens.gain_b * dn[b];
    for (const auto& term : cell_terms(k, state, sens, cell_devices, buffer_devices, sampler_devices,
                                       &result.omitted))
      edge += term.s_per_v * draw(term.path);
    out[k] = edge;
  }
  result.row.seed = ring.seed;
  result.row.period_ps = ring.period_ps;
  for (std::size_t k = 0; k < phases; ++k) {
    const double next = k + 1 < phases ? out[k + 1] : out[0] + period;
    result.row.spacing_ps.push_back((next - out[k]) * 1e12);
  }
  return result;
}

double symmetry_error_s(const ClassSensitivity& mid, const ClassSensitivity& check,
                        const std::function<double(const std::string&)>& sigma_of) {
  static const std::regex mux("^(xcell\\.xm[ab])([01])(\\..+)$");
  double worst = 0.0;
  std::size_t compared = 0;
  for (const auto& [path, s_per_v] : mid.s_per_v) {
    std::smatch match;
    // at code 40 input 1 is selected and input 0 idle: the two swap their parts
    const std::string other = std::regex_match(path, match, mux)
                                  ? match[1].str() + (match[2] == "0" ? "1" : "0") + match[3].str()
                                  : path;
    const auto found = check.s_per_v.find(other);
    if (found == check.s_per_v.end()) throw Error("the check class has no " + other);
    worst = std::max(worst, std::fabs(s_per_v - found->second) * sigma_of(path));
    ++compared;
  }
  if (compared == 0) throw Error("no device to compare");
  return worst;
}

double Fourier::value(double t_s) const {
  double sum = mean;
  for (std::size_t h = 0; h < cos_terms.size(); ++h) {
    const double phase = two_pi * static_cast<double>(h + 1) * t_s / period_s;
    sum += cos_terms[h] * std::cos(phase) + sin_terms[h] * std::sin(phase);
  }
  return sum;
}

Fourier fourier_series(const std::vector<double>& time_s, const std::vector<double>& values, double from_s,
                       double period_s, std::size_t harmonics) {
  if (time_s.size() != values.size() || time_s.size() < 2) throw Error("a waveform of fewer than 2 points");
  if (!(period_s > 0)) throw Error("a period that is not positive");
  if (from_s < time_s.front() || from_s + period_s > time_s.back())
    throw Error("the period asked for is not inside the waveform");
  const std::size_t samples = std::max<std::size_t>(400, 8 * harmonics);
  if (harmonics == 0 || 2 * harmonics >= samples) throw Error("harmonics must be 1 or more, well under the samples");
  // samples at uniform times by linear interpolation; the series' time runs from from_s
  std::vector<double> sampled(samples);
  std::size_t at = 0;
  for (std::size_t n = 0; n < samples; ++n) {
    const double t = from_s + period_s * static_cast<double>(n) / static_cast<double>(samples);
    while (at + 2 < time_s.size() && time_s[at + 1] <= t) ++at;
    const double span = time_s[at + 1] - time_s[at];
    const double share = span > 0 ? (t - time_s[at]) / span : 0.0;
    sampled[n] = values[at] + share * (values[at + 1] - values[at]);
  }
  Fourier series;
  series.period_s = period_s;
  for (double v : sampled) series.mean += v / static_cast<double>(samples);
  for (std::size_t h = 1; h <= harmonics; ++h) {
    double c = 0.0, s = 0.0;
    for (std::size_t n = 0; n < samples; ++n) {
      const double phase = two_pi * static_cast<double>(h * n) / static_cast<double>(samples);
      c += sampled[n] * std::cos(phase);
      s += sampled[n] * std::sin(phase);
    }
    series.cos_terms.push_back(2.0 * c / static_cast<double>(samples));
    series.sin_terms.push_back(2.0 * s / static_cast<double>(samples));
  }
  return series;
}

}  // namespace meas
