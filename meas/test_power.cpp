// Average power tests
#include "power.hpp"
#include "test.hpp"
#include "test_signals.hpp"

namespace {

using test::check_near;
using test::check_throws;

constexpr double ns = 1e-9;

const test::Register constant_current("power: constant current and its sign", [] {
  const auto time = test::uniform_time(1 * ns, 0.01 * ns);
  const std::vector<double> delivered(time.size(), -2e-3);
  const std::vector<double> absorbed(time.size(), 2e-3);
  check_near(meas::average_power_w(time, delivered, 0.7, 0, 1 * ns), 1.4e-3, 1e-12,
             "delivered 2 mA at 0.7 V");
  check_near(meas::average_power_w(time, delivered, 0.7, 0, 0.5 * ns), 1.4e-3, 1e-12,
             "half window");
  check_near(meas::average_power_w(time, absorbed, 0.7, 0, 1 * ns), -1.4e-3, 1e-12,
             "absorbed current is negative power");
});

const test::Register ramp_current("power: ramp current off the samples", [] {
  const auto time = test::uniform_time(1 * ns, 0.1 * ns);
  std::vector<double> current;
  for (double t : time) current.push_back(-1e-3 - 1e-3 * t / ns);
  check_near(meas::average_power_w(time, current, 0.7, 0, 1 * ns), 1.05e-3, 1e-12, "whole run");
  check_near(meas::average_power_w(time, current, 0.7, 0.25 * ns, 0.55 * ns), 0.98e-3, 1e-12,
             "window between samples");
  check_near(meas::average_power_w(time, current, 0.7, 0.31 * ns, 0.33 * ns), 0.924e-3, 1e-12,
             "window inside one interval");
});

const test::Register bad_window("power: bad window fails", [] {
  const auto time = test::uniform_time(1 * ns, 0.1 * ns);
  const std::vector<double> current(time.size(), -1e-3);
  check_throws([&] { meas::average_power_w(time, current, 0.7, 0.5 * ns, 0.5 * ns); }, "empty");
  check_throws([&] { meas::average_power_w(time, current, 0.7, 0.6 * ns, 0.5 * ns); }, "reversed");
  check_throws([&] { meas::average_power_w(time, current, 0.7, 0.5 * ns, 1.5 * ns); }, "past end");
});

}  // namespace
