// Oscillator tuning curves
#include "osc.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "edges.hpp"
#include "records.hpp"
#include "waveform.hpp"

namespace meas {

namespace {

std::vector<std::string> split_fields(const std::string& line) {
  std::vector<std::string> fields;
  std::string field;
  std::istringstream stream(line);
  while (std::getline(stream, field, ',')) {
    const auto first = field.find_first_not_of(" \t\r");
    const auto last = field.find_last_not_of(" \t\r");
    fields.push_back(first == std::string::npos ? "" : field.substr(first, last - first + 1));
  }
  return fields;
}

// Data lines of a CSV file after its header, comments and blank lines skipped
std::vector<std::vector<std::string>> read_table(std::istream& input, const std::string& source,
                                                 const std::vector<std::string>& header) {
  std::vector<std::vector<std::string>> rows;
  std::string line;
  bool header_seen = false;
  std::size_t number = 0;
  while (std::getline(input, line)) {
    ++number;
    if (line.find_first_not_of(" \t\r") == std::string::npos || line[0] == '#') continue;
    const auto fields = split_fields(line);
    if (!header_seen) {
      if (fields != header) throw Error(source + ": header is not the expected one");
      header_seen = true;
      continue;
    }
    if (fields.size() != header.size())
      throw Error(source + ":" + std::to_string(number) + ": " + std::to_string(fields.size()) +
                  " fields, expected " + std::to_string(header.size()));
    rows.push_back(fields);
  }
  if (!header_seen) throw Error(source + ": no header line");
  if (rows.empty()) throw Error(source + ": no data");
  return rows;
}

std::vector<double> edges_between(const std::vector<double>& edges, double from_s, double to_s) {
  std::vector<double> inside;
  for (double edge : edges)
    if (edge >= from_s && edge <= to_s) inside.push_back(edge);
  return inside;
}

}  // namespace

std::vector<Segment> parse_schedule(std::istream& input, const std::string& source) {
  std::vector<Segment> segments;
  for (const auto& fields : read_table(input, source, {"kind", "band", "from_s", "to_s"})) {
    Segment segment{};
    const std::string& kind = fields[0];
    if (kind == "start") segment.kind = Window::start;
    else if (kind == "bottom") segment.kind = Window::bottom;
    else if (kind == "top") segment.kind = Window::top;
    else if (kind == "ramp") segment.kind = Window::ramp;
    else throw Error(source + ": unknown window kind '" + kind + "'");
    const double band = parse_number(fields[1], source);
    if (band < 0 || band > 63 || band != std::floor(band))
      throw Error(source + ": band '" + fields[1] + "' is not a band code");
    segment.band = static_cast<int>(band);
    segment.from_s = parse_number(fields[2], source);
    segment.to_s = parse_number(fields[3], source);
    if (!(segment.to_s > segment.from_s)) throw Error(source + ": a window ends before it starts");
    segments.push_back(segment);
  }
  return segments;
}

double mean_between(const std::vector<double>& time_s, const std::vector<double>& value,
                    double from_s, double to_s) {
  if (time_s.size() != value.size() || time_s.size() < 2)
    throw Error("mean: time and value differ in length or hold under 2 samples");
  if (!(to_s > from_s)) throw Error("mean: empty window");
  if (from_s < time_s.front() || to_s > time_s.back()) throw Error("mean: window outside the run");

  // Integrate the linear pieces clipped to the window
  double area = 0;
  for (std::size_t i = 1; i < time_s.size(); ++i) {
    const double left = std::max(time_s[i - 1], from_s);
    const double right = std::min(time_s[i], to_s);
    if (right <= left) continue;
    const double width = time_s[i] - time_s[i - 1];
    const auto at = [&](double t) {
      return value[i - 1] + (value[i] - value[i - 1]) * (t - time_s[i - 1]) / width;
    };
    area += 0.5 * (at(left) + at(right)) * (right - left);
  }
  return area / (to_s - from_s);
}

Hold measure_hold(const std::vector<double>& time_s,
                  const std::vector<const std::vector<double>*>& nodes,
                  const std::vector<double>& vctrl, double level_v, double band_v,
                  double from_s, double to_s) {
  if (nodes.size() != ring_nodes) throw Error("hold: expected ten ring nodes");

  // Period from n0
  const auto n0 = edges_between(crossing_times_s(time_s, *nodes[0], level_v, Edge::rise, band_v),
                                from_s, to_s);
  if (n0.size() < 2) throw Error("hold: fewer than 2 rising edges of n0 in the window");
  const double period_s = (n0.back() - n0.front()) / static_cast<double>(n0.size() - 1);

  // Phase order in the first whole period
  bool in_order = true;
  for (std::size_t k = 1; k < ring_nodes; ++k) {
    const auto edges = crossing_times_s(time_s, *nodes[k], level_v, Edge::rise, band_v);
    const auto next = std::upper_bound(edges.begin(), edges.end(), n0[0]);
    if (next == edges.end() || *next > n0[1]) {
      in_order = false;
      continue;
    }
    const double lag = (*next - n0[0]) / (n0[1] - n0[0]);
    if (std::fabs(lag - static_cast<double>(k) / ring_nodes) >= 0.5 / ring_nodes) in_order = false;
  }
  return {1.0 / period_s, mean_between(time_s, vctrl, from_s, to_s), in_order};
}

std::vector<TuningPoint> measure_ramp(const std::vector<double>& time_s,
                                      const std::vector<double>& n0,
                                      const std::vector<double>& vctrl, double level_v,
                                      double band_v, double from_s, double to_s) {
  const auto edges =
      edges_between(crossing_times_s(time_s, n0, level_v, Edge::rise, band_v), from_s, to_s);
  std::vector<TuningPoint> points;
  for (std::size_t k = 1; k < edges.size(); ++k)
    points.push_back({mean_between(time_s, vctrl, edges[k - 1], edges[k]),
                      1.0 / (edges[k] - edges[k - 1])});
  return points;
}

std::vector<TuningPoint> sorted_curve(std::vector<TuningPoint> points, double merge_v) {
  std::vector<TuningPoint> kept;
  for (const auto& point : points) {
    const bool close = std::any_of(kept.begin(), kept.end(), [&](const TuningPoint& other) {
      return std::fabs(other.vctrl_v - point.vctrl_v) < merge_v;
    });
    if (!close) kept.push_back(point);
  }
  std::sort(kept.begin(), kept.end(),
            [](const TuningPoint& a, const TuningPoint& b) { return a.vctrl_v < b.vctrl_v; });
  return kept;
}

double frequency_at(const std::vector<TuningPoint>& curve, double vctrl_v) {
  if (curve.size() < 2) throw Error("curve: fewer than 2 points");
  if (vctrl_v < curve.front().vctrl_v || vctrl_v > curve.back().vctrl_v)
    throw Error("curve: control voltage outside the measured points");
  auto upper = std::upper_bound(curve.begin(), curve.end(), vctrl_v,
                                [](double v, const TuningPoint& p) { return v < p.vctrl_v; });
  if (upper == curve.end()) --upper;
  const auto lower = upper - 1;
  const double fraction = (vctrl_v - lower->vctrl_v) / (upper->vctrl_v - lower->vctrl_v);
  return lower->freq_hz + fraction * (upper->freq_hz - lower->freq_hz);
}

GainRange local_gain_range(const std::vector<TuningPoint>& curve, double min_step_v) {
  GainRange range{INFINITY, -INFINITY};
  for (std::size_t i = 0; i < curve.size(); ++i) {
    std::size_t j = i + 1;
    while (j < curve.size() && curve[j].vctrl_v - curve[i].vctrl_v < min_step_v) ++j;
    if (j == curve.size()) break;
    const double slope =
        (curve[j].freq_hz - curve[i].freq_hz) / (curve[j].vctrl_v - curve[i].vctrl_v);
    range.min_hz_per_v = std::min(range.min_hz_per_v, slope);
    range.max_hz_per_v = std::max(range.max_hz_per_v, slope);
  }
  if (!std::isfinite(range.min_hz_per_v)) throw Error("curve: no two points far enough apart");
  return range;
}

double local_gain_at(const std::vector<TuningPoint>& curve, double vctrl_v, double min_step_v) {
  if (curve.size() < 2) throw Error("curve: fewer than 2 points");
  if (vctrl_v < curve.front().vctrl_v || vctrl_v > curve.back().vctrl_v)
    throw Error("curve: control voltage outside the measured points");

  // Widen the pair around the point until it spans min_step_v
  auto upper = std::upper_bound(curve.begin(), curve.end(), vctrl_v,
                                [](double v, const TuningPoint& p) { return v < p.vctrl_v; });
  if (upper == curve.end()) --upper;
  std::size_t high = static_cast<std::size_t>(upper - curve.begin());
  std::size_t low = high - 1;
  while (curve[high].vctrl_v - curve[low].vctrl_v < min_step_v) {
    const bool can_low = low > 0;
    const bool can_high = high + 1 < curve.size();
    if (!can_low && !can_high) break;
    if (can_low && (!can_high || vctrl_v - curve[low - 1].vctrl_v <=
                                     curve[high + 1].vctrl_v - vctrl_v))
      --low;
    else
      ++high;
  }
  return (curve[high].freq_hz - curve[low].freq_hz) / (curve[high].vctrl_v - curve[low].vctrl_v);
}

std::vector<Reach> per_side_reach(const std::vector<double>& f_bottom_hz,
                                  const std::vector<double>& f_vmid_hz,
                                  const std::vector<double>& f_top_hz, double count_error) {
  const std::size_t bands = f_vmid_hz.size();
  if (bands < 2 || f_bottom_hz.size() != bands || f_top_hz.size() != bands)
    throw Error("reach: need at least 2 bands with bottom, vmid and top");

  // Step from each band to the next slower one
  std::vector<double> step(bands - 1);
  for (std::size_t b = 0; b + 1 < bands; ++b) step[b] = f_vmid_hz[b] / f_vmid_hz[b + 1] - 1;

  // Each side against half the step to the neighbour on that side
  std::vector<Reach> reach;
  for (std::size_t b = 0; b < bands; ++b) {
    const double step_up = b > 0 ? step[b - 1] : step[0];
    const double step_down = b + 1 < bands ? step[b] : step[bands - 2];
    reach.push_back({100 * (f_top_hz[b] / f_vmid_hz[b] - 1),
                     100 * (f_vmid_hz[b] / f_bottom_hz[b] - 1),
                     100 * (step_up / 2 + count_error) + 1,
                     100 * (step_down / 2 + count_error) + 1});
  }
  return reach;
}

Overlap least_overlap(const std::vector<double>& f_bottom_hz, const std::vector<double>& f_top_hz) {
  if (f_bottom_hz.size() < 2 || f_top_hz.size() != f_bottom_hz.size())
    throw Error("overlap: need at least 2 bands with bottom and top");
  Overlap least{INFINITY, -1};
  for (std::size_t b = 0; b + 1 < f_bottom_hz.size(); ++b) {
    const double pct = 100 * (f_top_hz[b + 1] - f_bottom_hz[b]) / f_top_hz[b + 1];
    if (pct < least.pct) least = {pct, static_cast<int>(b)};
  }
  return least;
}

std::vector<int> search_candidates(const std::vector<double>& f_vmid_hz, double target_hz,
                                   double count_error) {
  if (f_vmid_hz.empty()) throw Error("search: no bands");
  for (std::size_t b = 0; b + 1 < f_vmid_hz.size(); ++b)
    if (!(f_vmid_hz[b] > f_vmid_hz[b + 1]))
      throw Error("search: band " + std::to_string(b + 1) + " is not slower than band " +
                  std::to_string(b) + " at vmid");

  // Targets beyond the end bands
  const int last = static_cast<int>(f_vmid_hz.size()) - 1;
  if (target_hz >= f_vmid_hz.front()) return {0};
  if (target_hz <= f_vmid_hz.back()) return {last};

  // The bracketing pair, nearer first
  int faster = 0;
  while (f_vmid_hz[faster + 1] >= target_hz) ++faster;
  const double above = f_vmid_hz[faster] / target_hz - 1;
  const double below = 1 - f_vmid_hz[faster + 1] / target_hz;
  const int nearer = above <= below ? faster : faster + 1;
  const int farther = above <= below ? faster + 1 : faster;
  if (std::fabs(above - below) <= 2 * count_error) return {nearer, farther};
  return {nearer};
}

LoopRange loop_range(std::istream& input, const std::string& source) {
  LoopRange range{INFINITY, -INFINITY, INFINITY, 0};
  const auto rows =
      read_table(input, source, {"ref_mhz", "band", "trim", "crossover_mhz", "phase_margin_deg"});
  for (const auto& fields : rows) {
    const std::string where = source + ": ";
    for (std::size_t k = 0; k < 3; ++k) parse_number(fields[k], source);
    const double crossover = parse_number(fields[3], source);
    const double margin = parse_number(fields[4], source);
    if (!(crossover > 0)) throw Error(where + "crossover '" + fields[3] + "' is not positive");
    range.crossover_min_mhz = std::min(range.crossover_min_mhz, crossover);
    range.crossover_max_mhz = std::max(range.crossover_max_mhz, crossover);
    range.phase_margin_min_deg = std::min(range.phase_margin_min_deg, margin);
    ++range.points;
  }
  return range;
}

namespace {

std::string band_name(int band) { return "band" + std::to_string(band); }

// Control voltage where a rising curve first meets the target
std::optional<double> vctrl_for(const std::vector<TuningPoint>& curve, double target_hz) {
  for (std::size_t k = 1; k < curve.size(); ++k) {
    const TuningPoint& low = curve[k - 1];
    const TuningPoint& high = curve[k];
    if ((low.freq_hz - target_hz) * (high.freq_hz - target_hz) <= 0 && low.freq_hz != high.freq_hz)
      return low.vctrl_v + (target_hz - low.freq_hz) / (high.freq_hz - low.freq_hz) *
                               (high.vctrl_v - low.vctrl_v);
  }
  return std::nullopt;
}

}  // namespace

OscReport analyse_tuning(const Waveform& wave, const std::vector<Segment>& schedule,
                         const OscSettings& settings) {
  constexpr double merge_v = 0.002;
  constexpr double gain_step_v = 0.01;
  const auto& time = wave.time_s();
  std::vector<const std::vector<double>*> nodes;
  for (std::size_t k = 0; k < ring_nodes; ++k)
    nodes.push_back(&wave.column("v(n" + std::to_string(k) + ")"));
  const auto& vctrl = wave.column("v(vctrl)");
  if (schedule.empty()) throw Error("schedule: no windows");

  // Measure every window
  int bands = 0;
  for (const auto& segment : schedule) bands = std::max(bands, segment.band + 1);
  std::vector<std::vector<TuningPoint>> holds(bands), ramps(bands);
  std::vector<std::optional<double>> bottom(bands), top(bands);
  bool start_seen = false, start_ok = true, order_ok = true;
  for (const auto& segment : schedule) {
    const int b = segment.band;
    if (segment.kind == Window::ramp) {
      const auto points = measure_ramp(time, *nodes[0], vctrl, settings.level_v, settings.band_v,
                                       segment.from_s, segment.to_s);
      ramps[b].insert(ramps[b].end(), points.begin(), points.end());
      continue;
    }
    Hold hold{};
    try {
      hold = measure_hold(time, nodes, vctrl, settings.level_v, settings.band_v, segment.from_s,
                          segment.to_s);
    } catch (const Error& failure) {
      std::ostringstream where;
      where << band_name(b) << " window from " << segment.from_s << " s: " << failure.what();
      throw Error(where.str());
    }
    holds[b].push_back({hold.vctrl_v, hold.freq_hz});
    if (segment.kind == Window::start) {
      start_seen = true;
      start_ok = start_ok && hold.in_order;
    } else {
      order_ok = order_ok && hold.in_order;
      (segment.kind == Window::bottom ? bottom : top)[b] = hold.freq_hz;
    }
  }
  if (!start_seen) throw Error("schedule: no start window");

  // Curves and the three points of each band
  OscReport report;
  std::vector<double> f_bottom, f_vmid, f_top;
  for (int b = 0; b < bands; ++b) {
    if (!bottom[b] || !top[b]) throw Error(band_name(b) + ": no bottom or no top window");
    std::vector<TuningPoint> points = holds[b];
    points.insert(points.end(), ramps[b].begin(), ramps[b].end());
    report.curves.push_back(sorted_curve(points, merge_v));
    f_bottom.push_back(*bottom[b]);
    f_top.push_back(*top[b]);
    f_vmid.push_back(frequency_at(report.curves.back(), settings.vmid_v));
  }

  // Range, overlap and reach
  auto& figures = report.figures;
  const auto low = std::min_element(f_bottom.begin(), f_bottom.end());
  const auto high = std::max_element(f_top.begin(), f_top.end());
  figures.emplace_back("start_ok", start_ok ? 1 : 0);
  figures.emplace_back("phase_order_ok", order_ok ? 1 : 0);
  figures.emplace_back("f_low_ghz", *low * 1e-9);
  figures.emplace_back("f_low_band", static_cast<double>(low - f_bottom.begin()));
  figures.emplace_back("f_high_ghz", *high * 1e-9);
  figures.emplace_back("f_high_band", static_cast<double>(high - f_top.begin()));
  const Overlap overlap = least_overlap(f_bottom, f_top);
  figures.emplace_back("overlap_min_pct", overlap.pct);
  figures.emplace_back("overlap_min_band", overlap.faster_band);
  const auto reach = per_side_reach(f_bottom, f_vmid, f_top, settings.count_error);
  double least_margin = INFINITY;
  for (int b = 0; b < bands; ++b) {
    const std::string name = band_name(b);
    const GainRange gain = local_gain_range(report.curves[b], gain_step_v);
    const double up_margin = reach[b].up_pct - reach[b].up_needed_pct;
    const double down_margin = reach[b].down_pct - reach[b].down_needed_pct;
    least_margin = std::min({least_margin, up_margin, down_margin});
    figures.emplace_back(name + "_f_bottom_ghz", f_bottom[b] * 1e-9);
    figures.emplace_back(name + "_f_vmid_ghz", f_vmid[b] * 1e-9);
    figures.emplace_back(name + "_f_top_ghz", f_top[b] * 1e-9);
    figures.emplace_back(name + "_reach_up_pct", reach[b].up_pct);
    figures.emplace_back(name + "_reach_up_margin_pct", up_margin);
    figures.emplace_back(name + "_reach_down_pct", reach[b].down_pct);
    figures.emplace_back(name + "_reach_down_margin_pct", down_margin);
    figures.emplace_back(name + "_kvco_min_ghz_per_v", gain.min_hz_per_v * 1e-9);
    figures.emplace_back(name + "_kvco_max_ghz_per_v", gain.max_hz_per_v * 1e-9);
  }
  figures.emplace_back("reach_margin_min_pct", least_margin);

  // Bands the search can keep, with their lock point
  for (double ref : settings.refs_hz) {
    const double target = settings.ratio * ref;
    for (int band : search_candidates(f_vmid, target, settings.count_error)) {
      Candidate candidate{ref, band, vctrl_for(report.curves[band], target), std::nullopt};
      if (candidate.lock_vctrl_v)
        candidate.gain_hz_per_v = local_gain_at(report.curves[band], *candidate.lock_vctrl_v,
                                                gain_step_v);
      report.candidates.push_back(candidate);
    }
  }
  return report;
}

}  // namespace meas
