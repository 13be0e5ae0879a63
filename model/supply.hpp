// Supply transfer: a tone on vdd through the ring's rail, its pushing and the loop to the output's timing
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

#include "noise.hpp"

namespace nsk {

// The tone the figures are per, and the grid they are taken on
constexpr double supply_tone_v = 1e-3;
constexpr double supply_low_hz = 100e3;
constexpr double supply_high_hz = 1e9;
constexpr int supply_points_per_decade = 100;

// 100 kHz to 1 GHz at 100 points a decade, both ends on it
std::vector<double> supply_grid();

// Without the loop: peak output time per mV peak of the tone, |K_push H| 1 mV / (2 pi f f0), in ps
double open_supply_ps_per_mv(double push_hz_per_v, std::complex<double> rail, double freq_hz, double out_hz);

// In lock: the same through E = 1 / (1 + G) of the lock point, in ps
double supply_ps_per_mv(const LockPoint& point, double push_hz_per_v, std::complex<double> rail, double freq_hz);

// One lock point over the grid: with the ring on vring (H from the supply table) and on vdd (H = 1)
struct SupplyCurve {
  PushPoint push;
  double lock_vctrl_v = 0;                // the linear loop's, where G is taken
  std::vector<double> freq_hz;
  std::vector<double> vring_ps_per_mv;
  std::vector<double> vdd_ps_per_mv;
  std::size_t worst = 0;                  // index of the largest vring figure
  std::size_t worst_vdd = 0;              // index of the largest vdd figure
};

// The push file's vctrl must be the linear loop's lock vctrl within this, or the file is another table's
constexpr double push_vctrl_agreement_v = 2e-3;

// Throws when the folder had no supply table, the band can't reach 16 times the reference, the push file's
// vctrl is not the lock point's, a frequency lies outside the table, or a figure is not finite
SupplyCurve supply_curve(const Tables& tables, const PushPoint& push);

// Index of the curve with the largest vring figure; throws on an empty list
std::size_t worst_supply(const std::vector<SupplyCurve>& curves);

}  // namespace nsk
