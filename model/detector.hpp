// Tri-state phase-frequency detector on rising edges of ref_clk and fdiv, with the pulse-width window
#pragma once

namespace nsk {

// A rising ref_clk edge sets up, a rising fdiv edge sets dn; once both are set they stay on together for the
// reset pulse, then both clear. pfd_en low holds both clear. Edges inside the reset pulse are lost.
//
// The pulse-width window (design review R24, R23): a pulse starts when the first of up and dn sets; at start
// plus the window W its flip-flop reads wide = (up or dn still set). If at that instant dn is set, up is not,
// hold_en is high and the detector is enabled, the cut holds the detector reset (pump off) until the next
// rising reference edge, whose own detector edge is lost; hold_en low clears the cut.
class PhaseDetector {
 public:
  PhaseDetector(double reset_pulse_s, double window_s) : reset_pulse_s_(reset_pulse_s), window_s_(window_s) {}

  // Each returns true when the edge starts the reset pulse, which ends at reset_end_s
  bool ref_rise(double t_s) {
    if (cut) {
      cut = false;  // the edge that ends the cut comes while the detector is still held
      return false;
    }
    return set(up, t_s);
  }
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
  void hold(bool hold_en) {
    hold_en_ = hold_en;
    if (!hold_en) cut = false;
  }

  // True once after an edge that started a pulse; its window closes at window_end_s
  bool take_pulse_start() {
    const bool started = started_;
    started_ = false;
    return started;
  }

  // The window flip-flop's sample at start + W; it may set the cut
  bool window() {
    const bool wide = up || dn;
    if (dn && !up && hold_en_ && pfd_en) {
      cut = true;
      reset_end();
    }
    return wide;
  }

  bool up = false;
  bool dn = false;
  bool pfd_en = false;
  bool resetting = false;
  bool cut = false;
  double reset_end_s = 0;
  double window_end_s = 0;

 private:
  bool set(bool& flag, double t_s) {
    if (!pfd_en || resetting || cut) return false;
    if (!up && !dn) {
      started_ = true;
      window_end_s = t_s + window_s_;
    }
    flag = true;
    if (!(up && dn)) return false;
    resetting = true;
    reset_end_s = t_s + reset_pulse_s_;
    return true;
  }
  double reset_pulse_s_;
  double window_s_;
  bool hold_en_ = false;
  bool started_ = false;
};

}  // namespace nsk
