// Loop noise: each source's closed-loop transfer to the output phase, phase noise and integrated jitter
#pragma once

#include <complex>
#include <cstddef>
#include <functional>
#include <vector>

#include "pllmodel.hpp"

namespace nsk {

// The linear loop at a lock point, with the numbers that give its crossover and phase margin
struct LockPoint {
  double ref_hz = 0;
  double out_hz = 0;           // N times the reference
  double icp_a = 0;            // mean of Iup and Idn at the lock vctrl
  double kvco_hz_per_v = 0;    // local slope of the band's table there
  double r1_ohm = 0;
  double c1_f = 0;
  double c2_f = 0;
};

LockPoint lock_point(const Tables& tables, double ref_mhz, unsigned band, unsigned trim);

// Each source to the output's excess phase, in rad per unit of the source
struct Transfers {
  std::complex<double> osc;       // rad/rad, the oscillator's own phase: 1/(1 + G)
  std::complex<double> current;   // rad/A, a current into vctrl: Z (2 pi Kvco / s) / (1 + G)
  std::complex<double> filter;    // rad/V, a voltage in series with R1: H_R1 (2 pi Kvco / s) / (1 + G)
  std::complex<double> detector;  // rad/rad, the reference's phase at the detector: N G / (1 + G)
};

Transfers transfers(const LockPoint& point, double freq_hz);

// One-sided PSD of the output's excess phase from each source, rad^2/Hz
struct PhaseNoise {
  double freq_hz = 0;
  double osc_thermal = 0;
  double osc_flicker = 0;
  double pump = 0;
  double bias = 0;
  double filter = 0;
  double detector = 0;
  double divider = 0;
  double osc() const { return osc_thermal + osc_flicker; }
  double total() const { return osc() + pump + bias + filter + detector + divider; }
};

// The pump's and bias's table is taken at one trim; at a lock point whose mean pump current differs, both
// scale by the square of the currents' ratio (their noise reaches vctrl through the pump's mirrors)
double pump_noise_scale(const LoopNoiseTable& loop, const LockPoint& point);

// Throws TableError when the folder had no noise tables
PhaseNoise phase_noise(const Tables& tables, const LockPoint& point, double freq_hz);

// rms of the output's excess time over a band, by source
struct Jitter {
  double total_ps = 0;
  double osc_ps = 0;
  double pump_ps = 0;
  double bias_ps = 0;
  double filter_ps = 0;
  double detector_ps = 0;
  double divider_ps = 0;
};

// The specification's band
constexpr double jitter_low_hz = 10e3;
constexpr double jitter_high_hz = 125e6;

Jitter integrated_jitter(const Tables& tables, const LockPoint& point, double low_hz = jitter_low_hz,
                         double high_hz = jitter_high_hz);

// Integral of a density over frequency: trapezoids on a log grid of points_per_decade
double integrate_log(const std::function<double(double)>& density, double low_hz, double high_hz,
                     int points_per_decade = 200);

// Index of the largest total; throws on an empty list
std::size_t worst_jitter(const std::vector<Jitter>& jitters);

}  // namespace nsk
