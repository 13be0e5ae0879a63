// Linear loop: open-loop gain at a lock point, crossover and phase margin
#include <cmath>
#include <complex>

#include "pllmodel.hpp"

namespace nsk {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double divide_ratio = 16.0;

}  // namespace

double lock_vctrl_v(const Tables& tables, unsigned band, double ref_mhz) {
  const MonotoneCurve& curve = tables.osc.freq_ghz.at(band);
  const double target_ghz = divide_ratio * ref_mhz * 1e-3;
  double low = curve.x_front();
  double high = curve.x_back();
  if (target_ghz < curve(low) || target_ghz > curve(high)) {
    throw std::range_error("band " + std::to_string(band) + " does not reach " + std::to_string(target_ghz) +
                           " GHz inside its table");
  }
  // Bisection on the monotone curve
  for (int iteration = 0; iteration < 100 && high - low > 1e-12; ++iteration) {
    const double mid = 0.5 * (low + high);
    if (curve(mid) < target_ghz) low = mid; else high = mid;
  }
  return 0.5 * (low + high);
}

// G(s) = Icp Z(s) Kvco / (N s) exp(-s T/2), Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
std::complex<double> open_loop_gain(const Blocks& blocks, double icp_a, double kvco_hz_per_v, double ref_hz,
                                    double omega_rad_s) {
  const std::complex<double> s(0.0, omega_rad_s);
  const double c_total_f = blocks.c1_f + blocks.c2_f;
  const double tau_zero_s = blocks.r1_ohm * blocks.c1_f;
  const double tau_pole_s = blocks.r1_ohm * blocks.c1_f * blocks.c2_f / c_total_f;
  const std::complex<double> z_ohm = (1.0 + s * tau_zero_s) / (s * c_total_f * (1.0 + s * tau_pole_s));
  const double lag_s = 0.5 / ref_hz;
  return icp_a * z_ohm * kvco_hz_per_v / (divide_ratio * s) * std::exp(-s * lag_s);
}

void crossover(const Blocks& blocks, double icp_a, double kvco_hz_per_v, double ref_hz, double& crossover_hz,
               double& margin_deg) {
  // |G| falls monotonically with frequency: bisect on log(omega)
  double low = std::log(2 * pi * 1e3);
  double high = std::log(2 * pi * 1e11);
  auto magnitude = [&](double log_omega) {
    return std::abs(open_loop_gain(blocks, icp_a, kvco_hz_per_v, ref_hz, std::exp(log_omega)));
  };
  if (magnitude(low) < 1.0 || magnitude(high) > 1.0) throw std::range_error("no crossover between 1 kHz and 100 GHz");
  for (int iteration = 0; iteration < 200 && high - low > 1e-13; ++iteration) {
    const double mid = 0.5 * (low + high);
    if (magnitude(mid) > 1.0) low = mid; else high = mid;
  }
  const double omega = std::exp(0.5 * (low + high));
  crossover_hz = omega / (2 * pi);

  // Margin from the phase terms, unwrapped: two integrators, the zero, the pole and the lag
  const double c_total_f = blocks.c1_f + blocks.c2_f;
  const double tau_zero_s = blocks.r1_ohm * blocks.c1_f;
  const double tau_pole_s = blocks.r1_ohm * blocks.c1_f * blocks.c2_f / c_total_f;
  const double margin_rad = std::atan(omega * tau_zero_s) - std::atan(omega * tau_pole_s) - omega * 0.5 / ref_hz;
  margin_deg = margin_rad * 180.0 / pi;
}

LoopGain loop_gain(const Tables& tables, double ref_mhz, unsigned band, unsigned trim) {
  LoopGain gain;
  gain.lock_vctrl_v = lock_vctrl_v(tables, band, ref_mhz);
  gain.kvco_ghz_per_v = tables.osc.slope_ghz_per_v(band, gain.lock_vctrl_v);
  const double icp_a =
      0.5 * (tables.pump.iup_a(trim, gain.lock_vctrl_v) + tables.pump.idn_a(trim, gain.lock_vctrl_v));
  gain.icp_ua = icp_a * 1e6;
  double crossover_hz = 0;
  crossover(tables.blocks, icp_a, gain.kvco_ghz_per_v * 1e9, ref_mhz * 1e6, crossover_hz, gain.phase_margin_deg);
  gain.crossover_mhz = crossover_hz * 1e-6;
  return gain;
}

}  // namespace nsk
