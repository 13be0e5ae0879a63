// Line records: the readers' one loop over a text file of fields
#include "records.hpp"

#include <sstream>

namespace meas {

double Record::number(std::size_t k) const {
  if (k >= fields.size()) throw Error(where + ": no field " + std::to_string(k + 1));
  return parse_number(fields[k], where);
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
