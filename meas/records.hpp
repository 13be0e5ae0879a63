// Line records: the readers' one loop over a text file of fields
#pragma once

#include <cstddef>
#include <fstream>
#include <istream>
#include <string>
#include <vector>

#include "table.hpp"
#include "waveform.hpp"

namespace meas {

// One line's fields and where it stands, "source:line", for the reader's messages
struct Record {
  std::string where;
  std::vector<std::string> fields;

  // Field k as a finite number; Error naming where otherwise
  double number(std::size_t k) const;
  // Error "where: expected 'form'" unless the record has one of the counts of fields
  void expect(const std::vector<std::size_t>& counts, const std::string& form) const;
};

// How a file's lines split into records
struct RecordFormat {
  char separator = '\0';  // '\0' splits at whitespace, another character at itself
  bool comments = true;   // skip lines whose first non-blank character is '#'
};

// Every record of a stream in order; blank lines are skipped
std::vector<Record> parse_records(std::istream& input, const std::string& source, RecordFormat format = {});

// Open a file and hand it to a parser that takes (stream, source); Error "path: cannot open" where it can't
template <typename Parse>
auto read_with(const std::string& path, Parse parse) {
  std::ifstream input(path);
  if (!input) throw Error(path + ": cannot open");
  return parse(input, path);
}

}  // namespace meas
