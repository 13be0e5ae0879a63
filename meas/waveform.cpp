// Waveform file reader
#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {
namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

std::vector<std::string> split(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> fields;
  std::string field;
  while (stream >> field) fields.push_back(field);
  return fields;
}

bool parse_number(const std::string& field, double& value) {
  const char* begin = field.c_str();
  char* end = nullptr;
  errno = 0;
  value = std::strtod(begin, &end);
  return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

// ngspice names a source current i(name) or name#branch depending on the version
std::string current_alias(const std::string& name) {
  const std::string key = lower(name);
  const std::string suffix = "#branch";
  if (key.size() > 3 && key.compare(0, 2, "i(") == 0 && key.back() == ')')
    return key.substr(2, key.size() - 3) + suffix;
  if (key.size() > suffix.size() &&
      key.compare(key.size() - suffix.size(), suffix.size(), suffix) == 0)
    return "i(" + key.substr(0, key.size() - suffix.size()) + ")";
  return {};
}

}  // namespace

const std::vector<double>& Waveform::column(const std::string& name) const {
  // Match exactly, then ignoring case, then by current alias
  for (std::size_t k = 0; k < names.size(); ++k)
    if (names[k] == name) return columns[k];
  for (std::size_t k = 0; k < names.size(); ++k)
    if (lower(names[k]) == lower(name)) return columns[k];
  const std::string alias = current_alias(name);
  if (!alias.empty())
    for (std::size_t k = 0; k < names.size(); ++k)
      if (lower(names[k]) == alias) return columns[k];

  std::string known;
  for (const auto& present : names) known += " " + present;
  throw Error("no column '" + name + "' (columns:" + known + ")");
}

Waveform parse_wrdata(std::istream& input, const std::string& source) {
  Waveform wave;
  std::string line;
  std::size_t line_number = 0;

  // Read the header
  while (wave.names.empty() && std::getline(input, line)) {
    ++line_number;
    wave.names = split(line);
  }
  if (wave.names.empty()) throw Error(source + ": empty file");
  double unused = 0.0;
  if (lower(wave.names.front()) != "time") {
    if (parse_number(wave.names.front(), unused))
      throw Error(source + ": no header line (set wr_vecnames before wrdata)");
    throw Error(source + ": first column is '" + wave.names.front() + "', expected 'time'");
  }
  if (wave.names.size() < 2) throw Error(source + ": header has no vector after time");
  wave.columns.assign(wave.names.size(), {});

  // Read the rows
  while (std::getline(input, line)) {
    ++line_number;
    const auto fields = split(line);
    if (fields.empty()) continue;
    const std::string where = source + ":" + std::to_string(line_number) + ": ";
    if (fields.size() != wave.names.size())
      throw Error(where + std::to_string(fields.size()) + " fields, header has " +
                  std::to_string(wave.names.size()));
    for (std::size_t k = 0; k < fields.size(); ++k) {
      double value = 0.0;
      if (!parse_number(fields[k], value))
        throw Error(where + "field '" + fields[k] + "' is not a number");
      wave.columns[k].push_back(value);
    }
    const auto& time = wave.columns.front();
    if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
      throw Error(where + "time does not increase");
  }

  if (wave.columns.front().size() < 2)
    throw Error(source + ": fewer than 2 rows of data");
  return wave;
}

Waveform read_wrdata(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw Error(path + ": cannot open");
  return parse_wrdata(file, path);
}

}  // namespace meas
