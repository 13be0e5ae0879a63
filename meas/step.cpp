// Step response comparison
#include "step.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

#include "records.hpp"
#include "waveform.hpp"

namespace meas {

namespace {

constexpr double s_per_ps = 1e-12;

std::vector<std::string> split_csv(const std::string& line) {
  std::vector<std::string> fields;
  std::string field;
  std::istringstream stream(line);
  while (std::getline(stream, field, ',')) fields.push_back(field);
  if (!line.empty() && line.back() == ',') fields.emplace_back();
  for (auto& text : fields) {
    const auto first = text.find_first_not_of(" \t\r");
    const auto last = text.find_last_not_of(" \t\r");
    text = first == std::string::npos ? std::string() : text.substr(first, last - first + 1);
  }
  return fields;
}

// Rows of a CSV file with '#' comments, after a header that must match
std::vector<std::vector<std::string>> read_rows(std::istream& input, const std::string& source,
                                                const std::vector<std::string>& header) {
  std::vector<std::vector<std::string>> rows;
  std::string line;
  bool header_seen = false;
  std::size_t number = 0;
  while (std::getline(input, line)) {
    ++number;
    if (line.find_first_not_of(" \t\r") == std::string::npos || line[0] == '#') continue;
    const auto fields = split_csv(line);
    const std::string where = source + ":" + std::to_string(number) + ": ";
    if (!header_seen) {
      if (fields != header) throw Error(where + "header is not the expected one");
      header_seen = true;
      continue;
    }
    if (fields.size() != header.size())
      throw Error(where + std::to_string(fields.size()) + " fields, header has " +
                  std::to_string(header.size()));
    rows.push_back(fields);
  }
  if (!header_seen) throw Error(source + ": empty file");
  return rows;
}

}  // namespace

StepResponse parse_edge_table(std::istream& input, const std::string& source) {
  const auto rows = read_rows(input, source, {"cycle", "t_ref_ns", "error_ps", "edge_kind"});
  StepResponse result;
  std::vector<double> after;
  double sum = 0.0;
  for (std::size_t k = 0; k < rows.size(); ++k) {
    const auto& row = rows[k];
    const std::string row_name = source + ": row " + std::to_string(k + 1);
    const std::string where = row_name + ": ";
    parse_number(row[0], row_name);
    parse_number(row[1], row_name);
    const std::string& kind = row[3];
    if (kind != "acquire" && kind != "window" && kind != "step")
      throw Error(where + "unknown edge kind '" + kind + "'");
    if (kind == "acquire") continue;
    if (row[2].empty()) throw Error(where + "unpaired " + kind + " edge");
    const double error_s = parse_number(row[2], row_name) * s_per_ps;
    if (kind == "window") {
      if (!after.empty()) throw Error(where + "window edge after the step");
      sum += error_s;
      ++result.baseline_edges;
    } else {
      after.push_back(error_s);
    }
  }
  if (result.baseline_edges == 0) throw Error(source + ": no window edge before the step");
  if (after.empty()) throw Error(source + ": no edge after the step");
  result.baseline_s = sum / static_cast<double>(result.baseline_edges);
  for (double error_s : after) result.response_s.push_back(error_s - result.baseline_s);
  return result;
}

StepResponse parse_model_table(std::istream& input, const std::string& source) {
  const auto rows = read_rows(input, source, {"cycle", "error_ps"});
  StepResponse result;
  std::vector<double> after;
  double sum = 0.0;
  long expected = 0;
  for (std::size_t k = 0; k < rows.size(); ++k) {
    const std::string row_name = source + ": row " + std::to_string(k + 1);
    const std::string where = row_name + ": ";
    const double cycle = parse_number(rows[k][0], row_name);
    const double error_s = parse_number(rows[k][1], row_name) * s_per_ps;
    if (cycle != std::floor(cycle)) throw Error(where + "cycle is not a whole number");
    if (cycle < 0) {
      if (!after.empty()) throw Error(where + "cycle before the step after cycle 0");
      sum += error_s;
      ++result.baseline_edges;
      continue;
    }
    if (static_cast<long>(cycle) != expected)
      throw Error(where + "cycle " + rows[k][0] + ", expected " + std::to_string(expected));
    ++expected;
    after.push_back(error_s);
  }
  if (after.empty()) throw Error(source + ": no cycle from 0 on");

  // The model starts in lock: with no cycle before the step its error before the step is zero
  if (result.baseline_edges > 0) result.baseline_s = sum / static_cast<double>(result.baseline_edges);
  for (double error_s : after) result.response_s.push_back(error_s - result.baseline_s);
  return result;
}

StepResponse read_edge_table(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw Error(path + ": cannot open");
  return parse_edge_table(file, path);
}

StepResponse read_model_table(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw Error(path + ": cannot open");
  return parse_model_table(file, path);
}

StepComparison compare_steps(const std::vector<double>& a_s, const std::vector<double>& b_s,
                             std::size_t least_edges) {
  StepComparison comparison;
  comparison.edges = std::min(a_s.size(), b_s.size());
  if (comparison.edges < least_edges || comparison.edges == 0)
    throw Error("only " + std::to_string(comparison.edges) + " edges to compare, need " +
                std::to_string(least_edges));
  for (std::size_t n = 0; n < comparison.edges; ++n) {
    const double difference = std::fabs(a_s[n] - b_s[n]);
    if (n == 0 || difference > comparison.worst_s) {
      comparison.worst_s = difference;
      comparison.worst_edge = n;
    }
  }
  return comparison;
}

}  // namespace meas
