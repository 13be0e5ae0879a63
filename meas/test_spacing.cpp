// Multiphase spacing tests
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "spacing.hpp"
#include "test.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

// Ten phases of a 250 ps period, phase k at k/10 of the cycle plus its offset
std::vector<std::vector<double>> ring_edges(std::size_t cycles, const std::vector<double>& offsets_s) {
  std::vector<std::vector<double>> rises(10);
  for (std::size_t c = 0; c < cycles; ++c)
    for (std::size_t k = 0; k < 10; ++k)
      rises[k].push_back(1 * ns + c * 250 * ps + k * 25 * ps + (k < offsets_s.size() ? offsets_s[k] : 0.0));
  return rises;
}

const test::Register known("spacing: one phase late by 2 ps", [] {
  // Phase 3 late: spacing 2 grows, spacing 3 shrinks, both by 2 ps
  const auto spacing = meas::measure_spacing(ring_edges(8, {0, 0, 0, 2 * ps}), 1 * ns, 6);
  check_near(spacing.period_s, 250 * ps, 1e-6 * ps, "period");
  check_near(spacing.spacing_s[2], 27 * ps, 1e-6 * ps, "spacing 2");
  check_near(spacing.spacing_s[3], 23 * ps, 1e-6 * ps, "spacing 3");
  check_near(spacing.spacing_s[9], 25 * ps, 1e-6 * ps, "spacing 9 wraps to the next phase-0 edge");
  check_near(std::fabs(spacing.worst_error_s), 2 * ps, 1e-6 * ps, "worst error");
  check_near(spacing.first_edge_s, 1 * ns, 1e-6 * ps, "first edge");
  check_near(spacing.last_edge_s, 1 * ns + 6 * 250 * ps, 1e-6 * ps, "last edge");
});

const test::Register worst_either_order("spacing: the larger error wins in either order", [] {
  // 1 ps early at phase 5 (spacing 5 grows 1 ps) and 3 ps late at phase 7 (spacing 7 shrinks 3 ps)
  auto spacing = meas::measure_spacing(ring_edges(4, {0, 0, 0, 0, 0, -1 * ps, 0, 3 * ps}), 0, 3);
  check(spacing.worst_pair == 7, "worst pair 7, got " + std::to_string(spacing.worst_pair));
  check_near(spacing.worst_error_s, -3 * ps, 1e-6 * ps, "signed worst, shrunk");
  spacing = meas::measure_spacing(ring_edges(4, {0, 0, 0, 0, 0, -3 * ps, 0, 1 * ps}), 0, 3);
  check(spacing.worst_pair == 4, "worst pair 4, got " + std::to_string(spacing.worst_pair));
  check_near(spacing.worst_error_s, -3 * ps, 1e-6 * ps, "signed worst, phase 5 early");
});

const test::Register own_period("spacing: judged against the run's own period", [] {
  // A 260 ps ring with even phases has no error, not 1 ps a spacing against 250 ps
  std::vector<std::vector<double>> rises(10);
  for (std::size_t c = 0; c < 5; ++c)
    for (std::size_t k = 0; k < 10; ++k) rises[k].push_back(c * 260 * ps + k * 26 * ps);
  const auto spacing = meas::measure_spacing(rises, 0, 4);
  check_near(spacing.period_s, 260 * ps, 1e-6 * ps, "period");
  check_near(spacing.worst_error_s, 0, 1e-6 * ps, "no error");
});

const test::Register averaged("spacing: cycles averaged, starting at from", [] {
  // Phase 1 alternates 1 ps late and on time: the mean over two cycles is 0.5 ps
  auto rises = ring_edges(6, {});
  for (std::size_t c = 0; c < 6; c += 2) rises[1][c] += 1 * ps;
  const auto spacing = meas::measure_spacing(rises, 1 * ns + 1 * ps, 2);
  check_near(spacing.first_edge_s, 1 * ns + 250 * ps, 1e-6 * ps, "starts at the next phase-0 edge");
  check_near(spacing.spacing_s[0], 25.5 * ps, 1e-6 * ps, "mean of 26 and 25 ps");
});

const test::Register garbled("spacing: swapped, missing or doubled phases fail", [] {
  auto swapped = ring_edges(5, {});
  std::swap(swapped[3], swapped[4]);
  check_throws([&] { meas::measure_spacing(swapped, 0, 3); }, "phases 3 and 4 swapped");
  auto missing = ring_edges(5, {});
  missing[6].erase(missing[6].begin() + 1);
  check_throws([&] { meas::measure_spacing(missing, 0, 3); }, "phase 6 misses a cycle");
  auto doubled = ring_edges(5, {});
  doubled[2].insert(doubled[2].begin() + 2, doubled[2][1] + 100 * ps);
  check_throws([&] { meas::measure_spacing(doubled, 0, 3); }, "phase 2 rises twice");
  check_throws([&] { meas::measure_spacing(ring_edges(3, {}), 0, 3); }, "too few cycles");
  check_throws([&] { meas::measure_spacing(ring_edges(5, {}), 0, 0); }, "no cycle asked");
});

std::vector<meas::SpacingRow> table(const std::string& text) {
  std::istringstream input(text);
  return meas::parse_spacing_table(input, "table");
}

const test::Register stats("spacing-stats: worst, sigma and the stage between two tables", [] {
  // Three seeds of three phases at 75 ps: worst error 2 ps at seed 7, pair 1
  const auto rows = table(
      "seed,period_ps,spacing0_ps,spacing1_ps,spacing2_ps\n"
      "5,75,25,25,25\n"
      "7,75,24,27,24\n"
      "9,78,26,26,26\n");
  const auto result = meas::spacing_stats(rows);
  check_near(result.worst_error_ps, 2, 1e-9, "worst");
  check(result.worst_seed == 7 && result.worst_pair == 1, "worst at seed 7 pair 1");
  check_near(result.sigma_ps[1], 1, 1e-9, "sigma of pair 1: 25, 27, 26");
  check_near(result.sigma_ps[0], 1, 1e-9, "sigma of pair 0: 25, 24, 26");
  check_near(result.mean_error_ps[1], (0 + 2 + 0) / 3.0, 1e-9, "mean error of pair 1");
  // Same rows reversed: the same worst
  const auto reversed = meas::spacing_stats(table(
      "seed,period_ps,spacing0_ps,spacing1_ps,spacing2_ps\n9,78,26,26,26\n7,75,24,27,24\n5,75,25,25,25\n"));
  check(reversed.worst_seed == 7 && reversed.worst_pair == 1, "reversed: worst at seed 7 pair 1");
  // Inner table one ps off on pair 0 of seed 7 only: the stage's sigma there is that of 0, 1, 0
  const auto inner = table(
      "seed,period_ps,spacing0_ps,spacing1_ps,spacing2_ps\n"
      "9,78,26,26,26\n7,75,23,27,24\n5,75,25,25,25\n");
  const auto stage = meas::difference_sigma_ps(rows, inner);
  check_near(stage[0], std::sqrt(1.0 / 3.0), 1e-9, "stage sigma of pair 0");
  check_near(stage[1], 0, 1e-9, "stage sigma of pair 1");
});

const test::Register bad_tables("spacing-stats: garbled or mismatched tables fail", [] {
  const std::string head = "seed,period_ps,spacing0_ps,spacing1_ps,spacing2_ps\n";
  check_throws([&] { table(head + "1,75,25,25\n2,75,25,25,25\n"); }, "short row");
  check_throws([&] { table(head + "1,75,25,x,25\n2,75,25,25,25\n"); }, "field not a number");
  check_throws([&] { table(head + "1,75,25,25,25\n"); }, "one row");
  check_throws([&] { table("seed,period_ps,spacing1_ps,spacing0_ps,spacing2_ps\n1,75,25,25,25\n2,75,25,25,25\n"); },
               "columns swapped");
  check_throws([&] { table(""); }, "empty");
  const auto rows = table(head + "1,75,25,25,25\n2,75,25,25,25\n");
  const auto other = table(head + "1,75,25,25,25\n3,75,25,25,25\n");
  check_throws([&] { meas::difference_sigma_ps(rows, other); }, "seed missing from the inner table");
});

}  // namespace
