// Monotone cubic interpolation (Fritsch and Carlson)
#pragma once

#include <vector>

namespace nsk {

// A curve y(x) through measured points, x strictly increasing. Between points a cubic Hermite piece whose
// end slopes are limited so that the curve never overshoots the data (design review, R8). Outside the
// points the curve continues along its end slope.
class MonotoneCurve {
 public:
  MonotoneCurve() = default;
  MonotoneCurve(std::vector<double> x, std::vector<double> y);

  double operator()(double x) const;
  double slope(double x) const;
  double x_front() const { return x_.front(); }
  double x_back() const { return x_.back(); }
  std::size_t size() const { return x_.size(); }
  bool empty() const { return x_.empty(); }
  const std::vector<double>& xs() const { return x_; }
  const std::vector<double>& ys() const { return y_; }

 private:
  std::size_t piece(double x) const;
  std::vector<double> x_;
  std::vector<double> y_;
  std::vector<double> m_;  // slope at each point
};

// A spectrum against frequency through measured points, frequency strictly increasing and positive, values
// not negative. Between points it is a straight line on log-log axes (a power law), or a straight line on
// linear axes where either end is zero. Outside the points it throws: no noise is made up beyond the table.
class LogLogCurve {
 public:
  LogLogCurve() = default;
  LogLogCurve(std::vector<double> freq_hz, std::vector<double> value);

  double operator()(double freq_hz) const;
  double front() const { return freq_.front(); }
  double back() const { return freq_.back(); }
  std::size_t size() const { return freq_.size(); }
  bool empty() const { return freq_.empty(); }

 private:
  std::vector<double> freq_;
  std::vector<double> value_;
};

}  // namespace nsk
