// Command-line tests
#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "test.hpp"
#include "test_signals.hpp"

namespace {

using test::check;
using test::check_near;

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

struct Result {
  int status = -1;
  std::string out;
  std::string err;
  std::map<std::string, double> figures;
};

std::string quoted(const std::string& text) {
  std::string result = "'";
  for (char c : text) result += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return result + "'";
}

std::string slurp(const std::string& path) {
  std::ifstream file(path);
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

Result nskmeas(const std::vector<std::string>& arguments) {
  check(!test::cli_path().empty(), "path of nskmeas not given to the test runner");
  const std::string out_path = test::scratch_file("cli.out");
  const std::string err_path = test::scratch_file("cli.err");
  std::string command = quoted(test::cli_path());
  for (const auto& argument : arguments) command += " " + quoted(argument);
  command += " >" + quoted(out_path) + " 2>" + quoted(err_path);

  Result result;
  const int raw = std::system(command.c_str());
  check(raw != -1 && WIFEXITED(raw), "nskmeas did not run: " + command);
  result.status = WEXITSTATUS(raw);
  result.out = slurp(out_path);
  result.err = slurp(err_path);

  // Collect name = number lines
  std::istringstream lines(result.out);
  std::string name, equals;
  double value = 0;
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream fields(line);
    if (fields >> name >> equals >> value && equals == "=") result.figures[name] = value;
  }
  return result;
}

double figure(const Result& result, const std::string& name) {
  const auto found = result.figures.find(name);
  check(found != result.figures.end(), "no figure " + name + " in:\n" + result.out);
  return found->second;
}

void check_fails(const std::vector<std::string>& arguments, const std::string& what) {
  const Result result = nskmeas(arguments);
  check(result.status == 2, what + ": exit status " + std::to_string(result.status) + ", not 2");
  check(!result.err.empty(), what + ": no message on stderr");
  check(result.figures.empty(), what + ": printed figures");
}

// Loop run: 80 reference cycles, 100 ps reference step before edge 50
constexpr double period = 4 * ns;
constexpr int step_edge = 50;
constexpr int cycles = 80;

double loop_error_ps(int n) {
  if (n < step_edge) return 5 + 300 * std::exp(-n / 4.0);
  return 5 - 100 * std::exp(-(n - step_edge) / 4.0);
}

double reference_rise(int n) { return 2 * ns + n * period + (n >= step_edge ? 100 * ps : 0); }

std::string write_loop_wave(const std::string& name, bool dead_feedback) {
  std::vector<double> reference_rises, feedback_rises;
  for (int n = 0; n < cycles; ++n) {
    reference_rises.push_back(reference_rise(n));
    feedback_rises.push_back(reference_rise(n) + loop_error_ps(n) * ps);
  }
  const auto reference = test::clock_wave(reference_rises, 0.5 * period, 20 * ps, 0.7);
  auto feedback = test::clock_wave(feedback_rises, 0.4 * period, 20 * ps, 0.7);
  if (dead_feedback) feedback = test::Pwl{{0.0}, {0.0}};
  const test::Pwl supply{{0, 100 * ns, 100.001 * ns}, {-2e-3, -2e-3, -1e-3}};

  const double end = cycles * period + 4 * ns;
  const auto time = test::merged_time({&reference, &feedback, &supply}, end);
  const std::string path = test::scratch_file(name);
  test::write_wrdata(path, {"v(ref)", "v(fdiv)", "i(vdd)"}, time,
                     {test::sample(reference, time), test::sample(feedback, time),
                      test::sample(supply, time)});
  return path;
}

std::vector<std::string> loop_arguments(const std::string& wave) {
  return {"loop", "--wave", wave, "--ref", "v(ref)", "--fb", "v(fdiv)", "--supply", "i(vdd)",
          "--vdd", "0.7", "--level", "0.35", "--step-at", "201e-9", "--tol-ps", "25",
          "--hold", "16"};
}

const test::Register loop_run("cli: loop figures of a settling run", [] {
  double static_ps = 0;
  for (int n = step_edge - 16; n < step_edge; ++n) static_ps += loop_error_ps(n) / 16;
  double peak_ps = 0;
  for (int n = step_edge; n < cycles; ++n)
    peak_ps = std::max(peak_ps, std::fabs(loop_error_ps(n) - static_ps));

  const std::string table = test::scratch_file("loop_edges.csv");
  auto arguments = loop_arguments(write_loop_wave("loop.txt", false));
  arguments.insert(arguments.end(), {"--edges-out", table});
  const Result result = nskmeas(arguments);
  check(result.status == 0, "exit status " + std::to_string(result.status) + ": " + result.err);

  check_near(figure(result, "locked"), 1, 0, "locked");
  check_near(figure(result, "lock_time_ns"), 46, 1e-6, "lock time at edge 11");
  check_near(figure(result, "static_phase_error_ps"), static_ps, 1e-4, "static error");
  check_near(figure(result, "static_phase_error_signed_ps"), static_ps, 1e-4, "signed static");
  check_near(figure(result, "falling_edge_offset_ps"), static_ps - 400, 1e-4, "falling offset");
  check_near(figure(result, "power_mw"), 0.7, 1e-6, "power in the static window");
  check_near(figure(result, "step_peak_ps"), peak_ps, 1e-4, "step peak");
  check_near(figure(result, "edges_after_step"), 30, 0, "edges after the step");

  // Check the edge table
  std::istringstream rows(slurp(table));
  std::string row;
  std::vector<std::string> lines;
  while (std::getline(rows, row)) lines.push_back(row);
  check(lines.size() == cycles + 1, "header and 80 rows");
  check(lines[0] == "cycle,t_ref_ns,error_ps,edge_kind", "header: " + lines[0]);
  check(lines[1] == "0,2.000000,305.0000,lock", "first row: " + lines[1]);
  check(lines[step_edge + 1] == "50,202.100000,-95.0000,step", "step row: " + lines[step_edge + 1]);
});

const test::Register loop_dead("cli: loop with a dead feedback is not locked", [] {
  const Result result = nskmeas(loop_arguments(write_loop_wave("dead.txt", true)));
  check(result.status == 0, "exit status " + std::to_string(result.status));
  check_near(figure(result, "locked"), 0, 0, "not locked");
  check(!result.figures.count("lock_time_ns"), "no lock time");
  check(!result.figures.count("static_phase_error_ps"), "no static error");
  check(!result.figures.count("step_peak_ps"), "no step peak");
  check(result.err.find("not measured") != std::string::npos, "reason on stderr");
});

std::string write_clock_wave(const std::string& name) {
  const auto clock = test::clock_wave(test::regular_edges(100 * ps, 250 * ps, 20), 125 * ps,
                                      10 * ps, 0.7);
  const test::Pwl supply{{0, 1 * ns}, {-1.5e-3, -1.5e-3}};
  const auto time = test::merged_time({&clock}, 5.5 * ns);
  const std::string path = test::scratch_file(name);
  test::write_wrdata(path, {"v(ph0)", "vdd#branch"}, time,
                     {test::sample(clock, time), test::sample(supply, time)});
  return path;
}

const test::Register period_run("cli: period of a 4 GHz clock", [] {
  const std::string wave = write_clock_wave("clock.txt");
  const Result all = nskmeas({"period", "--wave", wave, "--col", "v(ph0)", "--level", "0.35"});
  check(all.status == 0, "exit status");
  check_near(figure(all, "period_ps"), 250, 1e-6, "period");
  check_near(figure(all, "freq_ghz"), 4, 1e-8, "frequency");
  check_near(figure(all, "edges"), 20, 0, "edge count");
  const Result last = nskmeas(
      {"period", "--wave", wave, "--col", "v(ph0)", "--level", "0.35", "--last", "5"});
  check_near(figure(last, "edges"), 5, 0, "last 5 edges");
  check_near(figure(last, "period_ps"), 250, 1e-6, "period of the last 5");
});

const test::Register edges_run("cli: edges one a line", [] {
  const std::string wave = write_clock_wave("clock.txt");
  const Result result = nskmeas(
      {"edges", "--wave", wave, "--col", "v(ph0)", "--level", "0.35", "--edge", "fall"});
  check(result.status == 0, "exit status");
  std::istringstream lines(result.out);
  std::vector<double> times;
  double time = 0;
  while (lines >> time) times.push_back(time);
  check(times.size() == 20, "20 falling edges");
  check_near(times.front(), 225 * ps, 1e-6 * ps, "first fall");
  check_near(times.back(), 4975 * ps, 1e-6 * ps, "last fall");
});

const test::Register power_run("cli: power of a known current", [] {
  const std::string wave = write_clock_wave("clock.txt");
  const Result result = nskmeas({"power", "--wave", wave, "--supply", "i(vdd)", "--vdd", "0.7",
                                 "--from", "1e-9", "--to", "4e-9"});
  check(result.status == 0, "exit status " + result.err);
  check_near(figure(result, "power_mw"), 1.05, 1e-9, "1.5 mA at 0.7 V");
});

std::string write_text(const std::string& name, const std::string& text) {
  const std::string path = test::scratch_file(name);
  std::ofstream(path) << text;
  return path;
}

std::vector<std::string> power_of(const std::string& wave) {
  return {"power", "--wave", wave, "--supply", "i(vdd)", "--vdd", "0.7", "--from", "0",
          "--to", "1e-12"};
}

const test::Register bad_input("cli: bad input exits 2", [] {
  const std::string good = write_text("good.txt", "time i(vdd)\n0 -1e-3\n1e-12 -1e-3\n");
  check(nskmeas(power_of(good)).status == 0, "the good file passes");

  check_fails(power_of(test::scratch_file("absent.txt")), "missing file");
  check_fails(power_of(write_text("garbled.txt", "time i(vdd)\n0 -1e-3\n1e-12 -1e-3x\n")),
              "garbled row");
  check_fails(power_of(write_text("one_row.txt", "time i(vdd)\n0 -1e-3\n")), "one row");
  check_fails(power_of(write_text("backwards.txt", "time i(vdd)\n0 -1e-3\n0 -1e-3\n")),
              "repeated time");
  check_fails({"power", "--wave", good, "--supply", "i(vss)", "--vdd", "0.7", "--from", "0",
               "--to", "1e-12"},
              "missing column");

  auto loop = loop_arguments(good);
  loop[6] = "v(nothere)";
  check_fails(loop, "loop with a missing column");
});

const test::Register bad_usage("cli: bad usage exits 2", [] {
  const std::string good = write_text("good.txt", "time i(vdd)\n0 -1e-3\n1e-12 -1e-3\n");
  auto arguments = power_of(good);
  arguments.push_back("--colour");
  arguments.push_back("red");
  check_fails(arguments, "unknown option");
  check_fails({"power", "--wave", good, "--supply", "i(vdd)", "--vdd", "0.7", "--from", "0"},
              "missing option");
  check_fails({"power", "--wave", good, "--supply", "i(vdd)", "--vdd", "0.7V", "--from", "0",
               "--to", "1e-12"},
              "garbled number");
  check_fails({"edges", "--wave", good, "--col", "i(vdd)", "--level", "0", "--edge", "up"},
              "unknown edge");
  check_fails({"jitter", "--wave", good}, "unknown command");
  check_fails({}, "no command");
});

}  // namespace
