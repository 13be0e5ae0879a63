// Small helpers for the benches' CSV tables
#pragma once

#include <string>
#include <vector>

namespace meas {

// The comma-separated fields of one line; a trailing comma ends in an empty field
std::vector<std::string> split_fields(const std::string& line);

// A finite number filling the whole field; `where` names the place in an error
double parse_number(const std::string& field, const std::string& where);

// Sample standard deviation (n - 1) of at least two values
double sample_sigma(const std::vector<double>& values);

}  // namespace meas
