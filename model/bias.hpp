// Bias: ibias and vmid valid a settling time after bias_en
#pragma once

namespace nsk {

// vmid and the pump's ibias are taken as absent until bias_settle after bias_en rises
class Bias {
 public:
  Bias(double vmid_v, double settle_s) : vmid_nominal_v(vmid_v), settle_s(settle_s) {}

  double vmid_v() const { return settled ? vmid_nominal_v : 0.0; }

  double vmid_nominal_v;
  double settle_s;
  bool bias_en = false;
  bool settled = false;
};

}  // namespace nsk
