// Release error tests
#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "release.hpp"
#include "test.hpp"
#include "test_signals.hpp"

namespace {

using test::check;
using test::check_near;

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double period = 4 * ns;

const std::vector<double> reference_rises{1 * ns, 5 * ns, 9 * ns};

const test::Register late_feedback("release: late first feedback edge is positive", [] {
  const auto first = meas::first_phase_error(reference_rises, {5.123 * ns}, 3.05 * ns, period);
  check(first.has_value(), "paired");
  check_near(first->error_s, 123 * ps, 1e-6 * ps, "error");
  check_near(first->reference_time_s, 5 * ns, 0, "reference edge");
  check_near(first->feedback_time_s, 5.123 * ns, 0, "feedback edge");
});

const test::Register early_feedback("release: early first feedback edge is negative", [] {
  const auto first = meas::first_phase_error(reference_rises, {4.9 * ns, 8.9 * ns}, 3.05 * ns,
                                             period);
  check(first.has_value(), "paired");
  check_near(first->error_s, -100 * ps, 1e-6 * ps, "error");
});

const test::Register before_enable("release: edges before enable do not count", [] {
  // Ignore the feedback edge at 3.0 ns and the reference edge at 1 ns, both before enable
  const auto first = meas::first_phase_error(reference_rises, {3.0 * ns, 5.05 * ns}, 3.05 * ns,
                                             period);
  check(first.has_value(), "paired");
  check_near(first->error_s, 50 * ps, 1e-6 * ps, "error from the edge after enable");
  const auto lone = meas::first_phase_error({1 * ns}, {3.3 * ns}, 3.05 * ns, period);
  check(!lone.has_value(), "no reference edge after enable");
});

const test::Register unpaired("release: a missing or distant feedback edge is no error", [] {
  check(!meas::first_phase_error(reference_rises, {}, 3.05 * ns, period), "no feedback");
  check(!meas::first_phase_error(reference_rises, {2 * ns}, 3.05 * ns, period),
        "feedback only before enable");
  check(!meas::first_phase_error({1 * ns, 5 * ns}, {7.2 * ns}, 3.05 * ns, period),
        "feedback more than half a period from the reference");
  test::check_throws([] { meas::first_phase_error(reference_rises, {5 * ns}, 3 * ns, 0); },
                     "zero period");
});

const test::Register pulse_difference("release: first pulse, up minus dn, both orders", [] {
  // A start-up glitch before enable, then up from 5.03 ns and dn from 5.17 ns, reset at 5.24 ns
  const std::vector<double> up_rise{0.14 * ns, 5.03 * ns}, up_fall{0.17 * ns, 5.24 * ns};
  const std::vector<double> dn_rise{0.14 * ns, 5.17 * ns}, dn_fall{0.17 * ns, 5.24 * ns};
  const auto up_wide = meas::first_pulse_difference_s(up_rise, up_fall, dn_rise, dn_fall, 3 * ns);
  check(up_wide.has_value(), "up first");
  check_near(*up_wide, 140 * ps, 1e-6 * ps, "up wider");
  const auto dn_wide = meas::first_pulse_difference_s(dn_rise, dn_fall, up_rise, up_fall, 3 * ns);
  check(dn_wide.has_value(), "dn first");
  check_near(*dn_wide, -140 * ps, 1e-6 * ps, "dn wider");
  check(!meas::first_pulse_difference_s(up_rise, up_fall, dn_rise, {0.17 * ns}, 3 * ns),
        "dn never falls");
  check(!meas::first_pulse_difference_s(up_rise, up_fall, {0.14 * ns}, {0.17 * ns}, 3 * ns),
        "no dn pulse after enable");
});

const test::Register spread("release: worst and mean, both orders", [] {
  const auto forward = meas::error_spread({150 * ps, -200 * ps, 20 * ps});
  const auto backward = meas::error_spread({20 * ps, -200 * ps, 150 * ps});
  check_near(forward.worst_s, -200 * ps, 1e-6 * ps, "worst keeps its sign");
  check_near(backward.worst_s, -200 * ps, 1e-6 * ps, "worst in the other order");
  check_near(forward.mean_s, -10 * ps, 1e-6 * ps, "mean");
  check_near(backward.mean_s, -10 * ps, 1e-6 * ps, "mean in the other order");
  const auto positive = meas::error_spread({-30 * ps, 40 * ps});
  check_near(positive.worst_s, 40 * ps, 1e-6 * ps, "positive worst");
  test::check_throws([] { meas::error_spread({}); }, "no errors");
});

// Command line: one run a file, first feedback edge offset_ps from the reference edge at 5 ns
std::string write_release_wave(const std::string& name, double offset_ps, bool dead_feedback) {
  const double vdd = 0.7;
  const auto reference = test::clock_wave({1 * ns, 5 * ns}, 2 * ns, 20 * ps, vdd);
  test::Pwl feedback = test::clock_wave({5 * ns + offset_ps * ps}, 2 * ns, 20 * ps, vdd);
  if (dead_feedback) feedback = test::Pwl{{0.0}, {0.0}};
  const test::Pwl enable{{0, 3.04 * ns, 3.06 * ns}, {0, 0, vdd}};

  // Detector pulses: the early input's output from its edge, both reset 60 ps after the later
  const double late = std::max(5 * ns, 5 * ns + offset_ps * ps);
  const double up_start = 5 * ns, dn_start = 5 * ns + offset_ps * ps;
  const double reset = late + 60 * ps;
  const auto pulse = [&](double start) {
    return test::Pwl{{0, start - 5 * ps, start + 5 * ps, reset - 5 * ps, reset + 5 * ps},
                     {0, 0, vdd, vdd, 0}};
  };
  const test::Pwl up = pulse(up_start), dn = pulse(dn_start);

  const auto time = test::merged_time({&reference, &feedback, &enable, &up, &dn}, 6 * ns);
  const std::string path = test::scratch_file(name);
  test::write_wrdata(path, {"v(ref_clk)", "v(fdiv)", "v(up)", "v(dn)", "v(pfd_en)"}, time,
                     {test::sample(reference, time), test::sample(feedback, time),
                      test::sample(up, time), test::sample(dn, time), test::sample(enable, time)});
  return path;
}

struct Result {
  int status = -1;
  std::string err;
  std::map<std::string, double> figures;
};

Result run_release(const std::string& waves, const std::string& fb_column = "v(fdiv)") {
  check(!test::cli_path().empty(), "path of nskmeas not given to the test runner");
  const std::string out_path = test::scratch_file("release.out");
  const std::string err_path = test::scratch_file("release.err");
  const std::string command = "'" + test::cli_path() + "' release --waves '" + waves +
                              "' --ref 'v(ref_clk)' --fb '" + fb_column +
                              "' --up 'v(up)' --dn 'v(dn)' --enable 'v(pfd_en)' --level 0.35"
                              " --ref-period 4e-9 >'" + out_path + "' 2>'" + err_path + "'";
  const int raw = std::system(command.c_str());
  check(raw != -1 && WIFEXITED(raw), "nskmeas did not run");
  Result result;
  result.status = WEXITSTATUS(raw);
  std::ifstream out(out_path), err(err_path);
  std::stringstream err_text;
  err_text << err.rdbuf();
  result.err = err_text.str();
  std::string name, equals;
  double value = 0;
  while (out >> name >> equals >> value)
    if (equals == "=") result.figures[name] = value;
  return result;
}

double figure(const Result& result, const std::string& name) {
  check(result.figures.count(name) != 0, "no figure " + name + "; stderr: " + result.err);
  return result.figures.at(name);
}

const test::Register cli_release("cli: release worst and mean over three runs", [] {
  const std::string waves = write_release_wave("release0.txt", 141, false) + "," +
                            write_release_wave("release1.txt", -78, false) + "," +
                            write_release_wave("release2.txt", 16, false);
  const Result result = run_release(waves);
  check(result.status == 0, "exit status " + std::to_string(result.status) + ": " + result.err);
  check_near(figure(result, "first_error_k0_ps"), 141, 0.01, "run 0");
  check_near(figure(result, "first_error_k1_ps"), -78, 0.01, "run 1");
  check_near(figure(result, "first_error_k2_ps"), 16, 0.01, "run 2");
  check_near(figure(result, "first_pulse_k0_ps"), 141, 0.01, "pulse 0");
  check_near(figure(result, "first_pulse_k1_ps"), -78, 0.01, "pulse 1");
  check_near(figure(result, "first_error_worst_ps"), 141, 0.01, "worst");
  check_near(figure(result, "first_error_worst_signed_ps"), 141, 0.01, "signed worst");
  check_near(figure(result, "first_error_mean_ps"), 79.0 / 3, 0.01, "mean");
  check_near(figure(result, "first_error_mean_signed_ps"), 79.0 / 3, 0.01, "signed mean");
});

const test::Register cli_release_dead("cli: release with a dead divider prints no worst", [] {
  const std::string waves = write_release_wave("release0.txt", -120, false) + "," +
                            write_release_wave("dead.txt", 0, true);
  const Result result = run_release(waves);
  check(result.status == 0, "exit status " + std::to_string(result.status));
  check_near(figure(result, "first_error_k0_ps"), -120, 0.01, "live run");
  check(!result.figures.count("first_error_k1_ps"), "no error of the dead run");
  check(!result.figures.count("first_error_worst_ps"), "no worst");
  check(!result.figures.count("first_error_mean_ps"), "no mean");
  check(result.err.find("not measured") != std::string::npos, "reason on stderr");
});

const test::Register cli_release_bad("cli: release with a bad input fails", [] {
  const std::string wave = write_release_wave("release0.txt", 50, false);
  const auto fails = [](const Result& result, const std::string& what) {
    check(result.status == 2, what + ": exit status " + std::to_string(result.status));
    check(result.figures.empty(), what + ": printed figures");
  };
  fails(run_release(wave, "v(nothing)"), "missing column");
  fails(run_release(test::scratch_file("absent.txt")), "missing file");
  fails(run_release(wave + ","), "empty name in the list");
  std::ofstream(test::scratch_file("garbled.txt")) << " time v(ref_clk)\n 0 0.1\n 1e-9 oops\n";
  fails(run_release(test::scratch_file("garbled.txt")), "garbled file");
});

}  // namespace
