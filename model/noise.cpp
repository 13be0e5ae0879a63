// Loop noise: closed-loop transfers, output phase noise by source, integrated jitter
#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace nsk {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double divide_ratio = 16.0;

// Log grid from low to high, both ends on it
std::vector<double> log_grid(double low_hz, double high_hz, int points_per_decade) {
  if (!(low_hz > 0) || !(high_hz > low_hz) || points_per_decade < 1) {
    throw std::invalid_argument("integration band or grid out of range");
  }
  const int intervals = std::max(1, static_cast<int>(std::ceil(std::log10(high_hz / low_hz) * points_per_decade)));
  std::vector<double> grid(intervals + 1);
  for (int k = 0; k <= intervals; ++k) grid[k] = low_hz * std::pow(high_hz / low_hz, double(k) / intervals);
  grid.back() = high_hz;
  return grid;
}

// Trapezoids of S(f) f over ln f: exact for a density that falls as 1/f between points
double trapezoid_log(const std::vector<double>& grid, const std::vector<double>& density) {
  double sum = 0;
  for (std::size_t k = 0; k + 1 < grid.size(); ++k) {
    const double step = std::log(grid[k + 1] / grid[k]);
    sum += 0.5 * step * (density[k] * grid[k] + density[k + 1] * grid[k + 1]);
  }
  return sum;
}

}  // namespace

LockPoint lock_point(const Tables& tables, double ref_mhz, unsigned band, unsigned trim) {
  const LoopGain gain = loop_gain(tables, ref_mhz, band, trim);
  LockPoint point;
  point.ref_hz = ref_mhz * 1e6;
  point.out_hz = divide_ratio * point.ref_hz;
  point.icp_a = gain.icp_ua * 1e-6;
  point.kvco_hz_per_v = gain.kvco_ghz_per_v * 1e9;
  point.r1_ohm = tables.blocks.r1_ohm;
  point.c1_f = tables.blocks.c1_f;
  point.c2_f = tables.blocks.c2_f;
  return point;
}

Transfers transfers(const LockPoint& point, double freq_hz) {
  const double omega = 2 * pi * freq_hz;
  const std::complex<double> s(0.0, omega);

  // The loop's G, from the same code as the crossover and margin
  Blocks filter;
  filter.r1_ohm = point.r1_ohm;
  filter.c1_f = point.c1_f;
  filter.c2_f = point.c2_f;
  const std::complex<double> g = open_loop_gain(filter, point.icp_a, point.kvco_hz_per_v, point.ref_hz, omega);
  const std::complex<double> closed = 1.0 / (1.0 + g);

  // Z(s) of the filter at vctrl, and vctrl per volt in series with R1
  const double c_total_f = point.c1_f + point.c2_f;
  const double tau_zero_s = point.r1_ohm * point.c1_f;
  const double tau_pole_s = tau_zero_s * point.c2_f / c_total_f;
  const std::complex<double> z_ohm = (1.0 + s * tau_zero_s) / (s * c_total_f * (1.0 + s * tau_pole_s));
  const std::complex<double> r1_divider = (point.c1_f / c_total_f) / (1.0 + s * tau_pole_s);

  // The oscillator integrates vctrl into output phase
  const std::complex<double> vco_rad_per_v = 2 * pi * point.kvco_hz_per_v / s;

  Transfers transfer;
  transfer.osc = closed;
  transfer.current = z_ohm * vco_rad_per_v * closed;
  transfer.filter = r1_divider * vco_rad_per_v * closed;
  transfer.detector = divide_ratio * g * closed;
  return transfer;
}

double pump_noise_scale(const LoopNoiseTable& loop, const LockPoint& point) {
  if (!(loop.pump_icp_a > 0) || !(point.icp_a > 0)) throw std::invalid_argument("pump current not positive");
  return std::pow(point.icp_a / loop.pump_icp_a, 2);
}

PhaseNoise phase_noise(const Tables& tables, const LockPoint& point, double freq_hz) {
  if (!tables.osc_noise || !tables.loop_noise) {
    throw TableError("no noise tables (noise_osc.csv and noise_loop.csv) in the table folder");
  }
  const OscNoiseTable& osc = *tables.osc_noise;
  const LoopNoiseTable& loop = *tables.loop_noise;
  const Transfers transfer = transfers(point, freq_hz);

  // The oscillator's table is taken at one lock point; its excess time is held at the others
  const double osc_scale = std::pow(point.out_hz / osc.f0_hz, 2);
  // The pump's and bias's table at its trim's current, scaled to this point's
  const double pump_scale = pump_noise_scale(loop, point);
  // The detector's and divider's timing, as the reference's phase
  const double ref_rad_per_s = 2 * pi * point.ref_hz;

  PhaseNoise noise;
  noise.freq_hz = freq_hz;
  noise.osc_thermal = std::norm(transfer.osc) * osc.thermal_rad2_per_hz(freq_hz) * osc_scale;
  noise.osc_flicker = std::norm(transfer.osc) * osc.flicker_rad2_per_hz(freq_hz) * osc_scale;
  noise.pump = std::norm(transfer.current) * loop.pump_a2_per_hz(freq_hz) * pump_scale;
  noise.bias = std::norm(transfer.current) * loop.bias_a2_per_hz(freq_hz) * pump_scale;
  noise.filter = std::norm(transfer.filter) * loop.filter_v2_per_hz(freq_hz);
  noise.detector = std::norm(transfer.detector) * ref_rad_per_s * ref_rad_per_s * loop.detector_s2_per_hz(freq_hz);
  // fdiv's edge meets the reference's at the detector: the same transfer
  noise.divider = std::norm(transfer.detector) * ref_rad_per_s * ref_rad_per_s * loop.divider_s2_per_hz(freq_hz);
  return noise;
}

double integrate_log(const std::function<double(double)>& density, double low_hz, double high_hz,
                     int points_per_decade) {
  const std::vector<double> grid = log_grid(low_hz, high_hz, points_per_decade);
  std::vector<double> values;
  for (double f : grid) values.push_back(density(f));
  return trapezoid_log(grid, values);
}

Jitter integrated_jitter(const Tables& tables, const LockPoint& point, double low_hz, double high_hz) {
  const std::vector<double> grid = log_grid(low_hz, high_hz, 200);
  std::vector<double> osc, pump, bias, filter, detector, divider, total;
  for (double f : grid) {
    const PhaseNoise noise = phase_noise(tables, point, f);
    osc.push_back(noise.osc());
    pump.push_back(noise.pump);
    bias.push_back(noise.bias);
    filter.push_back(noise.filter);
    detector.push_back(noise.detector);
    divider.push_back(noise.divider);
    total.push_back(noise.total());
  }

  // rms phase in rad to rms time in ps at the output frequency
  const double ps_per_rad = 1e12 / (2 * pi * point.out_hz);
  auto rms_ps = [&](const std::vector<double>& density) {
    return std::sqrt(trapezoid_log(grid, density)) * ps_per_rad;
  };
  Jitter jitter;
  jitter.total_ps = rms_ps(total);
  jitter.osc_ps = rms_ps(osc);
  jitter.pump_ps = rms_ps(pump);
  jitter.bias_ps = rms_ps(bias);
  jitter.filter_ps = rms_ps(filter);
  jitter.detector_ps = rms_ps(detector);
  jitter.divider_ps = rms_ps(divider);
  return jitter;
}

std::size_t worst_jitter(const std::vector<Jitter>& jitters) {
  if (jitters.empty()) throw std::invalid_argument("no lock point to pick the worst jitter from");
  std::size_t worst = 0;
  for (std::size_t i = 1; i < jitters.size(); ++i) {
    if (jitters[i].total_ps > jitters[worst].total_ps) worst = i;
  }
  return worst;
}

}  // namespace nsk
