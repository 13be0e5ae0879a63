// Phase rotator measurements
#include "rotator.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "power.hpp"
#include "waveform.hpp"

namespace meas {

namespace {

constexpr long codes_a_period = 160;

// Latest edge at or before t, or NaN
double latest_at_or_before(const std::vector<double>& edges, double t) {
  const auto it = std::upper_bound(edges.begin(), edges.end(), t);
  return it == edges.begin() ? NAN : *(it - 1);
}

// First edge at or after t and before until, or NaN
double first_in(const std::vector<double>& edges, double t, double until) {
  const auto it = std::lower_bound(edges.begin(), edges.end(), t);
  return (it == edges.end() || *it >= until) ? NAN : *it;
}

}  // namespace

RotatorSweep measure_rotator_sweep(const std::vector<std::vector<double>>& ring_rises_s,
                                   const std::vector<std::vector<double>>& out_rises_s,
                                   const std::vector<RotatorUpdate>& updates, long first_code,
                                   long last_code, double settle_s, double period_s) {
  if (ring_rises_s.size() != out_rises_s.size() || out_rises_s.empty())
    throw Error("as many ring nodes as outputs, and at least one");
  if (!(period_s > 0.0)) throw Error("period must be positive");
  const long count = ((last_code - first_code) % codes_a_period + codes_a_period) % codes_a_period + 1;
  if (count < 3) throw Error("a sweep of at least three codes");

  // Find the updates that run through the sweep's codes, one up each
  std::size_t first = updates.size();
  for (std::size_t u = 0; u + count <= updates.size() && first == updates.size(); ++u) {
    bool run = true;
    for (long k = 0; k < count && run; ++k)
      run = updates[u + k].code == (first_code + k) % codes_a_period;
    if (run) first = u;
  }
  if (first == updates.size())
    throw Error("no run of updates through codes " + std::to_string(first_code) + " to " +
                std::to_string(last_code));
  for (std::size_t u = 1; u < updates.size(); ++u)
    if (!(updates[u].word_s > updates[u - 1].word_s)) throw Error("update times do not increase");

  RotatorSweep sweep;
  sweep.first_update = first;
  const double step = period_s / codes_a_period;
  bool any = false;
  for (std::size_t j = 0; j < out_rises_s.size(); ++j) {
    std::vector<double> position;
    for (long k = 0; k < count; ++k) {
      const std::size_t u = first + static_cast<std::size_t>(k);
      const double until = u + 1 < updates.size() ? updates[u + 1].word_s : INFINITY;
      const double edge = first_in(out_rises_s[j], updates[u].word_s + settle_s, until);
      const double ring = std::isnan(edge) ? NAN : latest_at_or_before(ring_rises_s[j], edge);
      if (std::isnan(ring)) break;
      double p = edge - ring;
      if (!position.empty()) p += period_s * std::round((position.back() - p) / period_s);
      position.push_back(p);
    }
    if (static_cast<long>(position.size()) != count) continue;
    sweep.clean.push_back(j);

    // Steps against a share of the period, and the line of that slope through the positions' mean
    double offset = 0.0;
    for (long k = 0; k < count; ++k) offset += position[k] - k * step;
    offset /= static_cast<double>(count);
    double dnl = 0.0, inl = 0.0;
    long dnl_code = first_code;
    for (long k = 0; k < count; ++k) {
      inl = std::max(inl, std::fabs(position[k] - k * step - offset));
      if (k > 0 && std::fabs(position[k] - position[k - 1] - step) > dnl) {
        dnl = std::fabs(position[k] - position[k - 1] - step);
        dnl_code = (first_code + k) % codes_a_period;
      }
    }
    if (!any || dnl > sweep.dnl_s) {
      sweep.dnl_s = dnl;
      sweep.worst_output = j;
      sweep.worst_code = dnl_code;
      sweep.positions_s = position;
    }
    sweep.inl_s = std::max(sweep.inl_s, inl);
    any = true;
  }
  if (!any) throw Error("no output has an edge clear of the word changes at every code of the sweep");
  return sweep;
}

RotatorGlitch measure_rotator_glitch(const std::vector<std::vector<double>>& out_rises_s,
                                     const std::vector<std::vector<double>>& out_falls_s, double from_s,
                                     double to_s, double period_s) {
  if (out_rises_s.size() != out_falls_s.size() || out_rises_s.empty())
    throw Error("rising and falling edges of the same outputs");
  RotatorGlitch glitch;
  glitch.least_pulse_s = INFINITY;
  for (std::size_t j = 0; j < out_rises_s.size(); ++j) {
    std::vector<std::pair<double, bool>> edges;
    for (double t : out_rises_s[j])
      if (t >= from_s && t <= to_s) edges.push_back({t, true});
    for (double t : out_falls_s[j])
      if (t >= from_s && t <= to_s) edges.push_back({t, false});
    std::sort(edges.begin(), edges.end());
    if (edges.size() < 4) throw Error("output " + std::to_string(j) + " has under four edges in the ramp");
    for (std::size_t k = 1; k < edges.size(); ++k) {
      if (edges[k].second == edges[k - 1].second)
        throw Error("output " + std::to_string(j) + " has two like edges in a row at " +
                    std::to_string(edges[k].first) + " s");
      glitch.least_pulse_s = std::min(glitch.least_pulse_s, edges[k].first - edges[k - 1].first);
      if (k >= 2) {
        const double error = std::fabs(edges[k].first - edges[k - 2].first - period_s);
        if (!edges[k].second) {
          glitch.worst_fall_period_error_s = std::max(glitch.worst_fall_period_error_s, error);
        } else if (error > glitch.worst_period_error_s) {
          glitch.worst_period_error_s = error;
          glitch.worst_output = j;
          glitch.worst_at_s = edges[k].first;
        }
      }
    }
  }
  return glitch;
}

double edge_charge_c(const std::vector<double>& time_s, const std::vector<double>& current_a,
                     const std::vector<double>& rises_s, double at_s, double half_window_s) {
  const double edge = first_in(rises_s, at_s, INFINITY);
  if (std::isnan(edge)) throw Error("no rising edge after " + std::to_string(at_s) + " s");
  if (edge - half_window_s < time_s.front() || edge + half_window_s > time_s.back())
    throw Error("the window around the edge at " + std::to_string(edge) + " s leaves the wave");
  return integral(time_s, current_a, edge - half_window_s, edge + half_window_s);
}

}  // namespace meas
