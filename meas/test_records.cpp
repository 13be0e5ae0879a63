// Line record reader tests
#include <fstream>
#include <sstream>

#include "records.hpp"
#include "test.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;

std::vector<meas::Record> parse(const std::string& text, meas::RecordFormat format = {}) {
  std::istringstream input(text);
  return meas::parse_records(input, "text", format);
}

// The message of the error a body throws
template <typename Body>
std::string message(Body&& body) {
  try {
    body();
  } catch (const meas::Error& error) {
    return error.what();
  }
  throw test::Failure("no meas::Error thrown");
}

const test::Register whitespace("records: fields split at whitespace, blanks and comments skipped", [] {
  const auto records = parse("# a comment\n\n  1e-9\t2e-9  3e-18 \r\n   # indented comment\n4 5 6\n");
  check(records.size() == 2, "two records");
  check(records[0].where == "text:3" && records[1].where == "text:5", "each record names its line");
  check(records[0].fields == std::vector<std::string>{"1e-9", "2e-9", "3e-18"}, "fields of the first");
  check_near(records[0].number(2), 3e-18, 1e-30, "a field as a number");
  check_near(records[1].number(0), 4.0, 0.0, "a whole number");
});

const test::Register separated("records: a separator, and comments kept as data", [] {
  const auto records = parse("phase,shift_rad,isf_rad_per_c\n0.25,-0.1,-1e15\n#x,1,2\n", {',', false});
  check(records.size() == 3, "three records, the '#' line among them");
  check(records[1].fields == std::vector<std::string>{"0.25", "-0.1", "-1e15"}, "fields split at commas");
  check(records[2].fields.front() == "#x", "a '#' line read as data");
  check(parse("", {}).empty() && parse("\n \n# only\n").empty(), "nothing to read");
});

const test::Register numbers("records: numbers and field counts fail with the line named", [] {
  const auto records = parse("x 1\n1 2e999\n1 nan\n1 2 3\n");
  check(message([&] { records[0].number(0); }) == "text:1: 'x' is not a number", "not a number");
  check(message([&] { records[1].number(1); }).find("text:2") == 0, "out of range");
  check(message([&] { records[2].number(1); }).find("text:3") == 0, "not finite");
  check(message([&] { records[0].number(2); }).find("text:1: no field 3") == 0, "past the last field");
  records[3].expect({3}, "a b c");
  records[3].expect({2, 3}, "a b [c]");
  check(message([&] { records[3].expect({2}, "start_s end_s"); }) == "text:4: expected 'start_s end_s'",
        "a wrong count");
  check(message([&] { meas::parse_number("", "here"); }) == "here: '' is not a number", "an empty field");
  check_near(meas::parse_number("-2.5e-3", "here"), -2.5e-3, 1e-18, "a plain field");
});

const test::Register files("records: read_with opens the file or names it", [] {
  const std::string path = test::scratch_file("records.txt");
  std::ofstream(path) << "1 2\n3 4\n";
  const auto records = meas::read_with(path, [](std::istream& input, const std::string& source) {
    return meas::parse_records(input, source);
  });
  check(records.size() == 2 && records[1].where == path + ":2", "read from a file, named by its path");
  check(message([] {
          meas::read_with("/nonexistent/nskmeas/records.txt",
                          [](std::istream& input, const std::string& source) {
                            return meas::parse_records(input, source);
                          });
        }) == "/nonexistent/nskmeas/records.txt: cannot open",
        "a missing file");
});

}  // namespace
