// Loop filter: R1 in series with C1, C2 across, preset path to vmid
#include "filter.hpp"

#include <cmath>

namespace nsk {

namespace {

// (exp(lambda t) - 1) / lambda, t at lambda = 0
double phi1(double lambda, double t) {
  const double x = lambda * t;
  if (std::fabs(x) < 1e-12) return t * (1.0 + 0.5 * x);
  return std::expm1(x) / lambda;
}

}  // namespace

LoopFilter::LoopFilter(double r1_ohm, double c1_f, double c2_f)
    : r1_ohm_(r1_ohm), c1_f_(c1_f), c2_f_(c2_f) {
  set_inputs(0.0, 0.0, 0.0);
}

void LoopFilter::set_inputs(double i_cp_a, double g_preset_s, double vmid_v) {
  const double g1 = 1.0 / r1_ohm_;
  a11_ = -(g1 + g_preset_s) / c2_f_;
  a12_ = g1 / c2_f_;
  a21_ = g1 / c1_f_;
  a22_ = -g1 / c1_f_;
  b1_ = (i_cp_a + g_preset_s * vmid_v) / c2_f_;

  // A is similar to a symmetric matrix, so its eigenvalues are real; a12 a21 > 0 keeps them apart
  const double half_trace = 0.5 * (a11_ + a22_);
  const double det = a11_ * a22_ - a12_ * a21_;
  const double root = std::sqrt(half_trace * half_trace - det);
  lambda1_ = half_trace - root;
  lambda2_ = det / lambda1_;  // the small one, free of cancellation
}

LoopFilter::State LoopFilter::after(const State& x0, double dt_s) const {
  // exp(A t) = (e1 (A - l2 I) - e2 (A - l1 I)) / (l1 - l2), and its integral with phi1 for e
  const double e1 = std::exp(lambda1_ * dt_s);
  const double e2 = std::exp(lambda2_ * dt_s);
  const double p1 = phi1(lambda1_, dt_s);
  const double p2 = phi1(lambda2_, dt_s);
  const double gap = lambda1_ - lambda2_;

  auto combine = [&](double k1, double k2, double& m11, double& m12, double& m21, double& m22) {
    m11 = (k1 * (a11_ - lambda2_) - k2 * (a11_ - lambda1_)) / gap;
    m12 = (k1 - k2) * a12_ / gap;
    m21 = (k1 - k2) * a21_ / gap;
    m22 = (k1 * (a22_ - lambda2_) - k2 * (a22_ - lambda1_)) / gap;
  };

  double e11, e12, e21, e22, f11, f12, f21, f22;
  combine(e1, e2, e11, e12, e21, e22);
  combine(p1, p2, f11, f12, f21, f22);
  (void)f12;
  (void)f22;

  State x;
  x.v2_v = e11 * x0.v2_v + e12 * x0.v1_v + f11 * b1_;
  x.v1_v = e21 * x0.v2_v + e22 * x0.v1_v + f21 * b1_;
  return x;
}

}  // namespace nsk
