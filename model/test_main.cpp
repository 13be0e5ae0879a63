// Model test runner
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <fstream>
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

std::string scratch_folder(const std::string& name) {
  // Keep scratch files out of the work tree
  const std::filesystem::path folder =
      std::filesystem::temp_directory_path() / ("nskmodel_tests_" + std::to_string(getpid())) / name;
  std::filesystem::create_directories(folder);
  return folder.string();
}

void write_file(const std::string& path, const std::string& text) {
  std::ofstream file(path);
  if (!file) throw Failure("cannot write " + path);
  file << text;
}

std::string read_text(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw Failure("cannot read " + path);
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

double Synthetic::freq_ghz(unsigned band, double vctrl_v) const {
  return centre_ghz * std::pow(band_step, band) * (1.0 + gain_per_v * (vctrl_v - vmid_v));
}

std::string Synthetic::write(const std::string& name) const {
  const std::string folder = scratch_folder(name);
  std::ostringstream osc, pump, blocks;
  osc.precision(12);
  pump.precision(12);
  osc << "# synthetic\nband,vctrl_v,freq_ghz\n";
  for (unsigned band = 0; band < 16; ++band) {
    for (int k = 0; k <= 8; ++k) {
      const double v = 0.2 + k * (vdd_v - 0.4) / 8;
      osc << band << "," << v << "," << freq_ghz(band, v) << "\n";
    }
  }
  pump << "trim,vctrl_v,iup_ua,idn_ua\n";
  for (unsigned trim = 0; trim < 4; ++trim) {
    const double scale = (trim + 1) / 3.0;
    for (int k = 0; k <= 4; ++k) {
      pump << trim << "," << 0.2 + k * (vdd_v - 0.4) / 4 << "," << iup_ua * scale << "," << idn_ua * scale << "\n";
    }
  }
  blocks.precision(12);
  blocks << "name,value\nvdd_v," << vdd_v << "\nvmid_v," << vmid_v << "\nr1_ohm," << r1_ohm << "\nc1_f," << c1_f
         << "\nc2_f," << c2_f << "\npreset_ohm," << preset_ohm << "\npfd_reset_ps," << pfd_reset_ps
         << "\npfd_window_ps," << pfd_window_ps
         << "\nrefbuf_delay_ps," << refbuf_delay_ps << "\ndiv_delay_ps," << div_delay_ps << "\nbias_settle_ns,"
         << bias_settle_ns << "\nref_mhz_nominal,250\n";
  if (pfd_up_delay_ps != 0 || pfd_dn_delay_ps != 0) {
    blocks << "pfd_up_delay_ps," << pfd_up_delay_ps << "\npfd_dn_delay_ps," << pfd_dn_delay_ps << "\n";
  }
  write_file(folder + "/osc.csv", osc.str());
  write_file(folder + "/pump.csv", pump.str());
  write_file(folder + "/blocks.csv", blocks.str());
  return folder;
}

}  // namespace test

int main(int argc, char** argv) {
  if (argc > 1) test::cli_path() = argv[1];
  int passed = 0;
  int failed = 0;
  for (const auto& entry : test::registry()) {
    try {
      entry.body();
      ++passed;
      std::printf("pass %s\n", entry.name.c_str());
    } catch (const std::exception& error) {
      ++failed;
      std::printf("FAIL %s: %s\n", entry.name.c_str(), error.what());
    }
  }
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}
