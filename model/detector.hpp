// Tri-state phase-frequency detector on rising edges of ref_clk and fdiv
#pragma once

namespace nsk {

// A rising ref_clk edge sets up, a rising fdiv edge sets dn; once both are set they stay on together for the
// reset pulse, then both clear. pfd_en low holds both clear. Edges inside the reset pulse are lost.
class PhaseDetector {
 public:
  explicit PhaseDetector(double reset_pulse_s) : reset_pulse_s_(reset_pulse_s) {}

  // Each returns true when the edge starts the reset pulse, which ends at reset_end_s
  bool ref_rise(double t_s) { return set(up, t_s); }
  bool fdiv_rise(double t_s) { return set(dn, t_s); }
  void reset_end() {
    up = false;
    dn = false;
    resetting = false;
  }
  void enable(bool enabled) {
    pfd_en = enabled;
    if (!enabled) reset_end();
  }

  bool up = false;
  bool dn = false;
  bool pfd_en = false;
  bool resetting = false;
  double reset_end_s = 0;

 private:
  bool set(bool& flag, double t_s) {
    if (!pfd_en || resetting) return false;
    flag = true;
    if (!(up && dn)) return false;
    resetting = true;
    reset_end_s = t_s + reset_pulse_s_;
    return true;
  }
  double reset_pulse_s_;
};

}  // namespace nsk
