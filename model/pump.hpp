// Charge pump: up current into vctrl, dn current out of it, steered away under preset
#pragma once

#include <cmath>

#include "tables.hpp"

namespace nsk {

// i_cp = up * Iup(trim, vctrl) - dn * Idn(trim, vctrl); zero while preset steers both into the dummy branch
// or the bias is not yet settled. Outside the measured window each current holds its end value, except that
// Iup falls linearly to zero at vdd and Idn to zero at 0 V, where their sources run out of headroom.
class ChargePump {
 public:
  ChargePump(const PumpTable& table, double vdd_v) : table_(table), vdd_v_(vdd_v) {}

  double current_a(bool up, bool dn, double vctrl_v) const {
    if (preset || !biased) return 0.0;
    const MonotoneCurve& window = table_.iup_ua.at(trim);
    const double low_v = window.x_front();
    const double high_v = window.x_back();
    const double v = std::fmin(std::fmax(vctrl_v, low_v), high_v);
    double i_a = 0.0;
    if (up) {
      const double headroom =
          vctrl_v <= high_v ? 1.0 : (vdd_v_ > high_v ? std::fmax(0.0, (vdd_v_ - vctrl_v) / (vdd_v_ - high_v)) : 0.0);
      i_a += table_.iup_a(trim, v) * headroom;
    }
    if (dn) {
      const double headroom = vctrl_v >= low_v ? 1.0 : (low_v > 0 ? std::fmax(0.0, vctrl_v / low_v) : 0.0);
      i_a -= table_.idn_a(trim, v) * headroom;
    }
    return i_a;
  }

  unsigned trim = 2;
  bool preset = false;
  bool biased = false;

 private:
  const PumpTable& table_;
  double vdd_v_;
};

}  // namespace nsk
