// Oscillator tuning curve tests
#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

#include "osc.hpp"
#include "test.hpp"
#include "test_signals.hpp"
#include "waveform.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;

constexpr double ns = 1e-9;
constexpr double ghz = 1e9;
const double pi = std::acos(-1.0);

// Band b of a made-up ring: 3 GHz at 0.2 V, 8 GHz/V rising by 10 GHz/V^2, 6 % slower a code
double made_up_freq(int band, double vctrl) {
  const double x = vctrl - 0.2;
  return (3 * ghz + 8 * ghz * x + 10 * ghz * x * x) / std::pow(1.06, band);
}

double made_up_gain(int band, double vctrl) {
  return (8 * ghz + 20 * ghz * (vctrl - 0.2)) / std::pow(1.06, band);
}

struct Run {
  std::vector<double> time;
  std::vector<std::vector<double>> nodes;
  std::vector<double> vctrl;
};

// Ten phases of a ring whose band and control follow the given functions
Run ring_run(const std::function<int(double)>& band_at, const test::Pwl& vctrl_wave,
             double end_s, const std::vector<int>& order) {
  Run run;
  run.nodes.assign(meas::ring_nodes, {});
  constexpr double fine = 0.05e-12;
  constexpr int every = 10;
  double phase = 0;
  for (long k = 0; k * fine <= end_s; ++k) {
    const double t = k * fine;
    const double v = vctrl_wave.at(t);
    if (k % every == 0) {
      run.time.push_back(t);
      run.vctrl.push_back(v);
      for (std::size_t n = 0; n < meas::ring_nodes; ++n) {
        const double shifted = phase - static_cast<double>(order[n]) / meas::ring_nodes;
        run.nodes[n].push_back(0.35 + 0.35 * std::tanh(6 * std::sin(2 * pi * shifted)));
      }
    }
    phase += made_up_freq(band_at(t), v) * fine;
  }
  return run;
}

const std::vector<int> in_order{0, 1, 2, 3, 4, 5, 6, 7, 8, 9};

std::vector<const std::vector<double>*> node_list(const Run& run) {
  std::vector<const std::vector<double>*> list;
  for (const auto& node : run.nodes) list.push_back(&node);
  return list;
}

const test::Register hold_run("osc: hold frequency and phase order", [] {
  const test::Pwl vctrl{{0.0}, {0.35}};
  const auto band3 = [](double) { return 3; };
  const Run good = ring_run(band3, vctrl, 2 * ns, in_order);
  const auto hold = meas::measure_hold(good.time, node_list(good), good.vctrl, 0.35, 0.02,
                                       0.3 * ns, 2 * ns);
  check_near(hold.freq_hz / made_up_freq(3, 0.35), 1, 2e-5, "frequency");
  check_near(hold.vctrl_v, 0.35, 1e-12, "control voltage");
  check(hold.in_order, "ten phases in order");

  // Swap two neighbouring phases
  const Run swapped = ring_run(band3, vctrl, 2 * ns, {0, 1, 2, 4, 3, 5, 6, 7, 8, 9});
  check(!meas::measure_hold(swapped.time, node_list(swapped), swapped.vctrl, 0.35, 0.02,
                            0.3 * ns, 2 * ns).in_order,
        "n3 and n4 swapped is out of order");

  // Pairs of phases, as in a wrong mode
  const Run paired = ring_run(band3, vctrl, 2 * ns, {0, 0, 2, 2, 4, 4, 6, 6, 8, 8});
  check(!meas::measure_hold(paired.time, node_list(paired), paired.vctrl, 0.35, 0.02, 0.3 * ns,
                            2 * ns).in_order,
        "paired phases are out of order");

  // A window shorter than one period
  check_throws([&] { meas::measure_hold(good.time, node_list(good), good.vctrl, 0.35, 0.02,
                                        0.3 * ns, 0.45 * ns); }, "short window");
});

const test::Register ramp_run("osc: ramp points lie on the curve", [] {
  const test::Pwl vctrl{{0.0, 0.5 * ns, 4.5 * ns}, {0.2, 0.2, 0.5}};
  const Run run = ring_run([](double) { return 0; }, vctrl, 4.5 * ns, in_order);
  const auto points = meas::measure_ramp(run.time, run.nodes[0], run.vctrl, 0.35, 0.02,
                                         0.5 * ns, 4.5 * ns);
  check(points.size() >= 12, "a point a period, got " + std::to_string(points.size()));
  for (const auto& point : points)
    check_near(point.freq_hz / made_up_freq(0, point.vctrl_v), 1, 1e-3, "point on the curve");
  check(points.front().vctrl_v < points.back().vctrl_v, "points follow the ramp");
});

const test::Register gain_run("osc: local gain of a known curve", [] {
  std::vector<meas::TuningPoint> points;
  for (double v = 0.5; v > 0.19; v -= 0.0125) points.push_back({v, made_up_freq(0, v)});
  points.push_back({0.3505, 1.0});  // within the merge distance of a kept point
  const auto curve = meas::sorted_curve(points, 0.002);
  check(curve.size() == 25, "merged curve has 25 points, got " + std::to_string(curve.size()));
  check(curve.front().vctrl_v < curve.back().vctrl_v, "sorted by control voltage");
  const auto range = meas::local_gain_range(curve, 0.01);
  check_near(range.min_hz_per_v, made_up_gain(0, 0.20625), 1e6, "least slope at the bottom");
  check_near(range.max_hz_per_v, made_up_gain(0, 0.49375), 1e6, "greatest slope at the top");
  check_near(meas::local_gain_at(curve, 0.33, 0.01), made_up_gain(0, 0.33125), 1e6, "gain at 0.33 V");
  check_near(meas::frequency_at(curve, 0.33), made_up_freq(0, 0.33), 2e6, "frequency at 0.33 V");
  check_throws([&] { meas::frequency_at(curve, 0.6); }, "outside the curve");
});

const test::Register reach_run("osc: reach, overlap and search bands", [] {
  // Steps of 10 % and 4 % around band 1
  const std::vector<double> vmid{4.4 * ghz, 4.0 * ghz, 3.846 * ghz};
  const std::vector<double> bottom{4.0 * ghz, 3.7 * ghz, 3.5 * ghz};
  const std::vector<double> top{4.9 * ghz, 4.3 * ghz, 4.2 * ghz};
  const auto reach = meas::per_side_reach(bottom, vmid, top, 0.008);
  check_near(reach[1].up_pct, 7.5, 1e-9, "band 1 up");
  check_near(reach[1].down_pct, 100 * (4.0 / 3.7 - 1), 1e-9, "band 1 down");
  check_near(reach[1].up_needed_pct, 5 + 0.8 + 1, 1e-9, "band 1 up needs half the step above");
  check_near(reach[1].down_needed_pct, 100 * (4.0 / 3.846 - 1) / 2 + 1.8, 1e-9,
             "band 1 down needs half the step below");
  check_near(reach[0].up_needed_pct, reach[0].down_needed_pct, 1e-12, "band 0 uses its one step");

  // Least overlap in the first pair, then in the last pair
  check_near(meas::least_overlap(bottom, top).pct, 100 * (4.3 - 4.0) / 4.3, 1e-9, "first pair");
  check(meas::least_overlap(bottom, top).faster_band == 0, "first pair named");
  const std::vector<double> bottom2{3.9 * ghz, 4.1 * ghz, 3.5 * ghz};
  check_near(meas::least_overlap(bottom2, top).pct, 100 * (4.2 - 4.1) / 4.2, 1e-9, "last pair");
  check(meas::least_overlap(bottom2, top).faster_band == 1, "last pair named");

  // Nearer band above, nearer band below, both in the tie zone
  const auto above = meas::search_candidates(vmid, 4.05 * ghz, 0.008);
  check(above.size() == 1 && above[0] == 1, "target just above band 1 keeps band 1");
  const auto below = meas::search_candidates(vmid, 4.35 * ghz, 0.008);
  check(below.size() == 1 && below[0] == 0, "target just below band 0 keeps band 0");
  const auto tie = meas::search_candidates(vmid, 4.2 * ghz, 0.008);
  check(tie.size() == 2, "target midway keeps either band");
  check(meas::search_candidates(vmid, 5 * ghz, 0.008) == std::vector<int>{0}, "above band 0");
  check(meas::search_candidates(vmid, 3 * ghz, 0.008) == std::vector<int>{2}, "below band 2");
  check_throws([] { meas::search_candidates({4 * ghz, 4.1 * ghz}, 4 * ghz, 0.008); },
               "bands out of order");
});

const test::Register range_run("osc: loop-gain range in both orders", [] {
  std::istringstream first("ref_mhz,band,trim,crossover_mhz,phase_margin_deg\n"
                           "212.5,9,2,7.5,61\n250,6,2,12.5,52\n");
  const auto a = meas::loop_range(first, "first");
  std::istringstream second("# comment\nref_mhz,band,trim,crossover_mhz,phase_margin_deg\n"
                            "250,6,2,12.5,52\n212.5,9,2,7.5,61\n");
  const auto b = meas::loop_range(second, "second");
  for (const auto& range : {a, b}) {
    check_near(range.crossover_min_mhz, 7.5, 0, "least crossover");
    check_near(range.crossover_max_mhz, 12.5, 0, "greatest crossover");
    check_near(range.phase_margin_min_deg, 52, 0, "least margin");
    check(range.points == 2, "two points");
  }
  std::istringstream garbled("ref_mhz,band,trim,crossover_mhz,phase_margin_deg\n250,6,2,x,52\n");
  check_throws([&] { meas::loop_range(garbled, "garbled"); }, "garbled crossover");
  std::istringstream short_row("ref_mhz,band,trim,crossover_mhz,phase_margin_deg\n250,6,2,9\n");
  check_throws([&] { meas::loop_range(short_row, "short"); }, "missing field");
  std::istringstream empty("ref_mhz,band,trim,crossover_mhz,phase_margin_deg\n");
  check_throws([&] { meas::loop_range(empty, "empty"); }, "no rows");
});

// Two-band tuning run: start at vmid, band 0 down the window, band 1 up it
struct TuningFiles {
  std::string wave;
  std::string schedule;
};

TuningFiles write_tuning_run(const std::string& name, const std::string& schedule_text) {
  const test::Pwl vctrl{{0, 1.5 * ns, 3.5 * ns, 5 * ns, 8 * ns, 11 * ns, 14 * ns, 16 * ns},
                        {0.35, 0.35, 0.5, 0.5, 0.2, 0.2, 0.5, 0.5}};
  const auto band_at = [](double t) { return t < 9.5 * ns ? 0 : 1; };
  const Run run = ring_run(band_at, vctrl, 16 * ns, in_order);
  std::vector<std::string> names;
  for (std::size_t n = 0; n < meas::ring_nodes; ++n) names.push_back("v(n" + std::to_string(n) + ")");
  names.push_back("v(vctrl)");
  auto columns = run.nodes;
  columns.push_back(run.vctrl);
  TuningFiles files{test::scratch_file(name + ".txt"), test::scratch_file(name + ".csv")};
  test::write_wrdata(files.wave, names, run.time, columns);
  std::ofstream(files.schedule) << schedule_text;
  return files;
}

const std::string good_schedule =
    "kind,band,from_s,to_s\n"
    "start,0,0.5e-9,1.5e-9\nramp,0,1.5e-9,3.5e-9\ntop,0,3.7e-9,5e-9\nramp,0,5e-9,8e-9\n"
    "bottom,0,8.2e-9,9.5e-9\nbottom,1,9.7e-9,11e-9\nramp,1,11e-9,14e-9\ntop,1,14.2e-9,16e-9\n";

struct Result {
  int status = -1;
  std::map<std::string, double> figures;
};

Result run_cli(const std::vector<std::string>& arguments) {
  check(!test::cli_path().empty(), "path of nskmeas not given to the test runner");
  const std::string out = test::scratch_file("osc_cli.out");
  std::string command = "'" + test::cli_path() + "'";
  for (const auto& argument : arguments) command += " '" + argument + "'";
  command += " >'" + out + "' 2>/dev/null";
  const int raw = std::system(command.c_str());
  check(raw != -1 && WIFEXITED(raw), "nskmeas did not run");
  Result result;
  result.status = WEXITSTATUS(raw);
  std::ifstream lines(out);
  std::string name, equals;
  double value = 0;
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream fields(line);
    if (fields >> name >> equals >> value && equals == "=") result.figures[name] = value;
  }
  return result;
}

std::vector<std::string> osc_arguments(const TuningFiles& files, const std::string& table,
                                       const std::string& candidates) {
  return {"osc", "--wave", files.wave, "--schedule", files.schedule, "--level", "0.35",
          "--vmid", "0.35", "--refs-mhz", "212.5,250", "--ratio", "16", "--table-out", table,
          "--candidates-out", candidates};
}

const test::Register cli_run("osc: whole tuning run through the command line", [] {
  const auto files = write_tuning_run("osc_good", good_schedule);
  const std::string table = test::scratch_file("osc_table.csv");
  const std::string candidates = test::scratch_file("osc_candidates.csv");
  const Result result = run_cli(osc_arguments(files, table, candidates));
  check(result.status == 0, "exit status " + std::to_string(result.status));
  const auto figure = [&](const std::string& name) {
    const auto found = result.figures.find(name);
    check(found != result.figures.end(), "no figure " + name);
    return found->second;
  };
  check_near(figure("start_ok"), 1, 0, "start");
  check_near(figure("phase_order_ok"), 1, 0, "order");
  check_near(figure("f_low_ghz"), made_up_freq(1, 0.2) / ghz, 1e-4, "band 1 bottom");
  check_near(figure("f_low_band"), 1, 0, "lowest band");
  check_near(figure("f_high_ghz"), made_up_freq(0, 0.5) / ghz, 1e-3, "band 0 top");
  const double overlap = 100 * (made_up_freq(1, 0.5) - made_up_freq(0, 0.2)) / made_up_freq(1, 0.5);
  check_near(figure("overlap_min_pct"), overlap, 0.02, "overlap");
  check_near(figure("band0_f_vmid_ghz"), made_up_freq(0, 0.35) / ghz, 1e-3, "band 0 at vmid");
  check_near(figure("band1_kvco_max_ghz_per_v"), made_up_gain(1, 0.49) / ghz, 0.2, "band 1 top slope");
  check_near(figure("band0_reach_up_pct"),
             100 * (made_up_freq(0, 0.5) / made_up_freq(0, 0.35) - 1), 0.05, "band 0 reach up");

  // 3.4 GHz lies below band 1 at vmid (4.17 GHz), so the search keeps band 1
  std::ifstream lines(candidates);
  std::string header, row;
  std::getline(lines, header);
  check(header == "ref_mhz,band,lock_vctrl_v,kvco_ghz_per_v", "candidates header");
  std::getline(lines, row);
  check(row.rfind("212.5,1,", 0) == 0, "212.5 MHz keeps band 1, got " + row);
  std::istringstream fields(row.substr(8));
  double lock_v = 0, gain = 0;
  char comma = 0;
  fields >> lock_v >> comma >> gain;
  const double x = (-8 + std::sqrt(64 + 40 * (3.4 * 1.06 - 3))) / 20;
  check_near(lock_v, 0.2 + x, 0.002, "lock voltage for 3.4 GHz");
  check_near(gain, made_up_gain(1, 0.2 + x) / ghz, 0.2, "gain at the lock voltage");
  std::ifstream osc_table(table);
  std::getline(osc_table, header);
  std::getline(osc_table, header);
  check(header == "band,vctrl_v,freq_ghz", "table header");
});

const test::Register cli_bad("osc: bad input exits 2", [] {
  const std::string table = test::scratch_file("osc_bad_table.csv");
  const std::string candidates = test::scratch_file("osc_bad_candidates.csv");
  const auto no_top = write_tuning_run(
      "osc_no_top", "kind,band,from_s,to_s\nstart,0,0.5e-9,1.5e-9\ntop,0,3.7e-9,5e-9\n"
                    "bottom,0,8.2e-9,9.5e-9\nbottom,1,9.7e-9,11e-9\n");
  check(run_cli(osc_arguments(no_top, table, candidates)).status == 2, "band 1 without a top");
  const auto garbled = write_tuning_run("osc_garbled", "kind,band,from_s,to_s\nhold,0,1e-9,2e-9\n");
  check(run_cli(osc_arguments(garbled, table, candidates)).status == 2, "unknown window kind");
  auto missing = write_tuning_run("osc_missing", good_schedule);
  missing.wave = test::scratch_file("osc_absent.txt");
  check(run_cli(osc_arguments(missing, table, candidates)).status == 2, "missing wave file");
  auto no_refs = osc_arguments(write_tuning_run("osc_refs", good_schedule), table, candidates);
  no_refs[10] = "250,x";
  check(run_cli(no_refs).status == 2, "garbled reference list");
});

}  // namespace
