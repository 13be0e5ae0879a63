// Impulse sensitivity of the ring from charge kicks
#include "isf.hpp"

#include <algorithm>
#include <cmath>

#include "records.hpp"
#include "waveform.hpp"

namespace meas {

namespace {

constexpr double two_pi = 6.283185307179586;

// Solve a dense symmetric system by elimination with partial pivoting
std::vector<double> solve(std::vector<std::vector<double>> matrix, std::vector<double> right) {
  const std::size_t size = right.size();
  for (std::size_t column = 0; column < size; ++column) {
    std::size_t pivot = column;
    for (std::size_t row = column + 1; row < size; ++row)
      if (std::fabs(matrix[row][column]) > std::fabs(matrix[pivot][column])) pivot = row;
    if (!(std::fabs(matrix[pivot][column]) > 1e-9 * std::fabs(matrix[0][0])))
      throw Error("the edge fit is singular: a window holds too few edges");
    std::swap(matrix[pivot], matrix[column]);
    std::swap(right[pivot], right[column]);
    for (std::size_t row = column + 1; row < size; ++row) {
      const double factor = matrix[row][column] / matrix[column][column];
      if (factor == 0.0) continue;
      for (std::size_t k = column; k < size; ++k) matrix[row][k] -= factor * matrix[column][k];
      right[row] -= factor * right[column];
    }
  }
  std::vector<double> result(size);
  for (std::size_t row = size; row-- > 0;) {
    double sum = right[row];
    for (std::size_t k = row + 1; k < size; ++k) sum -= matrix[row][k] * result[k];
    result[row] = sum / matrix[row][row];
  }
  return result;
}

double wrap_phase(double phase) {
  const double wrapped = phase - std::floor(phase);
  return wrapped >= 1.0 ? 0.0 : wrapped;
}

}  // namespace

std::vector<Kick> parse_kicks(std::istream& input, const std::string& source) {
  std::vector<Kick> kicks;
  for (const Record& record : parse_records(input, source)) {
    record.expect({3}, "start_s end_s charge_c");
    const Kick kick{record.number(0), record.number(1), record.number(2)};
    if (!(kick.end_s > kick.start_s)) throw Error(record.where + ": kick ends before it starts");
    if (kick.charge_c == 0.0) throw Error(record.where + ": kick carries no charge");
    if (!kicks.empty() && kick.start_s <= kicks.back().end_s)
      throw Error(record.where + ": kick overlaps the one before");
    kicks.push_back(kick);
  }
  if (kicks.empty()) throw Error(source + ": no kicks");
  return kicks;
}

std::vector<Kick> read_kicks(const std::string& path) { return read_with(path, parse_kicks); }

CycleFunction::CycleFunction(std::vector<Sample> samples) : samples_(std::move(samples)) {
  if (samples_.size() < 2) throw Error("a cycle function needs at least 2 samples");
  for (const auto& sample : samples_) {
    if (!(sample.phase >= 0.0 && sample.phase < 1.0))
      throw Error("phase " + std::to_string(sample.phase) + " lies outside 0 to 1");
    if (!std::isfinite(sample.value)) throw Error("a cycle function value is not finite");
  }
  std::sort(samples_.begin(), samples_.end(),
            [](const Sample& a, const Sample& b) { return a.phase < b.phase; });
  for (std::size_t k = 1; k < samples_.size(); ++k)
    if (!(samples_[k].phase > samples_[k - 1].phase))
      throw Error("two samples share the phase " + std::to_string(samples_[k].phase));
}

double CycleFunction::at(double phase) const {
  const double x = wrap_phase(phase);
  const auto upper = std::upper_bound(samples_.begin(), samples_.end(), x,
                                      [](double value, const Sample& s) { return value < s.phase; });
  // Interpolate across the cycle's end where x lies outside the samples
  const Sample& after = upper == samples_.end() ? samples_.front() : *upper;
  const Sample& before = upper == samples_.begin() ? samples_.back() : *(upper - 1);
  double span = after.phase - before.phase;
  double offset = x - before.phase;
  if (span <= 0.0) span += 1.0;
  if (offset < 0.0) offset += 1.0;
  return before.value + (after.value - before.value) * offset / span;
}

double CycleFunction::mean() const {
  double sum = 0.0;
  for (std::size_t k = 0; k < samples_.size(); ++k) {
    const Sample& a = samples_[k];
    const Sample& b = samples_[(k + 1) % samples_.size()];
    const double span = k + 1 < samples_.size() ? b.phase - a.phase : b.phase + 1.0 - a.phase;
    sum += 0.5 * (a.value + b.value) * span;
  }
  return sum;
}

double CycleFunction::rms() const {
  // Exact mean square of the piecewise-linear function
  double sum = 0.0;
  for (std::size_t k = 0; k < samples_.size(); ++k) {
    const Sample& a = samples_[k];
    const Sample& b = samples_[(k + 1) % samples_.size()];
    const double span = k + 1 < samples_.size() ? b.phase - a.phase : b.phase + 1.0 - a.phase;
    sum += (a.value * a.value + a.value * b.value + b.value * b.value) / 3.0 * span;
  }
  return std::sqrt(sum);
}

IsfMeasurement isf_from_edges(const std::vector<std::vector<double>>& rises_s,
                              const std::vector<Kick>& kicks, double from_s, double settle_s) {
  if (rises_s.empty()) throw Error("no node edges");
  if (kicks.empty()) throw Error("no kicks");
  if (!(settle_s >= 0.0)) throw Error("settling time must not be negative");
  if (!(kicks.front().start_s > from_s)) throw Error("the first kick comes before the fit starts");
  const std::size_t nodes = rises_s.size();
  const std::size_t windows = kicks.size() + 1;

  // Assign each edge to the window between kicks it falls in
  struct Use {
    std::size_t node;
    double cycle;
    std::size_t window;
    double time_ps;
  };
  std::vector<Use> uses;
  std::vector<std::size_t> per_window(windows, 0);
  const double origin_s = from_s;
  for (std::size_t node = 0; node < nodes; ++node) {
    const auto& rises = rises_s[node];
    for (std::size_t k = 1; k < rises.size(); ++k)
      if (!(rises[k] > rises[k - 1])) throw Error("edge times of a node do not increase");
    const auto first = std::lower_bound(rises.begin(), rises.end(), from_s);
    for (auto edge = first; edge != rises.end(); ++edge) {
      const double t = *edge;
      std::size_t window = 0;
      while (window < kicks.size() && t >= kicks[window].start_s) ++window;
      if (window > 0 && t < kicks[window - 1].end_s + settle_s) continue;
      uses.push_back({node, static_cast<double>(edge - first), window, (t - origin_s) * 1e12});
      ++per_window[window];
    }
  }
  for (std::size_t window = 0; window < windows; ++window)
    if (per_window[window] < nodes)
      throw Error("window " + std::to_string(window) + " holds " +
                  std::to_string(per_window[window]) + " edges, fewer than the " +
                  std::to_string(nodes) + " nodes: kicks too close or settling too long");

  // Unknowns: period, one offset a node, one shift a window after the first
  const std::size_t size = 1 + nodes + kicks.size();
  std::vector<std::vector<double>> normal(size, std::vector<double>(size, 0.0));
  std::vector<double> right(size, 0.0);
  std::vector<std::pair<std::size_t, double>> row;
  for (const Use& use : uses) {
    row.clear();
    row.emplace_back(0, use.cycle);
    row.emplace_back(1 + use.node, 1.0);
    if (use.window > 0) row.emplace_back(nodes + use.window, 1.0);
    for (const auto& [i, a] : row) {
      right[i] += a * use.time_ps;
      for (const auto& [j, b] : row) normal[i][j] += a * b;
    }
  }
  const std::vector<double> fit = solve(normal, right);
  const double period_ps = fit[0];
  if (!(period_ps > 0.0)) throw Error("the edge fit gives no positive period");
  auto shift_ps = [&](std::size_t window) { return window == 0 ? 0.0 : fit[nodes + window]; };

  // Check that every edge fits: a lost edge or an unsettled ring shows here
  IsfMeasurement result;
  double square_sum = 0.0;
  result.residual_worst_s = 0.0;
  for (const Use& use : uses) {
    const double model = use.cycle * period_ps + fit[1 + use.node] + shift_ps(use.window);
    const double residual_s = (use.time_ps - model) * 1e-12;
    square_sum += residual_s * residual_s;
    result.residual_worst_s = std::max(result.residual_worst_s, std::fabs(residual_s));
  }
  result.period_s = period_ps * 1e-12;
  result.edges_used = uses.size();
  result.residual_rms_s = std::sqrt(square_sum / static_cast<double>(uses.size()));
  if (result.residual_worst_s > 0.05 * result.period_s)
    throw Error("an edge lies " + std::to_string(result.residual_worst_s * 1e12) +
                " ps off the fit: an edge was lost or the ring had not settled");

  // Each kick's shift and its phase against the first node's rising edge before it
  for (std::size_t k = 0; k < kicks.size(); ++k) {
    const Kick& kick = kicks[k];
    const double centre_ps = (0.5 * (kick.start_s + kick.end_s) - origin_s) * 1e12;
    const double phase = wrap_phase((centre_ps - fit[1] - shift_ps(k)) / period_ps);
    const double delay_ps = shift_ps(k + 1) - shift_ps(k);
    const double shift_rad = -two_pi * delay_ps / period_ps;
    result.points.push_back({phase, shift_rad, shift_rad / kick.charge_c});
  }
  return result;
}

CycleFunction read_isf_table(const std::string& path) {
  const auto records = read_with(path, [](std::istream& input, const std::string& source) {
    return parse_records(input, source, RecordFormat{',', false});
  });
  const std::string header = "phase,shift_rad,isf_rad_per_c";
  if (records.empty() || records.front().fields != std::vector<std::string>{"phase", "shift_rad", "isf_rad_per_c"})
    throw Error(path + ": header must be '" + header + "'");
  std::vector<CycleFunction::Sample> samples;
  for (std::size_t k = 1; k < records.size(); ++k) {
    records[k].expect({3}, "phase,shift_rad,isf_rad_per_c: 3 fields");
    samples.push_back({records[k].number(0), records[k].number(2)});
  }
  return CycleFunction(samples);
}

CycleSnapshot cycle_snapshot(const std::vector<double>& time_s,
                             const std::vector<std::vector<double>>& columns,
                             const std::vector<double>& reference_rises_s, double from_s,
                             std::size_t count) {
  if (count < 2) throw Error("a cycle needs at least 2 points");
  if (columns.empty()) throw Error("no node columns");
  for (const auto& column : columns)
    if (column.size() != time_s.size()) throw Error("time and value differ in length");

  // Take the cycle between two rising edges of the reference node
  const auto first = std::lower_bound(reference_rises_s.begin(), reference_rises_s.end(), from_s);
  if (first == reference_rises_s.end() || first + 1 == reference_rises_s.end())
    throw Error("no whole cycle of the reference node after " + std::to_string(from_s) + " s");
  CycleSnapshot snapshot;
  snapshot.start_s = *first;
  snapshot.period_s = *(first + 1) - *first;

  // Interpolate every node at each phase
  for (std::size_t k = 0; k < count; ++k) {
    const double phase = static_cast<double>(k) / static_cast<double>(count);
    const double t = snapshot.start_s + phase * snapshot.period_s;
    const auto upper = std::upper_bound(time_s.begin(), time_s.end(), t);
    if (upper == time_s.begin() || upper == time_s.end())
      throw Error("the cycle runs past the waveform");
    const std::size_t i = static_cast<std::size_t>(upper - time_s.begin());
    const double fraction = (t - time_s[i - 1]) / (time_s[i] - time_s[i - 1]);
    std::vector<double> row;
    for (const auto& column : columns)
      row.push_back(column[i - 1] + fraction * (column[i] - column[i - 1]));
    snapshot.phases.push_back(phase);
    snapshot.volts.push_back(row);
  }
  return snapshot;
}

}  // namespace meas
