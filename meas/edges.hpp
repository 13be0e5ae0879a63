// Level crossings and period
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace meas {

enum class Edge { rise, fall };

Edge parse_edge(const std::string& text);

std::vector<double> crossing_times_s(const std::vector<double>& time_s,
                                     const std::vector<double>& value,
                                     double level, Edge edge, double band);

double mean_period_s(const std::vector<double>& edges_s, std::size_t last_count);

}  // namespace meas
