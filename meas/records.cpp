// Line records: the readers' one loop over a text file of fields
#include "records.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <sstream>

namespace meas {

double parse_field(const std::string& field, const std::string& where) {
  char* end = nullptr;
  errno = 0;
  const double value = std::strtod(field.c_str(), &end);
  if (field.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw Error(where + ": not a number: '" + field + "'");
  return value;
}

double Record::number(std::size_t k) const {
  if (k >= fields.size()) throw Error(where + ": no field " + std::to_string(k + 1));
  return parse_field(fields[k], where);
}

void Record::expect(const std::vector<std::size_t>& counts, const std::string& form) const {
  for (std::size_t count : counts)
    if (fields.size() == count) return;
  throw Error(where + ": expected '" + form + "'");
}

std::vector<Record> parse_records(std::istream& input, const std::string& source, RecordFormat format) {
  std::vector<Record> records;
  std::string line;
  std::size_t number = 0;
  while (std::getline(input, line)) {
    ++number;
    const auto first = line.find_first_not_of(" \t\r");
    if (first == std::string::npos || (format.comments && line[first] == '#')) continue;
    Record record;
    record.where = source + ":" + std::to_string(number);
    std::istringstream stream(line);
    std::string field;
    if (format.separator == '\0')
      while (stream >> field) record.fields.push_back(field);
    else
      while (std::getline(stream, field, format.separator)) record.fields.push_back(field);
    records.push_back(std::move(record));
  }
  return records;
}

}  // namespace meas
