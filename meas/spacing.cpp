// Multiphase spacing
#include "spacing.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "table.hpp"
#include "waveform.hpp"

namespace meas {

Spacing measure_spacing(const std::vector<std::vector<double>>& rises_s, double from_s,
                        std::size_t cycles) {
  const std::size_t phases = rises_s.size();
  if (phases < 3) throw Error("spacing needs at least 3 phases");
  if (cycles < 1) throw Error("spacing needs at least 1 cycle");

  // Find the phase-0 edges that bound the cycles
  const auto& zero = rises_s.front();
  const auto begin = std::lower_bound(zero.begin(), zero.end(), from_s);
  const auto first = static_cast<std::size_t>(begin - zero.begin());
  if (zero.size() < first + cycles + 1)
    throw Error("phase 0 has " + std::to_string(zero.size() - first) + " edges after the start, " +
                std::to_string(cycles + 1) + " needed");

  // Place every phase's edge in each cycle and add up the spacings
  std::vector<double> sum(phases, 0.0);
  for (std::size_t c = 0; c < cycles; ++c) {
    const double open = zero[first + c];
    const double close = zero[first + c + 1];
    std::vector<double> edge(phases + 1);
    edge[0] = open;
    edge[phases] = close;
    for (std::size_t k = 1; k < phases; ++k) {
      const auto& rises = rises_s[k];
      const auto lo = std::upper_bound(rises.begin(), rises.end(), open);
      const auto hi = std::lower_bound(rises.begin(), rises.end(), close);
      if (hi - lo != 1)
        throw Error("phase " + std::to_string(k) + " rises " + std::to_string(hi - lo) +
                    " times in the phase-0 cycle from " + std::to_string(open * 1e9) + " ns");
      edge[k] = *lo;
      if (!(edge[k] > edge[k - 1]))
        throw Error("phase " + std::to_string(k) + " rises before phase " + std::to_string(k - 1) +
                    " in the phase-0 cycle from " + std::to_string(open * 1e9) + " ns");
    }
    for (std::size_t k = 0; k < phases; ++k) sum[k] += edge[k + 1] - edge[k];
  }

  // Average and judge against a share of the period
  Spacing result;
  result.first_edge_s = zero[first];
  result.last_edge_s = zero[first + cycles];
  result.period_s = (result.last_edge_s - result.first_edge_s) / static_cast<double>(cycles);
  const double share = result.period_s / static_cast<double>(phases);
  for (std::size_t k = 0; k < phases; ++k) {
    result.spacing_s.push_back(sum[k] / static_cast<double>(cycles));
    const double error = result.spacing_s[k] - share;
    if (k == 0 || std::fabs(error) > std::fabs(result.worst_error_s)) {
      result.worst_error_s = error;
      result.worst_pair = k;
    }
  }
  return result;
}

std::vector<SpacingRow> parse_spacing_table(std::istream& input, const std::string& source) {
  std::string line;
  if (!std::getline(input, line)) throw Error(source + ": empty table");
  const auto header = split_fields(line);
  if (header.size() < 5 || header[0] != "seed" || header[1] != "period_ps")
    throw Error(source + ": header must start 'seed,period_ps' and name at least 3 spacings");
  for (std::size_t k = 2; k < header.size(); ++k)
    if (header[k] != "spacing" + std::to_string(k - 2) + "_ps")
      throw Error(source + ": column " + std::to_string(k + 1) + " is '" + header[k] + "', expected spacing" +
                  std::to_string(k - 2) + "_ps");
  std::vector<SpacingRow> rows;
  std::size_t number = 1;
  while (std::getline(input, line)) {
    ++number;
    if (line.empty()) continue;
    const auto fields = split_fields(line);
    const std::string where = source + ":" + std::to_string(number);
    if (fields.size() != header.size())
      throw Error(where + ": " + std::to_string(fields.size()) + " fields, header has " +
                  std::to_string(header.size()));
    SpacingRow row;
    const double seed = parse_number(fields[0], where);
    if (seed != std::floor(seed)) throw Error(where + ": seed '" + fields[0] + "' is not whole");
    row.seed = static_cast<long>(seed);
    row.period_ps = parse_number(fields[1], where);
    if (!(row.period_ps > 0)) throw Error(where + ": period is not positive");
    for (std::size_t k = 2; k < fields.size(); ++k) row.spacing_ps.push_back(parse_number(fields[k], where));
    rows.push_back(row);
  }
  if (rows.size() < 2) throw Error(source + ": fewer than 2 rows");
  return rows;
}

std::vector<SpacingRow> read_spacing_table(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw Error("cannot open '" + path + "'");
  return parse_spacing_table(file, path);
}

SpacingStats spacing_stats(const std::vector<SpacingRow>& rows) {
  if (rows.size() < 2) throw Error("spacing statistics need at least 2 rows");
  const std::size_t phases = rows.front().spacing_ps.size();
  SpacingStats stats;
  stats.mean_error_ps.assign(phases, 0.0);
  bool first = true;
  std::vector<std::vector<double>> columns(phases);
  for (const auto& row : rows) {
    if (row.spacing_ps.size() != phases) throw Error("rows of unequal width");
    const double share = row.period_ps / static_cast<double>(phases);
    for (std::size_t k = 0; k < phases; ++k) {
      const double error = row.spacing_ps[k] - share;
      stats.mean_error_ps[k] += error / static_cast<double>(rows.size());
      columns[k].push_back(row.spacing_ps[k]);
      if (first || std::fabs(error) > stats.worst_error_ps) {
        stats.worst_error_ps = std::fabs(error);
        stats.worst_seed = row.seed;
        stats.worst_pair = k;
        first = false;
      }
    }
  }
  double sum_square = 0.0;
  for (std::size_t k = 0; k < phases; ++k) {
    stats.sigma_ps.push_back(sample_sigma(columns[k]));
    stats.sigma_max_ps = std::max(stats.sigma_max_ps, stats.sigma_ps[k]);
    sum_square += stats.sigma_ps[k] * stats.sigma_ps[k];
  }
  stats.sigma_rms_ps = std::sqrt(sum_square / static_cast<double>(phases));
  return stats;
}

std::vector<double> difference_sigma_ps(const std::vector<SpacingRow>& outer,
                                        const std::vector<SpacingRow>& inner) {
  std::map<long, const SpacingRow*> by_seed;
  for (const auto& row : inner)
    if (!by_seed.emplace(row.seed, &row).second)
      throw Error("seed " + std::to_string(row.seed) + " twice in the inner table");
  if (outer.empty()) throw Error("empty outer table");
  const std::size_t phases = outer.front().spacing_ps.size();
  std::vector<std::vector<double>> columns(phases);
  for (const auto& row : outer) {
    const auto match = by_seed.find(row.seed);
    if (match == by_seed.end()) throw Error("seed " + std::to_string(row.seed) + " missing from the inner table");
    if (row.spacing_ps.size() != phases || match->second->spacing_ps.size() != phases)
      throw Error("tables of unequal width");
    for (std::size_t k = 0; k < phases; ++k)
      columns[k].push_back(row.spacing_ps[k] - match->second->spacing_ps[k]);
  }
  if (outer.size() != inner.size()) throw Error("the tables hold different seeds");
  if (outer.size() < 2) throw Error("difference sigma needs at least 2 seeds");
  std::vector<double> sigma;
  for (const auto& column : columns) sigma.push_back(sample_sigma(column));
  return sigma;
}

}  // namespace meas
