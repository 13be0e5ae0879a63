// Phase modulation of a clock by a tone: the edges' peak time deviation at the tone's frequency
#include "tone.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <string>

#include "waveform.hpp"

namespace meas {
namespace {

constexpr double two_pi = 6.283185307179586;
constexpr std::size_t unknowns = 4;
// a tone period holds at least this many edges, or the sinusoid is not told from the line
constexpr std::size_t least_edges_per_period = 4;
// an edge this far off the fit, in clock periods, is a lost edge or a clock still settling
constexpr double worst_off_periods = 0.1;

using Row = std::array<double, unknowns>;

// Solve the normal equations by Gaussian elimination with partial pivoting
Row solve(std::array<Row, unknowns> matrix, Row right) {
  for (std::size_t col = 0; col < unknowns; ++col) {
    std::size_t pivot = col;
    for (std::size_t row = col + 1; row < unknowns; ++row)
      if (std::fabs(matrix[row][col]) > std::fabs(matrix[pivot][col])) pivot = row;
    if (!(std::fabs(matrix[pivot][col]) > 0.0)) throw Error("tone fit: the edges do not fix a line and a sinusoid");
    std::swap(matrix[col], matrix[pivot]);
    std::swap(right[col], right[pivot]);
    for (std::size_t row = col + 1; row < unknowns; ++row) {
      const double factor = matrix[row][col] / matrix[col][col];
      for (std::size_t k = col; k < unknowns; ++k) matrix[row][k] -= factor * matrix[col][k];
      right[row] -= factor * right[col];
    }
  }
  Row solution{};
  for (std::size_t col = unknowns; col-- > 0;) {
    double sum = right[col];
    for (std::size_t k = col + 1; k < unknowns; ++k) sum -= matrix[col][k] * solution[k];
    solution[col] = sum / matrix[col][col];
  }
  return solution;
}

}  // namespace

ToneFit fit_tone(const std::vector<double>& rises_s, double freq_hz, double from_s, std::size_t periods) {
  if (!(freq_hz > 0.0) || !std::isfinite(freq_hz)) throw Error("tone frequency must be positive");
  if (periods == 0) throw Error("the tone fit needs at least one whole tone period");
  if (!std::isfinite(from_s)) throw Error("the tone fit's start is not a number");
  for (std::size_t k = 1; k < rises_s.size(); ++k)
    if (!(rises_s[k] > rises_s[k - 1])) throw Error("edge times do not increase");
  const double to_s = from_s + static_cast<double>(periods) / freq_hz;

  // Take the edges inside the tone's periods
  const auto first = std::lower_bound(rises_s.begin(), rises_s.end(), from_s);
  const auto last = std::upper_bound(rises_s.begin(), rises_s.end(), to_s);
  const std::vector<double> edges(first, last);
  if (edges.size() < least_edges_per_period * periods || edges.size() < unknowns + 2)
    throw Error("fewer than " + std::to_string(least_edges_per_period) + " edges a tone period (" +
                std::to_string(edges.size()) + " edges in " + std::to_string(periods) + " periods)");
  const double rough_period_s = (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);
  if (edges.front() - from_s > rough_period_s || to_s - edges.back() > rough_period_s)
    throw Error("the edges do not cover the tone's periods (a clock that stopped, or a run that ended early)");

  // Accumulate the normal equations, times taken from the start
  const double omega = two_pi * freq_hz;
  std::array<Row, unknowns> matrix{};
  Row right{};
  const auto basis = [&](std::size_t k) {
    const double phase = omega * (edges[k] - from_s);
    return Row{1.0, static_cast<double>(k), std::cos(phase), std::sin(phase)};
  };
  for (std::size_t k = 0; k < edges.size(); ++k) {
    const Row row = basis(k);
    for (std::size_t i = 0; i < unknowns; ++i) {
      for (std::size_t j = 0; j < unknowns; ++j) matrix[i][j] += row[i] * row[j];
      right[i] += row[i] * (edges[k] - from_s);
    }
  }
  const Row fit = solve(matrix, right);

  // Judge what the fit leaves
  ToneFit tone;
  tone.period_s = fit[1];
  if (!(tone.period_s > 0.0)) throw Error("tone fit: the mean period is not positive");
  double sum_square = 0.0, worst = 0.0;
  for (std::size_t k = 0; k < edges.size(); ++k) {
    const Row row = basis(k);
    double model = 0.0;
    for (std::size_t i = 0; i < unknowns; ++i) model += fit[i] * row[i];
    const double left = edges[k] - from_s - model;
    sum_square += left * left;
    worst = std::max(worst, std::fabs(left));
  }
  if (worst > worst_off_periods * tone.period_s)
    throw Error("an edge lies more than a tenth of a period off the fit (a lost edge, or a clock still settling)");
  tone.peak_s = std::hypot(fit[2], fit[3]);
  tone.phase_rad = std::atan2(fit[3], fit[2]);
  tone.rms_s = std::sqrt(sum_square / static_cast<double>(edges.size()));
  tone.edges = edges.size();
  return tone;
}

}  // namespace meas
