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

}  // namespace nsk
