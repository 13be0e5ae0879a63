// Waveform file reader
#pragma once

#include <cstddef>
#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

class Error : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct Waveform {
  std::vector<std::string> names;
  std::vector<std::vector<double>> columns;

  const std::vector<double>& time_s() const { return columns.front(); }
  std::size_t rows() const { return columns.front().size(); }
  const std::vector<double>& column(const std::string& name) const;
};

Waveform parse_wrdata(std::istream& input, const std::string& source);
Waveform read_wrdata(const std::string& path);

}  // namespace meas
