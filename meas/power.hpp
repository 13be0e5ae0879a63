// Average supply power
#pragma once

#include <vector>

namespace meas {

// Trapezoidal integral of a sampled value over [from_s, to_s], interpolated at the window's ends
double integral(const std::vector<double>& time_s, const std::vector<double>& value, double from_s,
                double to_s);

double average_power_w(const std::vector<double>& time_s,
                       const std::vector<double>& supply_current_a,
                       double vdd_v, double from_s, double to_s);

}  // namespace meas
