// Loop filter: R1 in series with C1, C2 across, preset path to vmid
#pragma once

namespace nsk {

// State: v2 on C2 (vctrl) and v1 on C1. With pump current i_cp and preset conductance g_preset:
//   C2 dv2/dt = i_cp - (v2 - v1)/R1 - g_preset (v2 - vmid)
//   C1 dv1/dt = (v2 - v1)/R1
// a linear system x' = A x + b, solved exactly over a step of constant input.
class LoopFilter {
 public:
  struct State {
    double v2_v = 0;  // vctrl, on C2
    double v1_v = 0;  // on C1
  };

  LoopFilter(double r1_ohm, double c1_f, double c2_f);

  // Inputs held until the next call
  void set_inputs(double i_cp_a, double g_preset_s, double vmid_v);
  State after(const State& x0, double dt_s) const;

  double r1_ohm() const { return r1_ohm_; }
  double c1_f() const { return c1_f_; }
  double c2_f() const { return c2_f_; }

 private:
  double r1_ohm_, c1_f_, c2_f_;
  double a11_ = 0, a12_ = 0, a21_ = 0, a22_ = 0;  // A
  double b1_ = 0;                                 // b = (b1, 0)
  double lambda1_ = 0, lambda2_ = 0;              // eigenvalues of A, real and distinct
};

}  // namespace nsk
