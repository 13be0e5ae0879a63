// Tests: the linear loop against the closed formulas
#include <cmath>

#include "test.hpp"

namespace {

using test::check;
using test::check_near;

constexpr double pi = 3.14159265358979323846;

test::Register second_order("linear: crossover and damping of the second-order loop", [] {
  // C2 and the lag made negligible: G = K (1 + s tau) / s^2, K = Icp Kvco / (N C1), tau = R1 C1
  test::Synthetic synthetic;
  synthetic.c2_f = 1e-21;
  const nsk::Tables tables = nsk::read_tables(synthetic.write("second_order"));
  const double icp_a = 100e-6;
  const double kvco_hz_per_v = 4.6e9 * 0.8;
  const double k = icp_a * kvco_hz_per_v / (16.0 * synthetic.c1_f);
  const double tau = synthetic.r1_ohm * synthetic.c1_f;
  const double omega_n = std::sqrt(k);
  const double zeta = 0.5 * tau * omega_n;
  const double omega_c = omega_n * std::sqrt(2 * zeta * zeta + std::sqrt(4 * std::pow(zeta, 4) + 1));

  // Band 0 locks at vmid at 287.5 MHz
  const double ref_mhz = 4.6e3 / 16.0;
  const nsk::LoopGain gain = nsk::loop_gain(tables, ref_mhz, 0, 2);
  check_near(gain.kvco_ghz_per_v, 4.6 * 0.8, 1e-6, "Kvco of band 0");
  check_near(gain.icp_ua, 100.0, 1e-9, "Icp at trim 2");
  check_near(gain.lock_vctrl_v, synthetic.vmid_v, 1e-9, "lock at vmid");

  // The lag leaves the magnitude alone; take it out of the margin and compare
  const double lag_deg = gain.crossover_mhz * 1e6 * 2 * pi * 0.5 / (ref_mhz * 1e6) * 180 / pi;
  check_near(gain.crossover_mhz * 1e6 * 2 * pi, omega_c, 1e-6 * omega_c, "crossover");
  const double margin_deg = std::atan(omega_c * tau) * 180 / pi;
  check_near(gain.phase_margin_deg + lag_deg, margin_deg, 1e-6, "margin without the lag");
  check_near(std::tan((gain.phase_margin_deg + lag_deg) * pi / 180) * omega_n / (2 * omega_c), zeta, 1e-6,
             "damping from the margin");
});

test::Register third_order("linear: third-order loop with the T/2 lag", [] {
  const test::Synthetic synthetic;
  const nsk::Tables tables = nsk::read_tables(synthetic.write("third_order"));
  const double ref_mhz = 250.0;
  const unsigned band = 2;
  const nsk::LoopGain gain = nsk::loop_gain(tables, ref_mhz, band, 2);

  // |G| = 1 and the margin from the phase terms, written out again here
  const double w = gain.crossover_mhz * 2e6 * pi;
  const double c = synthetic.c1_f + synthetic.c2_f;
  const double tz = synthetic.r1_ohm * synthetic.c1_f;
  const double tp = tz * synthetic.c2_f / c;
  const double kvco = gain.kvco_ghz_per_v * 1e9;
  const double magnitude = gain.icp_ua * 1e-6 * kvco / 16.0 * std::sqrt(1 + w * w * tz * tz) /
                           (w * w * c * std::sqrt(1 + w * w * tp * tp));
  check_near(magnitude, 1.0, 1e-9, "unit gain at the crossover");
  const double margin_deg = (std::atan(w * tz) - std::atan(w * tp) - w * 2e-9) * 180 / pi;
  check_near(gain.phase_margin_deg, margin_deg, 1e-9, "margin");
  check_near(gain.kvco_ghz_per_v, 4.6 * std::pow(0.95, 2) * 0.8, 1e-6, "Kvco of band 2");
  check(gain.crossover_mhz > 5 && gain.crossover_mhz < 30, "crossover in a plausible range");
});

test::Register double_current("linear: twice the pump current crosses higher", [] {
  const test::Synthetic synthetic;
  const nsk::Tables tables = nsk::read_tables(synthetic.write("double"));
  // trim 0 and trim 3 scale the current by 1/3 and 4/3
  const nsk::LoopGain low = nsk::loop_gain(tables, 250.0, 2, 0);
  const nsk::LoopGain high = nsk::loop_gain(tables, 250.0, 2, 3);
  check_near(high.icp_ua / low.icp_ua, 4.0, 1e-9, "current ratio");
  check(high.crossover_mhz > 2.0 * low.crossover_mhz, "crossover grows with the current");
});

test::Register unreachable("linear: a band that can't reach the target fails", [] {
  const nsk::Tables tables = nsk::read_tables(test::Synthetic().write("unreachable"));
  test::check_throws([&] { nsk::lock_vctrl_v(tables, 15, 287.5); }, "band 15 at 4.6 GHz");
});

}  // namespace
