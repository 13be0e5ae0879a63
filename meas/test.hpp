// Test harness
#pragma once

#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace test {

struct Case {
  std::string name;
  std::function<void()> body;
};

struct Failure : std::runtime_error {
  using std::runtime_error::runtime_error;
};

std::vector<Case>& registry();

struct Register {
  Register(const std::string& name, std::function<void()> body) {
    registry().push_back({name, std::move(body)});
  }
};

void check(bool condition, const std::string& what);
void check_near(double actual, double expected, double tolerance, const std::string& what);

template <typename Body>
void check_throws(Body&& body, const std::string& what) {
  try {
    body();
  } catch (const Failure&) {
    throw;
  } catch (const std::exception&) {
    return;
  }
  throw Failure(what + ": no exception");
}

std::string& cli_path();
std::string scratch_file(const std::string& name);

}  // namespace test
