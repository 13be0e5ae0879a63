// Average supply power
#pragma once

#include <vector>

namespace meas {

double average_power_w(const std::vector<double>& time_s,
                       const std::vector<double>& supply_current_a,
                       double vdd_v, double from_s, double to_s);

}  // namespace meas
