// Small helpers for the benches' CSV tables
#include "table.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <sstream>

#include "waveform.hpp"

namespace meas {

std::vector<std::string> split_fields(const std::string& line) {
  std::vector<std::string> fields;
  std::string field;
  std::istringstream stream(line);
  while (std::getline(stream, field, ',')) fields.push_back(field);
  if (!line.empty() && line.back() == ',') fields.push_back("");
  return fields;
}

double parse_number(const std::string& field, const std::string& where) {
  char* end = nullptr;
  errno = 0;
  const double value = std::strtod(field.c_str(), &end);
  if (field.empty() || end == field.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw Error(where + ": '" + field + "' is not a number");
  return value;
}

double sample_sigma(const std::vector<double>& values) {
  if (values.size() < 2) throw Error("a sample sigma needs at least 2 values");
  double mean = 0.0;
  for (double v : values) mean += v;
  mean /= static_cast<double>(values.size());
  double sum = 0.0;
  for (double v : values) sum += (v - mean) * (v - mean);
  return std::sqrt(sum / static_cast<double>(values.size() - 1));
}

}  // namespace meas
