// Tests: held-out transistor points of committed characterisation tables (design review, R8)
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>

#include "test.hpp"

namespace {

namespace fs = std::filesystem;

constexpr double tolerance = 0.005;

// A table written by a transistor bench says so in its leading comments
bool from_transistors(const fs::path& path) {
  std::ifstream file(path);
  std::string line;
  while (std::getline(file, line) && line.rfind("#", 0) == 0) {
    if (line.find("written by benches/") != std::string::npos) return true;
  }
  return false;
}

std::vector<fs::path> tables() {
  std::vector<fs::path> found;
  const fs::path cases(NSK_CASES_DIR);
  if (!fs::is_directory(cases)) return found;
  for (const auto& entry : fs::recursive_directory_iterator(cases)) {
    if (entry.path().filename() == "osc.csv" && from_transistors(entry.path())) found.push_back(entry.path());
  }
  return found;
}

// Leave each inner point of a band of nine or more out in turn: the curve through the rest must meet it.
// The gap around the left-out point is twice the table's, so this is harder than the table itself.
void leave_one_out(const fs::path& path) {
  const nsk::OscTable table = nsk::read_osc(path.string());
  int points = 0;
  for (unsigned band = 0; band < table.freq_ghz.size(); ++band) {
    const auto& x = table.freq_ghz[band].xs();
    const auto& y = table.freq_ghz[band].ys();
    if (x.size() < 9) continue;
    for (std::size_t k = 1; k + 1 < x.size(); ++k) {
      std::vector<double> xs = x, ys = y;
      xs.erase(xs.begin() + k);
      ys.erase(ys.begin() + k);
      const double error = nsk::MonotoneCurve(xs, ys)(x[k]) / y[k] - 1.0;
      test::check(std::fabs(error) <= tolerance, path.string() + ": band " + std::to_string(band) + " at " +
                                                     std::to_string(x[k]) + " V off by " +
                                                     std::to_string(error * 100) + " %");
      ++points;
    }
  }
  test::check(points > 0, path.string() + ": no band with nine points");
}

struct RegisterTables {
  RegisterTables() {
    const auto found = tables();
    if (found.empty()) {
      std::printf("note: no transistor table under tests/cases; R8's interpolation is tested on the synthetic "
                  "curve only\n");
    }
    for (const auto& path : found) {
      const std::string name = fs::relative(path, fs::path(NSK_CASES_DIR)).string();
      test::registry().push_back({"interp: held-out transistor points of " + name, [path] { leave_one_out(path); }});
    }
  }
} register_tables;

}  // namespace
