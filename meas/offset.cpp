// Static phase error of detector and pump from the net charge of a reference cycle
#include "offset.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>

#include "edges.hpp"
#include "phase.hpp"
#include "power.hpp"
#include "table.hpp"
#include "waveform.hpp"

namespace meas {

std::vector<CycleCharge> cycle_charges(const std::vector<double>& time_s,
                                       const std::vector<double>& reference,
                                       const std::vector<double>& feedback,
                                       const std::vector<double>& current_a, double level,
                                       double band, double from_s, std::size_t cycles) {
  if (cycles < 1) throw Error("the charge needs at least 1 cycle");
  const auto ref_edges = crossing_times_s(time_s, reference, level, Edge::rise, band);
  const auto fb_edges = crossing_times_s(time_s, feedback, level, Edge::rise, band);
  if (ref_edges.size() < 2) throw Error("the reference needs at least 2 rising edges for its period");
  const double period_s = median_period_s(ref_edges);
  const auto begin = std::lower_bound(ref_edges.begin(), ref_edges.end(), from_s);
  const auto first = static_cast<std::size_t>(begin - ref_edges.begin());
  if (ref_edges.size() < first + cycles)
    throw Error("the reference has " + std::to_string(ref_edges.size() - first) + " rising edges after " +
                std::to_string(from_s * 1e9) + " ns, " + std::to_string(cycles) + " needed");
  if (ref_edges[first] - 0.25 * period_s < time_s.front() ||
      ref_edges[first + cycles - 1] + 0.75 * period_s > time_s.back())
    throw Error("the waveform does not hold a quarter period before the cycles' reference edges and three "
                "quarters after them");

  std::vector<CycleCharge> result;
  for (std::size_t c = first; c < first + cycles; ++c) {
    const double edge = ref_edges[c];
    // The nearest fb edge; it must belong to this cycle
    const auto later = std::lower_bound(fb_edges.begin(), fb_edges.end(), edge);
    double offset = period_s;
    if (later != fb_edges.end()) offset = *later - edge;
    if (later != fb_edges.begin() && std::fabs(*(later - 1) - edge) < std::fabs(offset))
      offset = *(later - 1) - edge;
    if (!(std::fabs(offset) < 0.25 * period_s))
      throw Error("no fb edge within a quarter period of the reference edge at " +
                  std::to_string(edge * 1e9) + " ns");
    CycleCharge cycle;
    cycle.reference_s = edge;
    cycle.offset_s = offset;
    cycle.charge_c = integral(time_s, current_a, edge - 0.25 * period_s, edge + 0.75 * period_s);
    result.push_back(cycle);
  }
  return result;
}

std::vector<OffsetPoint> pattern_points(const std::vector<CycleCharge>& cycles, std::size_t pattern) {
  if (pattern < 2) throw Error("a pattern needs at least 2 offsets");
  if (cycles.size() < pattern)
    throw Error(std::to_string(cycles.size()) + " cycles for a pattern of " + std::to_string(pattern));
  std::vector<OffsetPoint> points(pattern);
  std::vector<std::size_t> count(pattern, 0);
  for (std::size_t k = 0; k < cycles.size(); ++k) {
    points[k % pattern].offset_s += cycles[k].offset_s;
    points[k % pattern].charge_c += cycles[k].charge_c;
    ++count[k % pattern];
  }
  for (std::size_t p = 0; p < pattern; ++p) {
    points[p].offset_s /= static_cast<double>(count[p]);
    points[p].charge_c /= static_cast<double>(count[p]);
  }
  std::sort(points.begin(), points.end(),
            [](const OffsetPoint& a, const OffsetPoint& b) { return a.offset_s < b.offset_s; });
  return points;
}

std::optional<ZeroCharge> zero_charge(const std::vector<OffsetPoint>& points) {
  for (std::size_t k = 1; k < points.size(); ++k) {
    const auto& a = points[k - 1];
    const auto& b = points[k];
    if (!(b.offset_s > a.offset_s)) continue;
    const double slope = (b.charge_c - a.charge_c) / (b.offset_s - a.offset_s);
    if (!(slope > 0) || a.charge_c > 0 || b.charge_c < 0) continue;
    return ZeroCharge{a.offset_s - a.charge_c / slope, slope};
  }
  return std::nullopt;
}

std::vector<SeedError> read_seed_errors(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw Error("cannot open '" + path + "'");
  std::string line;
  if (!std::getline(file, line) || line != "seed,error_ps")
    throw Error(path + ": header must be 'seed,error_ps'");
  std::vector<SeedError> errors;
  std::size_t number = 1;
  while (std::getline(file, line)) {
    ++number;
    if (line.empty()) continue;
    const std::string where = path + ":" + std::to_string(number);
    const auto fields = split_fields(line);
    if (fields.size() != 2) throw Error(where + ": " + std::to_string(fields.size()) + " fields, 2 expected");
    const double seed = parse_number(fields[0], where);
    if (seed != std::floor(seed)) throw Error(where + ": seed '" + fields[0] + "' is not whole");
    errors.push_back({static_cast<int>(seed), parse_number(fields[1], where)});
  }
  return errors;
}

OffsetStats offset_stats(const std::vector<SeedError>& errors) {
  if (errors.size() < 2) throw Error("offset statistics need at least 2 seeds");
  OffsetStats stats;
  stats.seeds = errors.size();
  std::vector<double> values;
  for (const auto& entry : errors) {
    values.push_back(entry.error_ps);
    stats.mean_ps += entry.error_ps / static_cast<double>(errors.size());
    if (values.size() == 1 || std::fabs(entry.error_ps) > stats.worst_ps) {
      stats.worst_ps = std::fabs(entry.error_ps);
      stats.worst_seed = entry.seed;
    }
  }
  stats.sigma_ps = sample_sigma(values);
  std::vector<SeedError> sorted(errors);
  std::sort(sorted.begin(), sorted.end(),
            [](const SeedError& a, const SeedError& b) { return a.error_ps < b.error_ps; });
  stats.median_seed = sorted[(sorted.size() - 1) / 2].seed;
  stats.best_seed = std::min_element(errors.begin(), errors.end(), [](const SeedError& a, const SeedError& b) {
                      return std::fabs(a.error_ps) < std::fabs(b.error_ps);
                    })->seed;
  return stats;
}

}  // namespace meas
