// Block characterisation measurements
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace meas {

struct Span {
  double start_s;
  double end_s;
};

std::vector<Span> parse_spans(std::istream& input, const std::string& source);
std::vector<Span> read_spans(const std::string& path);

// One period a window: the first two rising edges from start + settle, both inside the window
std::vector<double> span_frequencies_hz(const std::vector<double>& rises_s,
                                          const std::vector<Span>& windows, double settle_s);

// Mean frequency a window over every whole period from the first rising edge after start + settle to the
// last edge inside the window
std::vector<double> span_mean_frequencies_hz(const std::vector<double>& rises_s,
                                               const std::vector<Span>& windows, double settle_s);

// Time from from_s until the signal stays within tolerance (a fraction) of its last value
double settle_time_s(const std::vector<double>& time_s, const std::vector<double>& value,
                     double from_s, double tolerance);

}  // namespace meas
