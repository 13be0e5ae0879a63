// Tests: monotone interpolation
#include <cmath>

#include "interp.hpp"
#include "test.hpp"

namespace {

using test::check;
using test::check_near;

// An S-shaped tuning curve like a footer turning on across the window
double s_curve_ghz(double v) { return 4.0 * (1.0 + 0.12 * std::tanh((v - 0.36) / 0.08)); }

test::Register through_points("interp: passes through every point", [] {
  const nsk::MonotoneCurve curve({0.2, 0.3, 0.4, 0.5}, {3.0, 3.5, 4.4, 4.6});
  check_near(curve(0.2), 3.0, 1e-12, "first point");
  check_near(curve(0.3), 3.5, 1e-12, "second point");
  check_near(curve(0.5), 4.6, 1e-12, "last point");
});

test::Register straight_line("interp: a straight line stays straight, slope exact", [] {
  const nsk::MonotoneCurve curve({0.2, 0.25, 0.4, 0.5}, {3.0, 3.1, 3.4, 3.6});
  check_near(curve(0.33), 3.26, 1e-12, "value");
  check_near(curve.slope(0.33), 2.0, 1e-9, "slope");
  check_near(curve(0.1), 2.8, 1e-12, "extended below");
});

test::Register no_overshoot("interp: no overshoot across a step", [] {
  const nsk::MonotoneCurve curve({0.0, 1.0, 2.0, 3.0, 4.0}, {0.0, 0.0, 1.0, 1.0, 1.0});
  for (double x = 0.0; x <= 4.0; x += 0.01) {
    check(curve(x) >= -1e-12 && curve(x) <= 1.0 + 1e-12, "inside the data's range at " + std::to_string(x));
    check(curve.slope(x) >= -1e-12, "never falling at " + std::to_string(x));
  }
});

// Design review R8: nine points of a band, a point between them held out, within 0.5 %
test::Register held_out("interp: held-out point of a synthetic S-curve within 0.5 %", [] {
  std::vector<double> x, y;
  for (int k = 0; k <= 8; ++k) {
    x.push_back(0.2 + k * 0.0375);
    y.push_back(s_curve_ghz(x.back()));
  }
  const nsk::MonotoneCurve curve(x, y);
  double worst = 0;
  for (int k = 0; k < 8; ++k) {
    const double v = x[k] + 0.5 * 0.0375;
    worst = std::fmax(worst, std::fabs(curve(v) / s_curve_ghz(v) - 1.0));
  }
  check(worst < 0.005, "worst held-out error " + std::to_string(worst * 100) + " %");

  // The slope at the steepest point against the curve's own
  const double exact = 4.0 * 0.12 / 0.08;
  check_near(curve.slope(0.36), exact, 0.05 * exact, "local slope at the centre");
});

test::Register unordered("interp: points out of order are refused", [] {
  test::check_throws([] { nsk::MonotoneCurve({0.2, 0.2, 0.4}, {1, 2, 3}); }, "repeated x");
  test::check_throws([] { nsk::MonotoneCurve({0.2}, {1}); }, "one point");
});

}  // namespace
