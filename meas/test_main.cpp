// Measurement test runner
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <sstream>

#include "test.hpp"

namespace test {

std::vector<Case>& registry() {
  static std::vector<Case> cases;
  return cases;
}

void check(bool condition, const std::string& what) {
  if (!condition) throw Failure(what);
}

void check_near(double actual, double expected, double tolerance, const std::string& what) {
  if (std::fabs(actual - expected) <= tolerance) return;
  std::ostringstream message;
  message.precision(12);
  message << what << ": got " << actual << ", expected " << expected << " within " << tolerance;
  throw Failure(message.str());
}

std::string& cli_path() {
  static std::string path;
  return path;
}

std::string scratch_file(const std::string& name) {
  // Keep scratch files out of the work tree
  const std::filesystem::path folder =
      std::filesystem::temp_directory_path() / ("nskmeas_tests_" + std::to_string(getpid()));
  std::filesystem::create_directories(folder);
  return (folder / name).string();
}

}  // namespace test

int main(int argc, char** argv) {
  if (argc > 1) test::cli_path() = argv[1];

  int passed = 0;
  int failed = 0;
  for (const auto& entry : test::registry()) {
    std::printf("case %s\n", entry.name.c_str());
    std::fflush(stdout);
    try {
      entry.body();
      ++passed;
    } catch (const std::exception& failure) {
      std::printf("  FAIL: %s\n", failure.what());
      ++failed;
    }
  }
  std::error_code ignored;
  std::filesystem::remove_all(
      std::filesystem::temp_directory_path() / ("nskmeas_tests_" + std::to_string(getpid())), ignored);
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}
