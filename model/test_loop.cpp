// Tests: the event-driven loop
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "test.hpp"

namespace {

using test::check;
using test::check_near;

nsk::Controls running(unsigned band, unsigned trim, bool pfd_en) {
  nsk::Controls controls;
  controls.bias_en = true;
  controls.pfd_en = pfd_en;
  controls.div_rst = false;
  controls.band = band;
  controls.trim = trim;
  return controls;
}

test::Register ramp("loop: free-running phase ramp of fdiv against the reference", [] {
  const test::Synthetic synthetic;
  const nsk::Tables tables = nsk::read_tables(synthetic.write("ramp"));
  nsk::Pll pll(tables, nsk::LogicKind::fixed);
  pll.force_controls(running(0, 2, false));

  // 4.1 GHz: fdiv every 16 / 4.1 ns, the reference every 4 ns
  const double vctrl_v = synthetic.vmid_v + (4.1 / synthetic.centre_ghz - 1.0) / synthetic.gain_per_v;
  pll.start_in_lock(vctrl_v);
  pll.run_ref_cycles(6);
  const auto& errors = pll.errors();
  check(errors.size() >= 5, "five cycles paired");
  const double drift_ps = (16.0 / 4.1 - 4.0) * 1e3;
  check_near(errors[0].error_s * 1e12, 0.0, 1e-3, "first edge aligned");
  for (std::size_t k = 1; k < 5; ++k) {
    check_near(errors[k].error_s * 1e12, drift_ps * k, 1e-3, "error at cycle " + std::to_string(k));
  }
  check_near(pll.vctrl_v(), vctrl_v, 1e-12, "vctrl held with the detector off");
  // Six references span 20 ns: fdiv rises at 0, 3.90, ... 19.51 ns
  check(pll.fdiv_cycles() == 6, "fdiv rises in six reference cycles: " + std::to_string(pll.fdiv_cycles()));
});

test::Register charge("loop: charge per detector cycle with fdiv 100 ps late", [] {
  test::Synthetic synthetic;
  synthetic.iup_ua = 110.0;
  synthetic.idn_ua = 90.0;
  const nsk::Tables tables = nsk::read_tables(synthetic.write("charge"));
  nsk::Pll pll(tables, nsk::LogicKind::fixed);
  pll.force_controls(running(0, 2, true));
  pll.start_in_lock(0.35);
  pll.force_fdiv_ratio(1.0, 0.0, 1);
  pll.step_ref_phase_ps(-100.0);

  // Up for 100 ps plus the reset pulse, dn for the reset pulse, each cycle
  const long cycles = 100;
  pll.run_ref_cycles(cycles);
  pll.run_for_ns(2.0);
  pll.force_controls(running(0, 2, false));
  pll.run_for_ns(2000.0);

  for (const nsk::ErrorSample& e : pll.errors()) check_near(e.error_s * 1e12, 100.0, 1e-6, "fdiv 100 ps late");
  const double charge_c = 110e-6 * 150e-12 - 90e-6 * 50e-12;
  const double expected_v = 0.35 + cycles * charge_c / (synthetic.c1_f + synthetic.c2_f);
  check_near(pll.vctrl_v(), expected_v, 1e-7, "vctrl after 100 cycles");
});

test::Register step("loop: a 100 ps later reference reads -100 ps, then settles", [] {
  const test::Synthetic synthetic;
  const nsk::Tables tables = nsk::read_tables(synthetic.write("step"));
  nsk::Pll pll(tables, nsk::LogicKind::fixed);
  pll.force_controls(running(2, 2, true));
  const double vctrl_v = nsk::lock_vctrl_v(tables, 2, 250.0);
  pll.start_in_lock(vctrl_v);
  pll.run_ref_cycles(500);
  const double before_ps = pll.phase_error_ps();
  check(std::fabs(before_ps) < 1.0, "in lock before the step: " + std::to_string(before_ps));
  pll.step_ref_phase_ps(100.0);
  pll.run_ref_cycles(2);
  check_near(pll.errors()[500].error_s * 1e12, before_ps - 100.0, 1.0, "first cycle after the step");
  pll.run_ref_cycles(300);
  check(std::fabs(pll.phase_error_ps()) < 2.0, "settled: " + std::to_string(pll.phase_error_ps()));
  check_near(pll.vctrl_v(), vctrl_v, 2e-3, "back at the lock voltage");
});

test::Register detector_delays("loop: unequal detector delays set the static phase error", [] {
  test::Synthetic synthetic;
  synthetic.pfd_up_delay_ps = 30.0;
  synthetic.pfd_dn_delay_ps = 10.0;
  const nsk::Tables tables = nsk::read_tables(synthetic.write("delays"));
  nsk::Pll pll(tables, nsk::LogicKind::fixed);
  pll.force_controls(running(2, 2, true));
  pll.start_in_lock(nsk::lock_vctrl_v(tables, 2, 250.0));
  pll.run_ref_cycles(1500);
  // up and dn start together: ref_clk + 30 ps = fdiv + 10 ps
  check_near(pll.phase_error_ps(), 20.0, 0.1, "fdiv 20 ps after ref_clk");
});

test::Register window("loop: no gain outside the measured window, vctrl held inside the rails", [] {
  const test::Synthetic synthetic;
  const nsk::Tables tables = nsk::read_tables(synthetic.write("window"));
  check_near(tables.osc.freq_ghz_at(0, 0.65), synthetic.freq_ghz(0, 0.5), 1e-9, "f holds above the window");
  check(tables.osc.slope_ghz_per_v(0, 0.65) == 0.0, "no slope above the window");

  // Band 15 can't reach 4 GHz: the pump drives vctrl up to the rail and no further
  nsk::Pll pll(tables, nsk::LogicKind::fixed);
  pll.force_controls(running(15, 3, true));
  pll.start_in_lock(0.35);
  pll.run_ref_cycles(3000);
  check(pll.vctrl_v() > 0.6 && pll.vctrl_v() <= synthetic.vdd_v, "vctrl near vdd: " + std::to_string(pll.vctrl_v()));
});

test::Register dead_ring("loop: a dead ring makes no fdiv edge", [] {
  const nsk::Tables tables = nsk::read_tables(test::Synthetic().write("dead"));
  nsk::Pll pll(tables, nsk::LogicKind::fixed);
  pll.set_ring_dead_until_pulse(2);
  pll.force_controls(running(0, 2, false));
  pll.run_ref_cycles(20);
  check(pll.osc_ghz() == 0.0, "no frequency");
  for (const nsk::ErrorSample& e : pll.errors()) check(std::isnan(e.error_s), "no fdiv edge to pair");
});

test::Register cold("loop: cold start with the RTL locks at 250 MHz within 10 us", [] {
  const nsk::Tables tables = nsk::read_tables(test::Synthetic().write("cold"));
  nsk::ColdOptions options;
  const nsk::ColdResult result = nsk::cold_start(tables, options);
  check(result.bringup_status == NSK_OK, std::string("bring-up: ") + nsk_status_name(result.bringup_status));
  check(result.bringup.band == result.band && result.bringup.trim == result.trim, "band and trim read back");
  check(result.bringup.ref_range == nsk::ref_range_code(250.0), "reference range from the count");
  check(result.end_us >= 20.0 - 0.01, "run on to 20 us after the bring-up");
  check(result.locked, "phase error inside 25 ps at the end");
  check(result.rtl_locked, "the RTL reads locked");
  check(!result.rtl_false_lock, "never locked with the error outside");
  check(result.cold_lock_us < 10.0, "lock in " + std::to_string(result.cold_lock_us) + " us");
  const double vctrl_v = nsk::lock_vctrl_v(tables, result.band, 250.0);
  check_near(result.vctrl_v, vctrl_v, 5e-3, "vctrl at the band's lock voltage");
});

test::Register lock_flag("loop: the lock flag's last rise in a short cold start, between two traced cycles", [] {
  const std::string folder = test::Synthetic().write("lock_flag");
  const nsk::Tables tables = nsk::read_tables(folder);
  nsk::ColdOptions options;
  options.run_us = 12.0;
  options.trace_csv = folder + "/trace.csv";
  const nsk::ColdResult result = nsk::cold_start(tables, options);
  check(result.locked && result.rtl_locked && !result.rtl_false_lock, "locked, and the RTL agrees");

  // The trace's lock column is the flag at each reference edge: low at the last low row, high from the next on
  std::ifstream trace(options.trace_csv);
  std::string line;
  double last_low_us = -1, first_high_us = -1;
  int rows = 0;
  while (std::getline(trace, line)) {
    if (line.empty() || line[0] == '#' || line[0] == 't') continue;
    std::vector<double> fields;
    std::istringstream row(line);
    std::string field;
    while (std::getline(row, field, ',')) fields.push_back(std::atof(field.c_str()));
    check(fields.size() == 6, "a trace row: " + line);
    ++rows;
    if (fields[5] == 0) {
      last_low_us = fields[0];
      first_high_us = -1;
    } else if (first_high_us < 0) {
      first_high_us = fields[0];
    }
  }
  check(rows > 2000, "a trace row a reference cycle");
  check(last_low_us > 0 && first_high_us > last_low_us, "the flag low, then high to the end");
  check(result.lock_flag_us >= last_low_us - 1e-4 && result.lock_flag_us <= first_high_us + 1e-4,
        "flag at " + std::to_string(result.lock_flag_us) + " us, traced low at " + std::to_string(last_low_us) +
            " and high at " + std::to_string(first_high_us));
  // With no false lock the error is inside from the flag's rise on, so its stretch starts no later
  check(result.cold_lock_us <= result.lock_flag_us + 0.004, "the error settles before the flag rises");
  check(result.lock_flag_us < result.end_us, "the flag rises inside the run");

  // The cold command prints it
  check(!test::cli_path().empty(), "nskmodel path given to the runner");
  const std::string command = test::cli_path() + " cold --tables " + folder + " --ref-mhz 250 --run-us 12 > " +
                              folder + "/cold.out 2> /dev/null";
  check(std::system(command.c_str()) == 0, "cold command");
  std::ifstream out(folder + "/cold.out");
  std::string text((std::istreambuf_iterator<char>(out)), std::istreambuf_iterator<char>());
  const auto at = text.find("\ncold_lock_flag_us = ");
  check(at != std::string::npos, "cold prints cold_lock_flag_us");
  check_near(std::atof(text.c_str() + at + 21), result.lock_flag_us, 1e-3, "the command's figure");
});

test::Register cold_refused("loop: the bring-up code refuses 212.0 and 288.0 MHz and no reference", [] {
  const nsk::Tables tables = nsk::read_tables(test::Synthetic().write("refused"));
  struct Case {
    double ref_mhz;
    bool reference;
    nsk_status expected;
  };
  for (const Case& c : {Case{212.0, true, NSK_REF_TOO_SLOW}, Case{288.0, true, NSK_REF_TOO_FAST},
                        Case{250.0, false, NSK_REF_ABSENT}}) {
    nsk::ColdOptions options;
    options.ref_mhz = c.ref_mhz;
    options.reference = c.reference;
    const nsk::ColdResult result = nsk::cold_start(tables, options);
    check(result.bringup_status == c.expected, std::string("bring-up: ") + nsk_status_name(result.bringup_status));
    check(!result.locked, "no lock claimed after a refusal");
    check(result.rtl_locked || result.lock_flag_us == 0, "no lock flag time without the flag");
    check(result.end_us < 11.0, "stopped at the error, " + std::to_string(result.end_us) + " us");
  }
});

test::Register stop_start("loop: the reference stops low and starts half a period later", [] {
  const nsk::Tables tables = nsk::read_tables(test::Synthetic().write("stop"));
  nsk::Pll pll(tables, nsk::LogicKind::fixed);
  pll.run_ref_cycles(10);
  pll.stop_ref();
  const long stopped_at = pll.ref_cycles();
  pll.run_for_ns(100.0);
  check(pll.ref_cycles() == stopped_at, "no edge while stopped");
  pll.start_ref();
  const double started_s = pll.time_s();
  pll.run_ref_cycles(1);
  check_near((pll.time_s() - started_s) * 1e12, 2000.0 + 10.0, 1e-3, "first rise half a period plus refbuf delay");
  pll.run_ref_cycles(1);
  check_near((pll.time_s() - started_s) * 1e12, 6000.0 + 10.0, 1e-3, "then every period");
});

test::Register jitter("loop: reference edge jitter shows in the phase error at its rms", [] {
  const test::Synthetic synthetic;
  const nsk::Tables tables = nsk::read_tables(synthetic.write("jitter"));
  nsk::Pll pll(tables, nsk::LogicKind::fixed);
  pll.force_controls(running(2, 2, false));
  pll.start_in_lock(nsk::lock_vctrl_v(tables, 2, 250.0));
  pll.set_ref_jitter_ps(2.0, 7);
  pll.run_ref_cycles(4000);
  double sum = 0, sum_squares = 0;
  long count = 0;
  for (const nsk::ErrorSample& e : pll.errors()) {
    if (e.cycle < 3) continue;
    sum += e.error_s * 1e12;
    sum_squares += e.error_s * e.error_s * 1e24;
    ++count;
  }
  const double mean = sum / count;
  const double rms = std::sqrt(sum_squares / count - mean * mean);
  check_near(mean, 0.0, 0.15, "no offset");
  check_near(rms, 2.0, 0.1, "rms");
});

// Read cycle,error_ps rows of an nskmodel step table
std::map<long, double> read_step_table(const std::string& path) {
  std::ifstream file(path);
  check(static_cast<bool>(file), "step table written: " + path);
  std::map<long, double> rows;
  std::string line;
  while (std::getline(file, line)) {
    if (line.empty() || line[0] == '#' || line.rfind("cycle", 0) == 0) continue;
    std::istringstream fields(line);
    long cycle = 0;
    char comma = 0;
    double error_ps = 0.0;
    fields >> cycle >> comma >> error_ps;
    rows[cycle] = error_ps;
  }
  return rows;
}

test::Register step_start("loop: the step command starts from an error and writes the window before the step", [] {
  check(!test::cli_path().empty(), "nskmodel path given to the runner");
  const test::Synthetic synthetic;
  const std::string folder = synthetic.write("step_start");
  const nsk::Tables tables = nsk::read_tables(folder);
  char vctrl[32];
  std::snprintf(vctrl, sizeof vctrl, "%.6f", nsk::lock_vctrl_v(tables, 2, 250.0));
  const std::string common = test::cli_path() + " step --tables " + folder + " --ref-mhz 250 --band 2 --trim 2 --vctrl " +
                             vctrl;

  // Run the start alone, then the same start with a step after 100 cycles
  const std::string start = common + " --step-ps -500 --cycles 120 --out " + folder + "/start.csv > /dev/null 2>&1";
  check(std::system(start.c_str()) == 0, "start run");
  const std::string both = common + " --start-ps -500 --start-cycles 100 --before-cycles 16 --step-ps 100 --cycles 20" +
                           " --out " + folder + "/both.csv > /dev/null 2>&1";
  check(std::system(both.c_str()) == 0, "start and step run");
  const auto alone = read_step_table(folder + "/start.csv");
  const auto stepped = read_step_table(folder + "/both.csv");

  // Check the window, and the step on the first edge after it
  check(stepped.size() == 36 && stepped.begin()->first == -16, "16 cycles before the step and 20 after");
  for (long cycle = -16; cycle < 0; ++cycle)
    check_near(stepped.at(cycle), alone.at(100 + cycle), 1e-3, "window edge " + std::to_string(cycle));
  check_near(stepped.at(0), alone.at(100) - 100.0, 1.0, "first edge after the step");

  // Refuse a start with no length, or one shorter than the window
  const std::string no_length = common + " --start-ps -500 --step-ps 100 --cycles 20 --out " + folder +
                                "/bad.csv > /dev/null 2>&1";
  check(std::system(no_length.c_str()) != 0, "--start-ps without --start-cycles");
  const std::string short_start = common + " --start-ps -500 --start-cycles 8 --before-cycles 16 --step-ps 100" +
                                  " --cycles 20 --out " + folder + "/bad.csv > /dev/null 2>&1";
  check(std::system(short_start.c_str()) != 0, "a start shorter than the window");
});

}  // namespace

namespace {

// The pulse-width window reads a pulse of W - 5 ps narrow and W + 5 ps wide, either input leading
test::Register window_sampler("loop: the pulse-width window reads W - 5 ps narrow and W + 5 ps wide", [] {
  const test::Synthetic synthetic;
  const nsk::Tables tables = nsk::read_tables(synthetic.write("window"));
  for (double side : {-1.0, 1.0}) {
    for (double excess_ps : {-5.0, 5.0}) {
      nsk::Pll pll(tables, nsk::LogicKind::fixed);
      pll.force_controls(running(0, 2, true));
      pll.start_in_lock(0.35);
      pll.force_fdiv_ratio(1.0, 0.0, 1);
      // The pulse lasts the error plus the reset pulse; side -1: the reference leads (up), +1: fdiv leads (dn)
      const double error_ps = synthetic.pfd_window_ps + excess_ps - synthetic.pfd_reset_ps;
      pll.step_ref_phase_ps(side * error_ps);
      pll.run_ref_cycles(4);
      const std::string what = std::string(side < 0 ? "up" : "dn") + " leading, W " +
                               (excess_ps < 0 ? "- 5 ps" : "+ 5 ps");
      check(pll.pfd_wide() == (excess_ps > 0), what + " reads " + (pll.pfd_wide() ? "wide" : "narrow"));
    }
  }
});

// A DN pulse with no reference edge stops charging at W with hold_en high, and runs on with hold_en low
test::Register window_cut("loop: the window's cut stops a lone DN pulse at W only with hold_en high", [] {
  const test::Synthetic synthetic;
  const nsk::Tables tables = nsk::read_tables(synthetic.write("cut"));
  const double dn_a = synthetic.idn_ua * 1e-6;  // trim 2 carries the table's current
  const double expected_v = -dn_a * synthetic.pfd_window_ps * 1e-12 / (synthetic.c1_f + synthetic.c2_f);
  for (bool hold : {true, false}) {
    nsk::Pll pll(tables, nsk::LogicKind::fixed);
    nsk::Controls controls = running(0, 2, true);
    controls.hold_en = hold;
    pll.force_controls(controls);
    pll.start_in_lock(0.35);
    pll.force_fdiv_ratio(1.0, 0.0, 1);
    pll.run_ref_cycles(8);
    pll.run_for_ns(1.0);
    const double before_v = pll.vctrl_v();
    pll.stop_ref();
    pll.run_for_ns(60.0);
    const double change_v = pll.vctrl_v() - before_v;
    if (hold) {
      check_near(change_v, expected_v, 0.02 * std::fabs(expected_v), "hold_en high: one DN pulse of W");
      check(pll.pfd_cut(), "the detector is held by the cut");
    } else {
      check(change_v < 20 * expected_v, "hold_en low: DN runs on, vctrl moved " + std::to_string(change_v));
      check(!pll.pfd_cut(), "no cut with hold_en low");
    }
  }
});

}  // namespace
