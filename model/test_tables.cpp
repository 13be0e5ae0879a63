// Tests: reading the characterisation tables
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "test.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;

std::string read_text(const std::string& path) {
  std::ifstream file(path);
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

void replace(const std::string& path, const std::string& from, const std::string& to) {
  std::string text = read_text(path);
  const auto at = text.find(from);
  if (at == std::string::npos) throw test::Failure("no " + from + " in " + path);
  text.replace(at, from.size(), to);
  test::write_file(path, text);
}

test::Register good("tables: a synthetic folder reads back", [] {
  const test::Synthetic synthetic;
  const nsk::Tables tables = nsk::read_tables(synthetic.write("good"));
  check_near(tables.osc.freq_ghz_at(3, 0.35), synthetic.freq_ghz(3, 0.35), 1e-9, "f(3, vmid)");
  check_near(tables.osc.slope_ghz_per_v(0, 0.3), 4.6 * 0.8, 1e-6, "slope of band 0");
  check_near(tables.pump.iup_a(2, 0.4), 100e-6, 1e-12, "Iup at trim 2");
  check_near(tables.blocks.pfd_reset_s, 50e-12, 1e-20, "reset pulse in seconds");
  check_near(tables.blocks.pfd_window_s, 200e-12, 1e-20, "pulse-width window in seconds");
  check_near(tables.blocks.c1_f, 11e-12, 1e-20, "C1");
});

test::Register missing("tables: a missing file fails", [] {
  const std::string folder = test::Synthetic().write("missing");
  std::filesystem::remove(folder + "/pump.csv");
  check_throws([&] { nsk::read_tables(folder); }, "no pump.csv");
  check_throws([&] { nsk::read_tables(folder + "/nothing"); }, "no folder");
});

test::Register garbled("tables: garbled content fails", [] {
  const test::Synthetic synthetic;
  {
    const std::string folder = synthetic.write("garbled_number");
    replace(folder + "/osc.csv", "\n3,0.2,", "\n3,0.2x,");
    check_throws([&] { nsk::read_tables(folder); }, "a number with a tail");
  }
  {
    const std::string folder = synthetic.write("garbled_column");
    replace(folder + "/pump.csv", "idn_ua", "idn");
    check_throws([&] { nsk::read_tables(folder); }, "a missing column");
  }
  {
    const std::string folder = synthetic.write("garbled_order");
    replace(folder + "/osc.csv", "\n5,0.2,", "\n5,0.9,");
    check_throws([&] { nsk::read_tables(folder); }, "vctrl not increasing");
  }
  {
    const std::string folder = synthetic.write("garbled_value");
    replace(folder + "/blocks.csv", "r1_ohm", "r2_ohm");
    check_throws([&] { nsk::read_tables(folder); }, "a missing value");
  }
  {
    const std::string folder = synthetic.write("no_window");
    replace(folder + "/blocks.csv", "pfd_window_ps", "pfd_width_ps");
    const nsk::Tables no_window = nsk::read_tables(folder);
    check_near(no_window.blocks.pfd_window_s, 0.0, 1e-30, "no window read as none");
    check_throws([&] { nsk::cold_start(no_window, nsk::ColdOptions{}); }, "a cold start with no pfd_window_ps");
  }
  {
    const std::string folder = synthetic.write("garbled_fields");
    replace(folder + "/osc.csv", "\n7,0.2,", "\n7,0.2,1,");
    check_throws([&] { nsk::read_tables(folder); }, "an extra field");
  }
  {
    const std::string folder = synthetic.write("garbled_band");
    replace(folder + "/osc.csv", "\n15,", "\n16,");
    check_throws([&] { nsk::read_tables(folder); }, "a band out of range");
  }
});

test::Register cli_fails("tables: the command line exits non-zero on a bad folder", [] {
  check(!test::cli_path().empty(), "nskmodel path given to the runner");
  const std::string folder = test::Synthetic().write("cli_missing");
  std::filesystem::remove(folder + "/osc.csv");
  const std::string command = test::cli_path() + " loopgain --tables " + folder +
                              " --ref-mhz 250 --band 3 --trim 2 > /dev/null 2>&1";
  check(std::system(command.c_str()) != 0, "loopgain on a folder with no osc.csv");
  const std::string bench = test::cli_path() + " bench --tables " + folder + " > /dev/null 2>&1";
  check(std::system(bench.c_str()) != 0, "bench on a folder with no osc.csv");
});

}  // namespace
