// Crossing and period tests
#include <cmath>

#include "edges.hpp"
#include "test.hpp"
#include "test_signals.hpp"

namespace {

using meas::Edge;
using test::check;
using test::check_near;
using test::check_throws;

constexpr double ps = 1e-12;
const double pi = std::acos(-1.0);

const test::Register sine_edges("edges: sine crossings and period", [] {
  const double period = 250 * ps;
  const double delay = 37 * ps;
  const auto time = test::uniform_time(2500 * ps, 1 * ps);
  std::vector<double> value;
  for (double t : time) value.push_back(0.35 + 0.35 * std::sin(2 * pi * (t - delay) / period));

  const auto rises = meas::crossing_times_s(time, value, 0.35, Edge::rise, 0.02);
  const auto falls = meas::crossing_times_s(time, value, 0.35, Edge::fall, 0.02);
  check(rises.size() == 10, "10 rising crossings, got " + std::to_string(rises.size()));
  check(falls.size() == 10, "10 falling crossings, got " + std::to_string(falls.size()));
  for (std::size_t n = 0; n < rises.size(); ++n) {
    check_near(rises[n], delay + n * period, 0.01 * ps, "rise " + std::to_string(n));
    check_near(falls[n], delay + (n + 0.5) * period, 0.01 * ps, "fall " + std::to_string(n));
  }
  check_near(meas::mean_period_s(rises, 0), period, 0.001 * ps, "mean period");
  check_near(meas::mean_period_s(falls, 4), period, 0.001 * ps, "mean period of last 4");
});

const test::Register square_edges("edges: square wave off the sample grid", [] {
  const double period = 1000 * ps;
  const auto rises_expected = test::regular_edges(103.4 * ps, period, 8);
  const auto clock = test::clock_wave(rises_expected, 300 * ps, 10 * ps, 0.7);
  const auto time = test::uniform_time(8200 * ps, 1 * ps);
  const auto value = test::sample(clock, time);

  const auto rises = meas::crossing_times_s(time, value, 0.35, Edge::rise, 0.02);
  const auto falls = meas::crossing_times_s(time, value, 0.35, Edge::fall, 0.02);
  check(rises.size() == 8 && falls.size() == 8, "8 edges of each kind");
  for (std::size_t n = 0; n < 8; ++n) {
    check_near(rises[n], rises_expected[n], 1e-6 * ps, "rise " + std::to_string(n));
    check_near(falls[n], rises_expected[n] + 300 * ps, 1e-6 * ps, "fall " + std::to_string(n));
  }
  check_near(meas::mean_period_s(rises, 0), period, 1e-6 * ps, "period");
});

const test::Register hysteresis("edges: noise near the level counts once", [] {
  // Ramp 0 to 0.7 V over 100 ps with 10 mV of alternating noise
  const auto time = test::uniform_time(200 * ps, 1 * ps);
  std::vector<double> value;
  for (std::size_t k = 0; k < time.size(); ++k) {
    const double ramp = std::clamp((time[k] - 50 * ps) / (100 * ps), 0.0, 1.0) * 0.7;
    value.push_back(ramp + (k % 2 == 0 ? 0.01 : -0.01));
  }

  const auto rises = meas::crossing_times_s(time, value, 0.35, Edge::rise, 0.03);
  const auto falls = meas::crossing_times_s(time, value, 0.35, Edge::fall, 0.03);
  check(rises.size() == 1, "one rise with band, got " + std::to_string(rises.size()));
  check(falls.empty(), "no fall with band, got " + std::to_string(falls.size()));
  check_near(rises[0], 100 * ps, 2 * ps, "rise near the ramp's middle");

  const auto raw = meas::crossing_times_s(time, value, 0.35, Edge::rise, 0.0);
  check(raw.size() > 1, "noise gives several rises without band");
});

const test::Register start_inside_band("edges: a start inside the band is no edge", [] {
  const std::vector<double> time{0, 1 * ps, 2 * ps, 3 * ps, 4 * ps, 5 * ps};
  const std::vector<double> value{0.34, 0.5, 0.0, 0.0, 0.7, 0.7};
  const auto rises = meas::crossing_times_s(time, value, 0.35, Edge::rise, 0.02);
  check(rises.size() == 1, "only the armed rise counts");
  check_near(rises[0], 3.5 * ps, 1e-9 * ps, "armed rise time");
});

const test::Register period_window("period: last N edges", [] {
  const std::vector<double> edges{0, 100 * ps, 250 * ps, 450 * ps};
  check_near(meas::mean_period_s(edges, 2), 200 * ps, 1e-9 * ps, "last 2");
  check_near(meas::mean_period_s(edges, 3), 175 * ps, 1e-9 * ps, "last 3");
  check_near(meas::mean_period_s(edges, 0), 150 * ps, 1e-9 * ps, "all edges");
  check_throws([&] { meas::mean_period_s(edges, 1); }, "one edge");
  check_throws([&] { meas::mean_period_s(edges, 5); }, "more edges than found");
});

const test::Register edge_names("edges: edge names", [] {
  check(meas::parse_edge("rise") == Edge::rise, "rise");
  check(meas::parse_edge("fall") == Edge::fall, "fall");
  check_throws([] { meas::parse_edge("up"); }, "unknown edge");
  check_throws([] { meas::crossing_times_s({0, 1}, {0, 1}, 0.5, Edge::rise, -0.1); },
               "negative band");
});

}  // namespace
