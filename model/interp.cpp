// Monotone cubic interpolation (Fritsch and Carlson)
#include "interp.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace nsk {

MonotoneCurve::MonotoneCurve(std::vector<double> x, std::vector<double> y)
    : x_(std::move(x)), y_(std::move(y)) {
  const std::size_t n = x_.size();
  if (n < 2 || y_.size() != n) throw std::invalid_argument("a curve needs two or more points");
  for (std::size_t i = 1; i < n; ++i) {
    if (!(x_[i] > x_[i - 1])) throw std::invalid_argument("curve points not strictly increasing");
  }

  // Secant slope of each interval
  std::vector<double> delta(n - 1);
  for (std::size_t i = 0; i + 1 < n; ++i) delta[i] = (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);

  // Start from the mean of the neighbouring secants, one-sided at the ends
  m_.assign(n, 0.0);
  m_[0] = delta[0];
  m_[n - 1] = delta[n - 2];
  for (std::size_t i = 1; i + 1 < n; ++i) {
    m_[i] = (delta[i - 1] * delta[i] <= 0.0) ? 0.0 : 0.5 * (delta[i - 1] + delta[i]);
  }

  // Limit the slopes inside the monotone region
  for (std::size_t i = 0; i + 1 < n; ++i) {
    if (delta[i] == 0.0) {
      m_[i] = 0.0;
      m_[i + 1] = 0.0;
      continue;
    }
    const double alpha = m_[i] / delta[i];
    const double beta = m_[i + 1] / delta[i];
    if (alpha < 0.0) m_[i] = 0.0;
    if (beta < 0.0) m_[i + 1] = 0.0;
    const double radius = std::hypot(alpha, beta);
    if (radius > 3.0) {
      const double tau = 3.0 / radius;
      m_[i] = tau * alpha * delta[i];
      m_[i + 1] = tau * beta * delta[i];
    }
  }
}

std::size_t MonotoneCurve::piece(double x) const {
  const auto upper = std::upper_bound(x_.begin(), x_.end(), x);
  std::size_t i = static_cast<std::size_t>(upper - x_.begin());
  if (i == 0) return 0;
  return std::min(i - 1, x_.size() - 2);
}

double MonotoneCurve::operator()(double x) const {
  // Continue straight along the end slopes
  if (x <= x_.front()) return y_.front() + m_.front() * (x - x_.front());
  if (x >= x_.back()) return y_.back() + m_.back() * (x - x_.back());

  const std::size_t i = piece(x);
  const double h = x_[i + 1] - x_[i];
  const double t = (x - x_[i]) / h;
  const double t2 = t * t;
  const double t3 = t2 * t;
  const double h00 = 2 * t3 - 3 * t2 + 1;
  const double h10 = t3 - 2 * t2 + t;
  const double h01 = -2 * t3 + 3 * t2;
  const double h11 = t3 - t2;
  return h00 * y_[i] + h10 * h * m_[i] + h01 * y_[i + 1] + h11 * h * m_[i + 1];
}

double MonotoneCurve::slope(double x) const {
  if (x <= x_.front()) return m_.front();
  if (x >= x_.back()) return m_.back();

  const std::size_t i = piece(x);
  const double h = x_[i + 1] - x_[i];
  const double t = (x - x_[i]) / h;
  const double t2 = t * t;
  const double d00 = 6 * t2 - 6 * t;
  const double d10 = 3 * t2 - 4 * t + 1;
  const double d01 = -6 * t2 + 6 * t;
  const double d11 = 3 * t2 - 2 * t;
  return (d00 * y_[i] + d01 * y_[i + 1]) / h + d10 * m_[i] + d11 * m_[i + 1];
}

LogLogCurve::LogLogCurve(std::vector<double> freq_hz, std::vector<double> value)
    : freq_(std::move(freq_hz)), value_(std::move(value)) {
  const std::size_t n = freq_.size();
  if (n < 2 || value_.size() != n) throw std::invalid_argument("a spectrum needs two or more points");
  for (std::size_t i = 0; i < n; ++i) {
    if (!(freq_[i] > 0) || (i > 0 && !(freq_[i] > freq_[i - 1]))) {
      throw std::invalid_argument("spectrum frequencies not positive and strictly increasing");
    }
    if (!(value_[i] >= 0) || !std::isfinite(value_[i])) throw std::invalid_argument("spectrum value negative");
  }
}

double LogLogCurve::operator()(double freq_hz) const {
  // Allow rounding at the ends, nothing more
  const double slack = 1e-9;
  if (!(freq_hz >= freq_.front() * (1 - slack)) || !(freq_hz <= freq_.back() * (1 + slack))) {
    throw std::out_of_range("frequency " + std::to_string(freq_hz) + " Hz outside the spectrum's table");
  }
  const double f = std::fmin(std::fmax(freq_hz, freq_.front()), freq_.back());
  const auto upper = std::upper_bound(freq_.begin(), freq_.end(), f);
  std::size_t i = static_cast<std::size_t>(upper - freq_.begin());
  i = i == 0 ? 0 : std::min(i - 1, freq_.size() - 2);

  const double y0 = value_[i];
  const double y1 = value_[i + 1];
  if (y0 == 0 || y1 == 0) return y0 + (y1 - y0) * (f - freq_[i]) / (freq_[i + 1] - freq_[i]);
  const double t = std::log(f / freq_[i]) / std::log(freq_[i + 1] / freq_[i]);
  return y0 * std::pow(y1 / y0, t);
}

}  // namespace nsk
