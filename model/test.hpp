// Model test harness
#pragma once

#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "pllmodel.hpp"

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
  Register(const std::string& name, std::function<void()> body) { registry().push_back({name, std::move(body)}); }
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

// A reader's failure must be its own error, not a crash elsewhere
template <typename Body>
void check_table_error(Body&& body, const std::string& what) {
  try {
    body();
  } catch (const nsk::TableError&) {
    return;
  } catch (const std::exception& error) {
    throw Failure(what + ": not a TableError: " + error.what());
  }
  throw Failure(what + ": no exception");
}

std::string read_text(const std::string& path);

std::string& cli_path();
std::string scratch_folder(const std::string& name);
void write_file(const std::string& path, const std::string& text);

// Synthetic tables: band b runs at centre_ghz * step^b * (1 + gain (v - vmid)), pump currents constant
struct Synthetic {
  double centre_ghz = 4.6;
  double band_step = 0.95;
  double gain_per_v = 0.8;
  double iup_ua = 100.0;
  double idn_ua = 100.0;
  double vdd_v = 0.7;
  double vmid_v = 0.35;
  double r1_ohm = 5.6e3;
  double c1_f = 11e-12;
  double c2_f = 0.7e-12;
  double preset_ohm = 2e3;
  double pfd_reset_ps = 50;
  double pfd_window_ps = 200;
  double pfd_up_delay_ps = 0;  // written only when not zero
  double pfd_dn_delay_ps = 0;
  double refbuf_delay_ps = 10;
  double div_delay_ps = 30;
  double bias_settle_ns = 500;
  double freq_ghz(unsigned band, double vctrl_v) const;
  std::string write(const std::string& name) const;  // a table folder; returns its path
};

}  // namespace test
