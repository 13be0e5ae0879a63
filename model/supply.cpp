// Supply transfer: the rail's transfer, the ring's pushing and the loop's error transfer to the output's timing
#include "supply.hpp"

#include <cmath>
#include <sstream>
#include <stdexcept>

namespace nsk {

namespace {

constexpr double pi = 3.14159265358979323846;

}  // namespace

std::vector<double> supply_grid() {
  const int intervals =
      static_cast<int>(std::lround(std::log10(supply_high_hz / supply_low_hz) * supply_points_per_decade));
  std::vector<double> grid(intervals + 1);
  for (int k = 0; k <= intervals; ++k) {
    grid[k] = supply_low_hz * std::pow(supply_high_hz / supply_low_hz, double(k) / intervals);
  }
  grid.front() = supply_low_hz;
  grid.back() = supply_high_hz;
  return grid;
}

// t = |K_push H| 1 mV / (2 pi f f0): the tone moves the ring's frequency by K_push H 1 mV, which integrates to
// a phase of that over f, and the phase is time at the output over 2 pi f0
double open_supply_ps_per_mv(double push_hz_per_v, std::complex<double> rail, double freq_hz, double out_hz) {
  const double time_s = std::abs(push_hz_per_v * rail) * supply_tone_v / (2 * pi * freq_hz * out_hz);
  return time_s * 1e12;
}

// The loop takes the ring's phase through E = 1 / (1 + G), G the linear loop's open-loop gain
double supply_ps_per_mv(const LockPoint& point, double push_hz_per_v, std::complex<double> rail, double freq_hz) {
  Blocks filter;
  filter.r1_ohm = point.r1_ohm;
  filter.c1_f = point.c1_f;
  filter.c2_f = point.c2_f;
  const std::complex<double> gain =
      open_loop_gain(filter, point.icp_a, point.kvco_hz_per_v, point.ref_hz, 2 * pi * freq_hz);
  const std::complex<double> error = 1.0 / (1.0 + gain);
  return open_supply_ps_per_mv(push_hz_per_v, rail * error, freq_hz, point.out_hz);
}

SupplyCurve supply_curve(const Tables& tables, const PushPoint& push) {
  if (!tables.supply) throw TableError("no supply.csv in the table folder");
  std::ostringstream at;
  at << "lock point at " << push.ref_mhz << " MHz, band " << push.band << ", trim " << push.trim;

  // The linear loop at the lock point, as loop_gain takes it; a band that can't reach 16 times the reference throws
  SupplyCurve curve;
  curve.push = push;
  curve.lock_vctrl_v = lock_vctrl_v(tables, push.band, push.ref_mhz);
  const LockPoint point = lock_point(tables, push.ref_mhz, push.band, push.trim);

  // The pushing must have been measured at that point
  if (!(std::fabs(push.vctrl_v - curve.lock_vctrl_v) <= push_vctrl_agreement_v)) {
    std::ostringstream message;
    message << at.str() << ": pushing measured at " << push.vctrl_v << " V, the linear loop locks at "
            << curve.lock_vctrl_v << " V";
    throw std::runtime_error(message.str());
  }

  // Each frequency on the grid with the ring on vring and on vdd
  const double push_hz_per_v = push.push_ghz_per_v * 1e9;
  curve.freq_hz = supply_grid();
  for (double f : curve.freq_hz) {
    const double vring = supply_ps_per_mv(point, push_hz_per_v, tables.supply->transfer_at(f), f);
    const double vdd = supply_ps_per_mv(point, push_hz_per_v, 1.0, f);
    if (!std::isfinite(vring) || !std::isfinite(vdd)) {
      std::ostringstream message;
      message << at.str() << ": a figure that is not finite at " << f << " Hz";
      throw std::runtime_error(message.str());
    }
    curve.vring_ps_per_mv.push_back(vring);
    curve.vdd_ps_per_mv.push_back(vdd);
    if (vring > curve.vring_ps_per_mv[curve.worst]) curve.worst = curve.vring_ps_per_mv.size() - 1;
    if (vdd > curve.vdd_ps_per_mv[curve.worst_vdd]) curve.worst_vdd = curve.vdd_ps_per_mv.size() - 1;
  }
  return curve;
}

std::size_t worst_supply(const std::vector<SupplyCurve>& curves) {
  if (curves.empty()) throw std::invalid_argument("no lock point");
  std::size_t worst = 0;
  for (std::size_t k = 1; k < curves.size(); ++k) {
    if (curves[k].vring_ps_per_mv[curves[k].worst] > curves[worst].vring_ps_per_mv[curves[worst].worst]) worst = k;
  }
  return worst;
}

}  // namespace nsk
