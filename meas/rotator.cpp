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
// An update's read edge comes from 7/8 of a period after its word change: the run's ring period may differ from
// the period the line timing was laid out with by a few hundredths of a ps a cycle, so an edge a whole period
// after the change may come a hair before it, and its next one a hair after the next line change
constexpr double read_after = 0.875;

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

RotatorWalk measure_rotator_walk(const std::vector<std::vector<double>>& ring_rises_s,
                                 const std::vector<std::vector<double>>& out_rises_s,
                                 const std::vector<RotatorUpdate>& updates, double period_s) {
  if (ring_rises_s.size() != out_rises_s.size() || out_rises_s.empty())
    throw Error("as many ring nodes as outputs, and at least one");
  if (!(period_s > 0.0)) throw Error("period must be positive");
  if (updates.size() < 3) throw Error("a walk of at least three updates");
  for (std::size_t u = 0; u < updates.size(); ++u) {
    if (u > 0 && !(updates[u].word_s > updates[u - 1].word_s)) throw Error("update times do not increase");
    // two periods, less a thousandth of one for the times' rounding
    if (!(updates[u].next_s >= updates[u].word_s + 1.999 * period_s))
      throw Error("update " + std::to_string(u) + " is held under two periods before the next line change");
  }

  RotatorWalk walk;
  walk.walk_code.push_back(updates.front().code);
  for (std::size_t u = 1; u < updates.size(); ++u) {
    const long move = ((updates[u].code - updates[u - 1].code) % codes_a_period + codes_a_period) % codes_a_period;
    if (move != 0 && move != 1 && move != codes_a_period - 1)
      throw Error("update " + std::to_string(u) + " moves the code by more than one step");
    const long signed_move = move == 1 ? 1 : move == 0 ? 0 : -1;
    walk.walk_code.push_back(walk.walk_code.back() + signed_move);
    if (signed_move != 0) ++walk.moving_updates; else ++walk.holds;
  }
  if (walk.moving_updates < 2) throw Error("a walk with fewer than two moving updates");

  const double step = period_s / codes_a_period;
  bool first_output = true;
  for (std::size_t j = 0; j < out_rises_s.size(); ++j) {
    std::vector<double> position;
    for (std::size_t u = 0; u < updates.size(); ++u) {
      const double edge = first_in(out_rises_s[j], updates[u].word_s + read_after * period_s, updates[u].next_s);
      if (std::isnan(edge))
        throw Error("output " + std::to_string(j) + " has no rising edge at update " + std::to_string(u) +
                    " (code " + std::to_string(updates[u].code) +
                    ") between 7/8 of a period after its word change and the next line change");
      const double ring = latest_at_or_before(ring_rises_s[j], edge);
      if (std::isnan(ring)) throw Error("output " + std::to_string(j) + " has no ring edge before its edge");
      double p = edge - ring;
      if (u > 0) {
        const double expected = position.back() + static_cast<double>(walk.walk_code[u] - walk.walk_code[u - 1]) * step;
        p += period_s * std::round((expected - p) / period_s);
      }
      position.push_back(p);
    }

    // Step error over the moving updates, in the walk's direction
    double offset = 0.0;
    for (std::size_t u = 1; u < updates.size(); ++u) {
      const long move = walk.walk_code[u] - walk.walk_code[u - 1];
      if (move == 0) continue;
      offset += position[u] - static_cast<double>(walk.walk_code[u]) * step;
      const double error = std::fabs((position[u] - position[u - 1]) * static_cast<double>(move) - step);
      if (first_output || error > walk.dnl_s) {
        walk.dnl_s = error;
        walk.dnl_output = j;
        walk.dnl_update = u;
      }
      first_output = false;
    }
    offset /= static_cast<double>(walk.moving_updates);
    for (std::size_t u = 1; u < updates.size(); ++u) {
      if (walk.walk_code[u] == walk.walk_code[u - 1]) continue;
      const double deviation = std::fabs(position[u] - static_cast<double>(walk.walk_code[u]) * step - offset);
      if (deviation > walk.inl_s) {
        walk.inl_s = deviation;
        walk.inl_output = j;
        walk.inl_update = u;
      }
    }

    // Spread of the positions at each code over its visits
    for (std::size_t u = 0; u < updates.size(); ++u) {
      double low = position[u], high = position[u];
      std::size_t visits = 0;
      for (std::size_t v = 0; v < updates.size(); ++v) {
        if (walk.walk_code[v] != walk.walk_code[u]) continue;
        low = std::min(low, position[v]);
        high = std::max(high, position[v]);
        ++visits;
      }
      if (high - low > walk.spread_s) {
        walk.spread_s = high - low;
        walk.spread_output = j;
        walk.spread_code = updates[u].code;
        walk.spread_visits = visits;
      }
    }
    walk.positions_s.push_back(position);
  }
  walk.outputs_read = walk.positions_s.size();
  return walk;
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
