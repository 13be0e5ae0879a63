// Tests: the loop filter's exact step
#include <cmath>

#include "filter.hpp"
#include "test.hpp"

namespace {

using test::check;
using test::check_near;

constexpr double r1 = 5.6e3, c1 = 11e-12, c2 = 0.7e-12;

test::Register charge("filter: a constant current adds I dt to the total charge", [] {
  nsk::LoopFilter filter(r1, c1, c2);
  filter.set_inputs(100e-6, 0.0, 0.0);
  const nsk::LoopFilter::State x = filter.after({0.3, 0.3}, 2e-9);
  const double added = c1 * (x.v1_v - 0.3) + c2 * (x.v2_v - 0.3);
  check_near(added, 100e-6 * 2e-9, 1e-22, "charge");
  // Early on the current goes into C2 and the R1 C1 branch: vctrl jumps by I R1 plus the C2 ramp
  check(x.v2_v > x.v1_v, "vctrl above the C1 node while charging");
});

test::Register share("filter: charge sharing through R1 with the known time constant", [] {
  nsk::LoopFilter filter(r1, c1, c2);
  filter.set_inputs(0.0, 0.0, 0.0);
  const double tau = r1 * c1 * c2 / (c1 + c2);
  const double final_v = c2 / (c1 + c2);  // from 1 V on C2, 0 V on C1
  const nsk::LoopFilter::State x = filter.after({1.0, 0.0}, tau);
  check_near(x.v2_v, final_v + (1.0 - final_v) * std::exp(-1.0), 1e-12, "vctrl after one time constant");
  check_near(c1 * x.v1_v + c2 * x.v2_v, c2, 1e-24, "charge kept");
});

test::Register preset("filter: the preset path pulls both capacitors to vmid", [] {
  nsk::LoopFilter filter(r1, c1, c2);
  filter.set_inputs(0.0, 1.0 / 2e3, 0.33);
  const nsk::LoopFilter::State x = filter.after({0.0, 0.0}, 2e-6);
  check_near(x.v2_v, 0.33, 1e-9, "vctrl at vmid");
  check_near(x.v1_v, 0.33, 1e-9, "C1 at vmid");
  // Slow mode: (C1 + C2) through preset and R1 in series, about 94 ns
  const nsk::LoopFilter::State early = filter.after({0.0, 0.0}, 94e-9);
  check(early.v1_v > 0.33 * 0.5 && early.v1_v < 0.33 * 0.75, "C1 near 1 - 1/e of the way after 94 ns");
});

test::Register exact_split("filter: two half steps equal one step", [] {
  nsk::LoopFilter filter(r1, c1, c2);
  filter.set_inputs(-60e-6, 1.0 / 1.5e3, 0.35);
  const nsk::LoopFilter::State one = filter.after({0.5, 0.2}, 3e-9);
  const nsk::LoopFilter::State two = filter.after(filter.after({0.5, 0.2}, 1.5e-9), 1.5e-9);
  check_near(one.v2_v, two.v2_v, 1e-12, "vctrl");
  check_near(one.v1_v, two.v1_v, 1e-12, "C1");
});

}  // namespace
