// Logic bench around the loop model
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <random>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "Vnsk_logic.h"
#include "Vnsk_logic___024root.h"
#include "pllmodel.hpp"
#include "rot_def.hpp"

namespace {

// Register map
constexpr unsigned addr_ctrl = 0x0;
constexpr unsigned addr_band = 0x1;
constexpr unsigned addr_trim = 0x2;
constexpr unsigned addr_status = 0x3;
constexpr unsigned addr_count_low = 0x4;
constexpr unsigned addr_count_high = 0x5;
constexpr unsigned addr_search_count = 0x6;
constexpr unsigned addr_restarts = 0x7;
constexpr unsigned addr_events = 0x8;
constexpr unsigned addr_id = 0xF;

constexpr unsigned ctrl_enable = 0x01;
constexpr unsigned ctrl_auto_relock = 0x02;
constexpr unsigned ctrl_manual_band = 0x04;
constexpr unsigned ctrl_manual_trim = 0x08;

constexpr unsigned status_locked = 0x01;
constexpr unsigned status_lost_lock = 0x02;
constexpr unsigned status_search_done = 0x04;
constexpr unsigned status_search_failed = 0x08;
constexpr unsigned status_ref_absent = 0x10;
constexpr unsigned status_lock_timeout = 0x20;
constexpr unsigned status_fdiv_absent = 0x40;
constexpr unsigned status_busy = 0x80;

constexpr unsigned events_ref_gap = 0x01;

// Limits the cases are held to
constexpr double cold_lock_limit_us = 10.0;
constexpr double lock_window_cycles = 256;
constexpr double phase_tolerance_ps = 25.0;

// Case bookkeeping: a case with a failed check is a miss and stays in the count
struct Tally {
  int cases = 0;
  int failures = 0;
  int listed_misses = 0;
  int case_failures = 0;
  std::string name;
  std::vector<std::string> misses;
  std::vector<std::string> listed;

  void begin(const std::string& case_name) {
    name = case_name;
    case_failures = 0;
    ++cases;
    std::cerr << "logic: case " << name << "\n";
  }
  bool check(bool ok, const std::string& what) {
    if (!ok) {
      ++case_failures;
      std::cerr << "logic:   FAIL " << what << "\n";
    }
    return ok;
  }
  void note(const std::string& what) { std::cerr << "logic:   " << what << "\n"; }

  // Count a listed case's miss apart; a listed case that passes is a failure until its line is removed
  void end() {
    const bool is_listed = std::find(listed.begin(), listed.end(), name) != listed.end();
    if (case_failures > 0) misses.push_back(name);
    if (is_listed && case_failures > 0) {
      ++listed_misses;
      std::cerr << "logic:   listed miss\n";
    } else if (is_listed) {
      ++failures;
      std::cerr << "logic:   FAIL a listed miss now passes; remove it from the list\n";
    } else {
      failures += case_failures;
      std::cerr << "logic:   " << (case_failures ? "miss" : "pass") << "\n";
    }
  }
};

// Read the names of the listed misses, one a line, each followed by its reason
std::vector<std::string> read_listed(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("no list of misses at " + path);
  std::vector<std::string> names;
  std::string line;
  while (std::getline(file, line)) {
    if (line.empty() || line[0] == '#') continue;
    std::istringstream words(line);
    std::string name, reason;
    words >> name;
    std::getline(words, reason);
    if (reason.find_first_not_of(" \t") == std::string::npos)
      throw std::runtime_error("listed miss " + name + " has no reason in " + path);
    names.push_back(name);
  }
  return names;
}

Tally tally;

// Search count windows seen in every run (design review R1)
struct WindowWatch {
  long windows = 0;
  long bad_edges = 0;
  long compared = 0;
  long wrong_counts = 0;
  bool counting = false;
} watch;

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

std::string hex(unsigned value) {
  char text[16];
  std::snprintf(text, sizeof text, "0x%02X", value);
  return text;
}

// The trim table as written in the package
std::vector<unsigned> read_trim_table(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot read " + path);
  std::stringstream text;
  text << file.rdbuf();
  const std::string source = text.str();
  const std::size_t start = source.find("TRIM_TABLE [3][16]");
  if (start == std::string::npos) throw std::runtime_error("no TRIM_TABLE [3][16] in " + path);
  const std::size_t stop = source.find(';', start);
  const std::string body = source.substr(start, stop - start);
  const std::regex entry("2'([bdh])([0-9a-fA-F]+)");
  std::vector<unsigned> values;
  for (auto it = std::sregex_iterator(body.begin(), body.end(), entry); it != std::sregex_iterator(); ++it) {
    const int base = (*it)[1] == "b" ? 2 : (*it)[1] == "d" ? 10 : 16;
    values.push_back(static_cast<unsigned>(std::stoul((*it)[2].str(), nullptr, base)) & 3u);
  }
  if (values.size() != 48) throw std::runtime_error("TRIM_TABLE has " + std::to_string(values.size()) + " entries");
  return values;
}

std::vector<unsigned> trim_table;

unsigned table_trim(unsigned ref_range, unsigned band) { return trim_table[16 * std::min(ref_range, 2u) + band]; }

// The phase rotator's state in the RTL, checked at every evaluation against the definition (tb/rot_def.hpp):
// at each fdiv edge, a select changes only on a side with no leg on and never on a hold, one leg changes at
// most, the selects are the code's own (an idle side's one of its two allowed), the word after a falling edge is
// the code's and the decoded output position is the code's, and the state equals the reference model's update of
// the state before, with the step that rising edge takes: rot_step as the synchroniser hands it to the rotator,
// or the manual walk's; between edges nothing moves; the fdiv domain's reset gives code 0.
//
// An upset is armed by a case (arm_upset): right after the first rising edge that moves the code from `from` to
// `to` as the reference model gives it, the watch writes `taken` into the code register through rootp, and that
// state, the selects as the edge gave them, becomes the reference. The falling edge after it (the word follows the upset code) and
// the next rising edge (the selects' repair) are the upset's own: they are held to the reference model but not
// to the rules of normal operation. Every other edge is checked in full.
struct RotWatch {
  rotdef::State last;
  rotdef::State ref;
  bool last_fdiv = false;
  bool last_reset = true;   // the fdiv domain's reset, as seen at the last evaluation
  bool powered = false;     // an fdiv edge or a fall of the fdiv domain's reset seen
  bool last_manual = false; // the fdiv domain's manual switch, target and synchronised rot_step, as the next
  int last_target = 0;      // rising edge takes them
  unsigned last_step = 0;
  long evaluations = 0;
  long rises = 0;
  long falls = 0;
  long ups = 0;
  long downs = 0;
  long sa_changes = 0;
  long sb_changes = 0;
  long violations = 0;
  std::string first_violation;
  // An armed upset: the update it lands on and the code it writes, the state the write left, the edges left that
  // are the upset's own, and the rising edges from the upset until the selects were the code's own (-1 until then)
  bool upset_armed = false;
  int upset_from = 0, upset_to = 0, upset_taken = 0;
  rotdef::State upset_state;
  int upset_edges_left = 0;
  long upsets = 0;
  long upset_rise = -1;
  long rises_to_own = -1;
  // Called after each falling edge with the state and the time; returns the next rot_step (0 hold, 1 up, 2 down)
  std::function<unsigned(const rotdef::State&, double)> at_fall;

  static rotdef::State read(const Vnsk_logic* top) {
    return rotdef::State{static_cast<int>(top->rootp->nsk_logic__DOT__u_rot__DOT__code_q),
                         static_cast<std::uint16_t>(top->rot_w_o), static_cast<unsigned>(top->rot_sa_o),
                         static_cast<unsigned>(top->rot_sb_o)};
  }

  // The first rising edge from `from` to `to` after this call leaves `taken` in the code register
  void arm_upset(int from, int to, int taken) {
    upset_armed = true;
    upset_from = from;
    upset_to = to;
    upset_taken = taken;
  }

  void violation(const std::string& what, double t_s) {
    ++violations;
    if (first_violation.empty()) first_violation = what + " at " + format("%.3f us", t_s * 1e6);
  }

  void eval(nsk::Pll& pll) {
    const Vnsk_logic* top = pll.rtl();
    rotdef::State now = read(top);
    const bool fdiv = top->fdiv_i;
    const bool reset = !top->rootp->nsk_logic__DOT__u_fdiv_reset__DOT__sync_q;
    const unsigned taken = top->rootp->nsk_logic__DOT__u_rot_target_sync__DOT__stable_q;
    const double t_s = pll.time_s();
    ++evaluations;
    // Verilator starts every flop at zero, and a reset that is low from time zero acts at the domain's first
    // edge: the state is judged from then on, and from any later fall of the reset
    if (!powered && (fdiv != last_fdiv || (reset && !last_reset))) powered = true;
    if (!powered) {
      ref = now;
    } else if (reset || last_reset) {
      // In reset, and at the edge that releases it, the state is reset's
      if (now != rotdef::reset_state()) violation("the state is not reset's while the fdiv domain is reset", t_s);
      ref = now;
    } else if (fdiv != last_fdiv) {
      rotdef::Step step = rotdef::Step::hold;
      if (fdiv) {
        ++rises;
        step = last_manual ? rotdef::manual_step(ref.code, last_target)
             : last_step == 1 ? rotdef::Step::up : last_step == 2 ? rotdef::Step::down : rotdef::Step::hold;
      } else {
        ++falls;
      }
      const rotdef::State expect = fdiv ? rotdef::rise(ref, step) : rotdef::fall(ref);
      const bool upset_edge = fdiv && upset_armed && ref.code == upset_from && expect.code == upset_to;
      const bool upset_own = !upset_edge && upset_edges_left > 0;
      if (upset_edge) {
        // The edge itself is normal operation, checked in full; then the code register is overwritten, and
        // the state read back is the upset's
        const std::string broken = rotdef::check_edge(last, now, fdiv);
        if (!broken.empty()) violation(broken, t_s);
        if (now != expect) violation("the state differs from the reference model's", t_s);
        top->rootp->nsk_logic__DOT__u_rot__DOT__code_q = static_cast<CData>(upset_taken);
        upset_state = rotdef::State{upset_taken, now.w, now.sa, now.sb};
        now = read(top);
        if (now != upset_state) violation("the code register did not take the upset written into it", t_s);
        upset_armed = false;
        upset_edges_left = 2;
        upset_rise = rises;
        rises_to_own = -1;
        ++upsets;
      } else {
        if (upset_own) --upset_edges_left;
        const std::string broken = upset_own ? "" : rotdef::check_edge(last, now, fdiv);
        if (!broken.empty()) violation(broken, t_s);
        if (now != expect) violation("the state differs from the reference model's", t_s);
        if (!upset_own && !fdiv && std::fabs(decoded_phases(now) - rotdef::position_phases(now.code)) > 1e-9)
          violation("the outputs' position differs from the code's", t_s);
      }
      if (fdiv && upset_rise >= 0 && rises_to_own < 0 && rotdef::selects_own(now)) rises_to_own = rises - upset_rise;
      const int moved = ((now.code - last.code) % rotdef::codes + rotdef::codes) % rotdef::codes;
      if (moved == 1) ++ups;
      if (moved == rotdef::codes - 1) ++downs;
      if (now.sa != last.sa) ++sa_changes;
      if (now.sb != last.sb) ++sb_changes;
      ref = now;
      if (!fdiv && at_fall) pll.set_rot_step(at_fall(now, t_s));
    } else if (now != last) {
      violation("the rotator moved with no fdiv edge", t_s);
      ref = now;
    }
    last = now;
    last_fdiv = fdiv;
    last_reset = reset;
    last_manual = (taken >> 8) & 1u;
    last_target = static_cast<int>(taken & 0xFFu);
    last_step = top->rootp->nsk_logic__DOT__u_rot_step_sync__DOT__sync_q;
  }

  // Position of cell 0's output in phases after ph0 (0 to 10), from the word and the selects as the rotator
  // mixes them: A = ph(2 sa), B = ph(2 sb + 1), weight on B the legs on B over 16; -1 for a mix of phases
  // that are not neighbours
  static double decoded_phases(const rotdef::State& s) {
    int sa = -1, sb = -1;
    for (int k = 0; k < rotdef::selects; ++k) {
      if (s.sa == (1u << k)) sa = k;
      if (s.sb == (1u << k)) sb = k;
    }
    if (sa < 0 || sb < 0) return -1;
    const int a = 2 * sa, b = 2 * sb + 1;
    const int on_b = rotdef::popcount(s.w);
    if (on_b == 0) return a;
    if (on_b == rotdef::legs) return b;
    const int d = ((b - a) % 10 + 10) % 10;
    if (d == 1) return a + on_b / 16.0;
    if (d == 9) return std::fmod(a - on_b / 16.0 + 10.0, 10.0);
    return -1;
  }
};

// A model with the window watch attached
struct Run {
  explicit Run(const nsk::Tables& tables) : pll(tables), tables_(tables) {
    pll.on_logic_eval([this](double) {
      const Vnsk_logic* top = pll.rtl();
      const bool counting = top->rootp->nsk_logic__DOT__u_sequencer__DOT__counting;
      if (counting) {
        if (!watch.counting) {
          ++watch.windows;
          window_start_ = pll.ref_cycles();
          window_band_ = top->band_o;
        }
        if (top->div_rst_o || top->pfd_en_o || !top->preset_o) ++watch.bad_edges;
      } else if (watch.counting && compare_counts && ref_mhz > 0) {
        // Compare the count with f(band, vmid) over the window's reference cycles
        const long cycles = pll.ref_cycles() - window_start_;
        const double expected =
            2.0 * cycles * tables_.osc.freq_ghz_at(window_band_, tables_.blocks.vmid_v) * 1000 / 16 / ref_mhz;
        const unsigned count = top->rootp->nsk_logic__DOT__u_sequencer__DOT__search_count_q;
        ++watch.compared;
        if (std::fabs(count - std::min(expected, 255.0)) > 1.0 + 1e-9 && count >= 8) {
          ++watch.wrong_counts;
          std::cerr << "logic:   band " << window_band_ << " counted " << count << " over " << cycles
                    << " cycles, f(band, vmid) gives " << format("%.2f", expected) << "\n";
        }
      }
      watch.counting = counting;
      if (rot) rot->eval(pll);
      if (on_eval) on_eval();
    });
  }

  // Reset with the clocks running, then release
  void start(double start_ref_mhz, double reg_mhz) {
    ref_mhz = start_ref_mhz;
    pll.set_ref_mhz(ref_mhz);
    pll.set_reg_mhz(reg_mhz);
    pll.set_reset(true);
    pll.run_for_ns(50);
    pll.set_reset(false);
    release_s = pll.time_s();

    // The register port's reset synchroniser lets go on the third edge
    pll.reg_idle(4);
  }

  void enable(double ref_mhz, unsigned extra = 0) {
    pll.reg_write(addr_ctrl, ctrl_enable | extra | (nsk::ref_range_code(ref_mhz) << 4));
  }

  // Run until the condition holds or the time is up; true when it held
  bool run_until(const std::function<bool()>& condition, double limit_us, double step_ns = 4.0) {
    const double end_s = pll.time_s() + limit_us * 1e-6;
    while (pll.time_s() < end_s) {
      if (condition()) return true;
      pll.run_for_ns(step_ns);
    }
    return condition();
  }

  // Longest stretch of the condition over a run; the time it was true in all
  double run_watching(const std::function<bool()>& condition, double duration_us, double step_ns = 4.0) {
    const double end_s = pll.time_s() + duration_us * 1e-6;
    double true_s = 0;
    while (pll.time_s() < end_s) {
      const double before = pll.time_s();
      pll.run_for_ns(step_ns);
      if (condition()) true_s += pll.time_s() - before;
    }
    return true_s * 1e6;
  }

  double since_release_us() const { return (pll.time_s() - release_s) * 1e6; }
  unsigned status() { return pll.reg_read(addr_status); }
  unsigned ref_count() {
    const unsigned low = pll.reg_read(addr_count_low);
    const unsigned high = pll.reg_read(addr_count_high);
    return (high << 8) | low;
  }
  bool pfd_en() const { return pll.rtl()->pfd_en_o; }
  bool lock() const { return pll.rtl()->lock_o; }
  bool sequencer_locked() const { return pll.rtl()->rootp->nsk_logic__DOT__u_sequencer__DOT__locked_state; }

  nsk::Pll pll;
  double release_s = 0;
  double ref_mhz = 0;
  bool compare_counts = false;
  std::function<void()> on_eval;  // after every evaluation of the RTL
  RotWatch* rot = nullptr;        // the rotator's checks, at every evaluation

 private:
  nsk::Tables tables_;
  long window_start_ = 0;
  unsigned window_band_ = 0;
};

// A band the loop can hold at a reference, from the tables
bool band_reaches(const nsk::Tables& tables, unsigned band, double ref_mhz) {
  try {
    const double v = nsk::lock_vctrl_v(tables, band, ref_mhz);
    return v >= 0.2 - 1e-9 && v <= tables.blocks.vdd_v - 0.2 + 1e-9;
  } catch (const std::exception&) {
    return false;
  }
}

// Cold start: lock within the limit, held, on a band that reaches, with the table's trim
void cold_start(const nsk::Tables& tables, const std::string& shape, double ref_mhz) {
  tally.begin("cold_start_" + format("%.1f", ref_mhz) + "_" + shape);
  Run run(tables);
  run.compare_counts = true;
  run.start(ref_mhz, 200.0);
  run.enable(ref_mhz);
  const bool locked = run.run_until([&] { return run.lock(); }, cold_lock_limit_us);
  const double lock_us = run.since_release_us();
  tally.note(locked ? "lock_o at " + format("%.2f us", lock_us) : "no lock_o");
  tally.check(locked, "lock_o within " + format("%.0f us", cold_lock_limit_us) + " of reset release");
  const double low_us = run.run_watching([&] { return !run.lock(); }, 20.0 - lock_us);
  tally.check(low_us == 0, "lock_o held to 20 us (low for " + format("%.3f us", low_us) + ")");
  const unsigned band = run.pll.band();
  const unsigned trim = run.pll.trim();
  const unsigned status = run.status();
  tally.note("band " + std::to_string(band) + ", trim " + std::to_string(trim) + ", status " + hex(status) +
             ", phase error " + format("%.1f ps", run.pll.phase_error_ps()));
  tally.check((status & (status_locked | status_search_done | status_search_failed | status_lost_lock |
                         status_busy)) == (status_locked | status_search_done),
              "status locked and search done, no failure, loss or busy");
  tally.check(band_reaches(tables, band, ref_mhz), "the band reaches 16 times the reference");
  tally.check(trim == table_trim(nsk::ref_range_code(ref_mhz), band), "trim from the table");
  tally.check(run.pll.reg_read(addr_band) == band && run.pll.reg_read(addr_trim) == trim,
              "BAND and TRIM read the band and trim in use");
  tally.check(run.pll.has_phase_error() && std::fabs(run.pll.phase_error_ps()) < phase_tolerance_ps,
              "phase error under 25 ps with lock_o high");
  tally.end();
}

// A reference that no band reaches: the search fails, lock never rises
void no_band(const nsk::Tables& tables, const std::string& side, double ref_mhz) {
  tally.begin("no_band_reaches_" + side + "_" + format("%.1f", ref_mhz));
  Run run(tables);
  run.start(ref_mhz, 200.0);
  run.enable(ref_mhz);
  const double high_us = run.run_watching([&] { return run.lock(); }, 20.0);
  const unsigned status = run.status();
  tally.note("status " + hex(status) + ", band " + std::to_string(run.pll.band()) + ", vctrl " +
             format("%.3f V", run.pll.vctrl_v()));
  tally.check(high_us == 0, "lock_o never high (high for " + format("%.3f us", high_us) + ")");
  tally.check(status & status_search_failed, "search_failed set");
  tally.check(!(status & (status_locked | status_busy)), "not locked and not busy at the end");
  tally.check(!run.pfd_en(), "detector held at the end");
  tally.end();
}

// A first band that can't reach: the reference puts 16 times its frequency 45 % of the way from a band's vmid
// frequency to the next slower band's, and the nearer band's tuning curve is flattened in a copy of the tables
void timeout_step(const nsk::Tables& tables, const std::string& cases_dir, const std::string& scratch_dir) {
  const double vmid = tables.blocks.vmid_v;
  unsigned nearest = 0;
  for (unsigned b = 1; b < 15; ++b) {
    if (std::fabs(tables.osc.freq_ghz_at(b, vmid) - 4.0) < std::fabs(tables.osc.freq_ghz_at(nearest, vmid) - 4.0))
      nearest = b;
  }
  const double fast_ghz = tables.osc.freq_ghz_at(nearest, vmid);
  const double slow_ghz = tables.osc.freq_ghz_at(nearest + 1, vmid);
  const double ref_mhz = (fast_ghz - 0.45 * (fast_ghz - slow_ghz)) * 1000 / 16;
  tally.begin("lock_timeout_step_" + format("%.2f", ref_mhz));

  // Copy the tables with that band's curve flattened to 0.4 % a volt
  const std::string folder = cases_dir;
  std::ifstream source(folder + "/osc.csv");
  std::ostringstream changed;
  std::string line;
  bool header = false;
  while (std::getline(source, line)) {
    if (line.empty() || line[0] == '#' || !header) {
      if (!line.empty() && line[0] != '#') header = true;
      changed << line << "\n";
      continue;
    }
    std::stringstream fields(line);
    std::string band_text, vctrl_text;
    std::getline(fields, band_text, ',');
    std::getline(fields, vctrl_text, ',');
    if (static_cast<unsigned>(std::stoul(band_text)) == nearest) {
      const double v = std::stod(vctrl_text);
      const double f = tables.osc.freq_ghz_at(nearest, vmid) * (1 + 0.004 * (v - vmid));
      changed << band_text << "," << vctrl_text << "," << format("%.9f", f) << "\n";
    } else {
      changed << line << "\n";
    }
  }
  const std::string scratch = scratch_dir + "/flat_band";
  std::filesystem::create_directories(scratch);
  for (const char* name : {"pump.csv", "blocks.csv"}) {
    std::ifstream in(folder + "/" + name);
    std::ofstream out(scratch + "/" + name);
    out << in.rdbuf();
  }
  std::ofstream(scratch + "/osc.csv") << changed.str();
  const nsk::Tables flat = nsk::read_tables(scratch);

  Run run(flat);
  run.start(ref_mhz, 200.0);
  run.enable(ref_mhz);
  bool first_band_seen = false;
  const bool locked = run.run_until([&] {
    if (run.pfd_en() && run.pll.band() == nearest) first_band_seen = true;
    return run.lock();
  }, 20.0);
  const unsigned status = run.status();
  const unsigned band = run.pll.band();
  tally.note("flattened band " + std::to_string(nearest) + ", locked band " + std::to_string(band) + ", status " +
             hex(status) + ", vctrl " + format("%.3f V", run.pll.vctrl_v()) +
             (locked ? ", lock_o at " + format("%.2f us", run.since_release_us()) : ""));
  tally.check(first_band_seen, "the search first chose the flattened band");
  tally.check(locked, "lock_o after the time-out step");
  tally.check(band == nearest + 1, "locked on the next slower band");
  tally.check(status & status_lock_timeout, "lock_timeout set");
  tally.check(!(status & status_search_failed), "search_failed clear");
  tally.end();
}

// The target 0.3 % beyond the bands' reach (design review R3): the loop rails with a residual error under 1/256,
// which a frequency-only detector would read as lock. The reference stays at the specified end (287.5 MHz above,
// 212.5 MHz below), so the range code, the search's counts and the lock windows are those of a real start; the
// ring is moved instead, every band by one factor (set_osc_factor), so that the fastest band's top falls 0.3 %
// short of 16 times the reference, or the slowest band's bottom lies 0.3 % above it. One factor keeps each band's
// shape and the steps between bands as the tables give them. A band's reach is its frequency at the ends of the
// measured vctrl, the control window's ends: the model holds the end value beyond them. Pass: the logic ends
// with search_failed or lock_timeout and not locked, lock_o is never high at any evaluation of the RTL, and the
// model's own lock measure (as the cold starts take it: a last stretch of cycles inside 25 ps) finds none.
void window_case(const nsk::Tables& tables, const std::string& shape, bool above) {
  const double ref_mhz = above ? 287.5 : 212.5;
  const double beyond = 0.003;
  double top_ghz = 0, bottom_ghz = 1e9;
  for (unsigned b = 0; b < 16; ++b) {
    top_ghz = std::max(top_ghz, tables.osc.freq_ghz_at(b, tables.blocks.vdd_v));
    bottom_ghz = std::min(bottom_ghz, tables.osc.freq_ghz_at(b, 0.0));
  }
  const double target_ghz = 16 * ref_mhz / 1000;
  const double factor = above ? target_ghz / ((1 + beyond) * top_ghz) : target_ghz / ((1 - beyond) * bottom_ghz);
  tally.begin(std::string("window_0.3pct_") + (above ? "above_" : "below_") + format("%.1f", ref_mhz) + "_" + shape);
  Run run(tables);
  run.pll.set_osc_factor(factor);
  long high_evals = 0;
  double vctrl_low = 1e9, vctrl_high = -1e9;
  run.on_eval = [&] {
    if (run.lock()) ++high_evals;
  };
  run.pll.on_ref_cycle([&](const nsk::ErrorSample&) {
    if (!run.pfd_en()) return;
    vctrl_low = std::min(vctrl_low, run.pll.vctrl_v());
    vctrl_high = std::max(vctrl_high, run.pll.vctrl_v());
  });
  // Run::start, with the reference cycles counted from the release as the model's cold starts count them
  run.ref_mhz = ref_mhz;
  run.pll.set_ref_mhz(ref_mhz);
  run.pll.set_reg_mhz(200.0);
  run.pll.set_reset(true);
  run.pll.run_for_ns(50);
  run.pll.set_reset(false);
  run.release_s = run.pll.time_s();
  const long release_cycle = run.pll.ref_cycles();
  run.pll.reg_idle(4);
  run.enable(ref_mhz);

  // The model bench's cold start length: 20 us counted in reference cycles
  run.pll.run_ref_cycles(release_cycle + std::lround(20.0 * ref_mhz) - run.pll.ref_cycles());
  run.on_eval = nullptr;
  run.pll.on_ref_cycle(nullptr);
  const unsigned status = run.status();

  // The model's lock measure: the last stretch of cycles since release with the error inside the tolerance
  const auto& errors = run.pll.errors();
  long longest = 0, run_length = 0;
  for (const nsk::ErrorSample& e : errors) {
    if (e.ref_time_s < run.release_s) continue;
    const bool inside = !std::isnan(e.error_s) && std::fabs(e.error_s) < phase_tolerance_ps * 1e-12;
    run_length = inside ? run_length + 1 : 0;
    longest = std::max(longest, run_length);
  }
  const long stretch = run_length;
  const double reach_ghz = factor * (above ? top_ghz : bottom_ghz);
  tally.note("factor " + format("%.5f", factor) + ", reach " + format("%.4f GHz", reach_ghz) + ", target " +
             format("%.4f GHz", target_ghz) + "; vctrl from " + format("%.3f", vctrl_low) + " to " +
             format("%.3f V", vctrl_high) + " with the detector on; status " + hex(status) + ", band " +
             std::to_string(run.pll.band()) + ", vctrl " + format("%.3f V", run.pll.vctrl_v()) + " at the end" +
             ", lock_o high at " + std::to_string(high_evals) +
             " evaluations; cycles inside 25 ps: " + std::to_string(stretch) + " at the end, " +
             std::to_string(longest) + " at most in a row");
  tally.check(status & (status_search_failed | status_lock_timeout), "search_failed or lock_timeout in STATUS");
  tally.check(!(status & (status_locked | status_busy)), "neither locked nor busy at the end");
  tally.check(high_evals == 0, "lock_o never high");
  tally.check(stretch == 0, "the model reports no lock (no last stretch inside 25 ps)");
  tally.end();
}

// A slipping loop (design review R3): fdiv forced at a ratio of the reference, the band held by hand so that
// the sequencer waits for lock for the whole run and the detector restarts at many phases
void slip(const nsk::Tables& tables, double ratio, double jitter_ps, const std::string& suffix = "") {
  const bool slipping = ratio != 1.0;
  tally.begin(std::string(slipping ? "slip_" : "no_slip_jitter_") + format("%.3f", ratio) + suffix);
  Run run(tables);
  const double ref_mhz = 250.0;
  run.pll.force_fdiv_ratio(ratio, jitter_ps, 7);
  run.start(ref_mhz, 200.0);
  run.pll.reg_write(addr_band, 8);
  run.enable(ref_mhz, ctrl_manual_band);
  const bool armed = run.run_until([&] { return run.pfd_en(); }, 10.0, 1.0);
  tally.check(armed, "the detector enabled");
  const double window_us = lock_window_cycles / ref_mhz;
  if (slipping) {
    // Lock needs |S| <= 1 at two window ends; S exceeds the drift less one cycle, so S reaches 2 by the first
    // window end with 2 cycles of drift. Allow 16 reference cycles for the loss check and the crossing.
    const double drift_per_window = std::fabs(ratio - 1) * lock_window_cycles;
    const double bound_windows = std::max(0.0, std::ceil(2 / drift_per_window - 1e-9) - 2);
    const double bound_us = bound_windows * lock_window_cycles / ref_mhz + 16 / ref_mhz;
    const double early_us = run.run_watching([&] { return run.lock(); }, 32 * window_us);
    const double late_us = run.run_watching([&] { return run.lock(); }, 32 * window_us);
    const unsigned status = run.status();
    tally.note("lock_o high " + format("%.2f us", early_us) + " in the first 32 windows, " +
               format("%.2f us", late_us) + " in the next 32 (bound " + format("%.2f us", bound_us) +
               "), status " + hex(status));
    tally.check(early_us <= bound_us, "lock_o high no longer than the drift allows");
    tally.check(late_us == 0, "lock_o low over the last 32 windows");
    tally.end();

    // Check the design review's own test for R3 as written: lock stays low throughout
    tally.begin("slip_" + format("%.3f", ratio) + suffix + "_never_locked");
    tally.note("lock_o high " + format("%.2f us", early_us + late_us) + " in 64 windows");
    tally.check(early_us == 0 && late_us == 0, "lock_o never high while the loop slips");
  } else {
    const bool locked = run.run_until([&] { return run.lock(); }, 2 * window_us + 0.15, 1.0);
    tally.check(locked, "lock_o within two windows of the detector's enable");
    const double low_us = run.run_watching([&] { return !run.lock(); }, 32 * window_us);
    tally.check(low_us == 0, "lock_o held over 32 windows with jitter");
  }
  tally.end();
}

// A divider that leaves out one cycle in 200: every pulse but the one at the dropped cycle is narrow, so the
// narrow run reaches its length between drops, and only the cycle-slip count (S drifts 1.28 cycles a window)
// keeps lock low
void dropped_cycles(const nsk::Tables& tables) {
  tally.begin("fdiv_drops_one_cycle_in_200");
  Run run(tables);
  const double ref_mhz = 250.0;
  run.pll.force_fdiv_ratio(1.0, 0.0, 7);
  run.pll.drop_forced_fdiv_cycles(200);
  run.start(ref_mhz, 200.0);
  run.pll.reg_write(addr_band, 8);
  run.enable(ref_mhz, ctrl_manual_band);
  const bool armed = run.run_until([&] { return run.pfd_en(); }, 10.0, 1.0);
  tally.check(armed, "the detector enabled");
  const double high_us = run.run_watching([&] { return run.lock(); }, 64 * lock_window_cycles / ref_mhz);
  tally.note("lock_o high " + format("%.2f us", high_us) + " in 64 windows");
  tally.check(high_us == 0, "lock_o never high");
  tally.end();
}

// Reference stopped for 20 us while locked, then started again (design review R4)
void ref_stop(const nsk::Tables& tables) {
  tally.begin("ref_stopped_20us");
  Run run(tables);
  const double ref_mhz = 250.0, reg_mhz = 100.0;
  run.start(ref_mhz, reg_mhz);
  run.enable(ref_mhz);
  const bool locked = run.run_until([&] { return run.lock(); }, cold_lock_limit_us);
  tally.check(locked, "locked before the stop");
  run.pll.run_for_ns(2000);
  run.pll.stop_ref();
  const double stop_s = run.pll.time_s();
  const bool fell = run.run_until([&] { return !run.lock(); }, 10.0, 1.0);
  const double fall_us = (run.pll.time_s() - stop_s) * 1e6;
  tally.note("lock_o fell " + format("%.2f us", fall_us) + " after the stop");
  tally.check(fell && fall_us <= 512 / reg_mhz + 0.2, "lock_o low within 512 register cycles");
  run.pll.run_until_s(stop_s + 15e-6);
  const unsigned status = run.status();
  const unsigned count = run.ref_count();
  tally.note("status " + hex(status) + ", count " + std::to_string(count));
  tally.check(status & status_ref_absent, "ref_absent set");
  tally.check(status & status_lost_lock, "lost_lock set");
  tally.check(!(status & status_locked) && !run.lock(), "not locked");
  tally.check(count == 0, "reference count reads 0");
  tally.check(!run.pfd_en(), "detector held");
  run.pll.run_until_s(stop_s + 20e-6);
  run.pll.start_ref();
  const double start_s = run.pll.time_s();
  const bool relocked = run.run_until([&] { return run.lock(); }, 15.0);
  tally.note(relocked ? "lock_o again " + format("%.2f us", (run.pll.time_s() - start_s) * 1e6) +
                            " after the start"
                      : "no lock after the start");
  tally.check(relocked, "lock again within 15 us of the start");
  const unsigned after = run.status();
  tally.check(!(after & status_ref_absent), "ref_absent clear again");
  tally.check(after & status_lost_lock, "lost_lock still set until cleared");
  tally.end();
}

// A reference that never starts
void ref_never(const nsk::Tables& tables) {
  tally.begin("ref_never_started");
  Run run(tables);
  run.pll.stop_ref();
  run.start(250.0, 100.0);
  run.enable(250.0);
  const double high_us = run.run_watching([&] { return run.lock() || run.pfd_en(); }, 20.0);
  const unsigned status = run.status();
  const unsigned count = run.ref_count();
  tally.note("status " + hex(status) + ", count " + std::to_string(count));
  tally.check(high_us == 0, "lock_o and pfd_en never high");
  tally.check(status & status_ref_absent, "ref_absent set");
  tally.check(!(status & status_locked), "not locked");
  tally.check(count == 0, "reference count reads 0");
  tally.end();
}

// fdiv stopped while locked: watchdog, ring restart, fresh search
void fdiv_stop(const nsk::Tables& tables) {
  tally.begin("fdiv_stopped");
  Run run(tables);
  const double ref_mhz = 250.0, reg_mhz = 100.0;
  run.start(ref_mhz, reg_mhz);
  run.enable(ref_mhz);
  const bool locked = run.run_until([&] { return run.lock(); }, cold_lock_limit_us);
  tally.check(locked, "locked before the stop");
  const long pulses_before = run.pll.ring_start_pulses();
  run.pll.stop_fdiv();
  const double stop_s = run.pll.time_s();
  const bool fell = run.run_until([&] { return !run.lock(); }, 10.0, 1.0);
  tally.check(fell && (run.pll.time_s() - stop_s) * 1e6 <= 512 / reg_mhz + 0.2,
              "lock_o low within 512 register cycles");
  run.pll.run_until_s(stop_s + 8e-6);
  const unsigned status = run.status();
  const unsigned restarts = run.pll.reg_read(addr_restarts);
  const long pulses = run.pll.ring_start_pulses() - pulses_before;
  tally.note("status " + hex(status) + ", restarts " + std::to_string(restarts) + ", ring_start pulses " +
             std::to_string(pulses));
  tally.check(status & status_fdiv_absent, "fdiv_absent set");
  tally.check(status & status_lost_lock, "lost_lock set");
  tally.check(pulses >= 1 && restarts >= 1, "ring_start pulsed and counted");
  run.pll.start_fdiv();
  const double start_s = run.pll.time_s();
  const bool relocked = run.run_until([&] { return run.lock(); }, 15.0);
  tally.note(relocked ? "lock_o again " + format("%.2f us", (run.pll.time_s() - start_s) * 1e6) +
                            " after the ring runs"
                      : "no lock after the ring runs");
  tally.check(relocked, "lock again within 15 us");
  tally.end();
}

// Low-then-high reads racing the count's update (design review R5)
void count_race(const nsk::Tables& tables, double ref_mhz, unsigned centre) {
  tally.begin("count_race_" + hex(centre));
  Run run(tables);
  const double reg_mhz = 100.0;
  run.start(ref_mhz, reg_mhz);
  const double expected = ref_mhz / reg_mhz * 1024;
  run.pll.reg_idle(2 * 1024 + 16);
  const Vnsk_logic* top = run.pll.rtl();
  int bad = 0, straddled = 0;
  unsigned last = 0;

  // Find an update edge of the monitor
  while (!top->rootp->nsk_logic__DOT__u_ref_monitor__DOT__update) run.pll.reg_idle(1);
  run.pll.reg_idle(1);
  const long first_update = run.pll.reg_cycles();

  // Read low then high across each later update, the low byte one cycle before, at or after it
  for (int k = 0; k < 100; ++k) {
    const long offset = k % 3 - 1;
    const long target = first_update + 1024L * (k + 1) + offset;
    run.pll.reg_idle(target - run.pll.reg_cycles() - 1);
    const unsigned value = run.ref_count();
    if (std::fabs(value - expected) > 1.5) {
      ++bad;
      tally.note("read " + std::to_string(value) + " against " + format("%.1f", expected));
    }
    if (k > 0 && (value >> 8) != (last >> 8)) ++straddled;
    last = value;
  }
  tally.note("100 reads, " + std::to_string(straddled) + " with the high byte changed, expected " +
             format("%.1f", expected));
  tally.check(bad == 0, "every read within 1 of the count");
  tally.check(straddled >= 10, "the reads straddled high-byte changes");
  tally.end();
}

// Cold start at 250 MHz with a 200 MHz register clock, auto-relock as asked, and the first lock checked
void lock_first(Run& run, bool auto_relock) {
  const double ref_mhz = 250.0;
  run.start(ref_mhz, 200.0);
  run.enable(ref_mhz, auto_relock ? ctrl_auto_relock : 0);
  const bool locked = run.run_until([&] { return run.lock(); }, cold_lock_limit_us);
  tally.check(locked, "locked first");
}

// Loss of lock and relock: the band is pushed out of reach while locked
void loss_relock(const nsk::Tables& tables, bool auto_relock) {
  tally.begin(std::string("loss_of_lock_") + (auto_relock ? "auto_relock" : "held"));
  Run run(tables);
  lock_first(run, auto_relock);
  const unsigned first_band = run.pll.band();
  run.pll.run_for_ns(1000);
  run.pll.set_osc_factor(1.15);
  const double push_s = run.pll.time_s();
  const bool lost = run.run_until([&] { return !run.lock(); }, 10.0, 1.0);
  tally.note(lost ? "lock_o fell " + format("%.2f us", (run.pll.time_s() - push_s) * 1e6) + " after the push"
                  : "lock_o stayed high");
  tally.check(lost, "lock_o falls");
  // lock_o falls with the sequencer's state; the register domain sees it through its synchroniser
  run.pll.reg_idle(4);
  const unsigned status = run.status();
  tally.check(status & status_lost_lock, "lost_lock set");
  if (auto_relock) {
    const bool relocked = run.run_until([&] { return run.lock(); }, 15.0);
    tally.note("band " + std::to_string(first_band) + " then " + std::to_string(run.pll.band()));
    tally.check(relocked, "lock again after a new search");
    tally.check(run.pll.band() != first_band, "a new band");
    run.pll.reg_write(addr_status, status_lost_lock);
    const unsigned cleared = run.status();
    tally.check(!(cleared & status_lost_lock) && (cleared & status_locked), "lost_lock cleared by writing 1");
  } else {
    const double high_us = run.run_watching([&] { return run.lock(); }, 15.0);
    tally.check(high_us == 0, "lock_o stays low without auto_relock");
  }
  tally.end();
}

// Trim table, by hand band and range, and the manual trim
void trim_cases(const nsk::Tables& tables) {
  tally.begin("trim_table");
  Run run(tables);
  run.start(250.0, 200.0);
  int wrong = 0;
  for (unsigned range = 0; range < 4; ++range) {
    for (unsigned band = 0; band < 16; ++band) {
      run.pll.reg_write(addr_band, band);
      run.pll.reg_write(addr_ctrl, ctrl_manual_band | (range << 4));
      run.pll.run_for_ns(60);
      const unsigned read = run.pll.reg_read(addr_trim);
      const unsigned expected = table_trim(range, band);
      if (run.pll.trim() != expected || read != expected || run.pll.band() != band) {
        ++wrong;
        tally.note("range " + std::to_string(range) + " band " + std::to_string(band) + ": trim " +
                   std::to_string(run.pll.trim()) + ", read " + std::to_string(read) + ", table " +
                   std::to_string(expected));
      }
    }
  }
  tally.check(wrong == 0, "trim equals TRIM_TABLE[ref_range][band] for 4 ranges and 16 bands");
  int manual_wrong = 0;
  for (unsigned trim = 0; trim < 4; ++trim) {
    run.pll.reg_write(addr_trim, trim);
    run.pll.reg_write(addr_ctrl, ctrl_manual_trim | ctrl_manual_band | (1u << 4));
    run.pll.run_for_ns(60);
    if (run.pll.trim() != trim || run.pll.reg_read(addr_trim) != trim) ++manual_wrong;
  }
  tally.check(manual_wrong == 0, "manual trim in use for codes 0 to 3");
  tally.end();
}

// Every register: reset values, write and read back, read-only and unused addresses
void registers(const nsk::Tables& tables) {
  tally.begin("registers");
  Run run(tables);
  run.start(250.0, 200.0);
  run.pll.reg_idle(4);
  const unsigned reset_values[16] = {0x10, 0x08, 0x02, 0x00, 0x00, 0x00, 0x00, 0x00,
                                     0x00, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00, 0x4E};
  for (unsigned addr = 0; addr < 16; ++addr) {
    const unsigned value = run.pll.reg_read(addr);
    tally.check(value == reset_values[addr], "reset value of " + hex(addr) + ": " + hex(value) + ", expected " +
                                                 hex(reset_values[addr]));
  }

  // Control register
  run.pll.reg_write(addr_ctrl, 0xFE);
  tally.check(run.pll.reg_read(addr_ctrl) == 0x3E, "CTRL keeps bits 5:0");
  run.pll.reg_write(addr_ctrl, 0x10);
  tally.check(run.pll.reg_read(addr_ctrl) == 0x10, "CTRL reads back");

  // Band and trim by hand
  run.pll.reg_write(addr_band, 0x05);
  run.pll.reg_write(addr_trim, 0x01);
  run.pll.reg_write(addr_ctrl, ctrl_manual_band | ctrl_manual_trim | 0x10);
  run.pll.run_for_ns(60);
  tally.check(run.pll.reg_read(addr_band) == 0x05 && run.pll.band() == 5, "BAND in use after a write");
  tally.check(run.pll.reg_read(addr_trim) == 0x01 && run.pll.trim() == 1, "TRIM in use after a write");

  // Read-only registers ignore writes
  for (unsigned addr : {addr_search_count, addr_restarts, addr_id}) {
    const unsigned before = run.pll.reg_read(addr);
    run.pll.reg_write(addr, 0xA5);
    tally.check(run.pll.reg_read(addr) == before, "read-only " + hex(addr) + " ignores a write");
  }
  tally.check(run.pll.reg_read(addr_id) == 0x4E, "ID reads 0x4E");
  run.pll.reg_write(addr_events, 0xFF);
  tally.check(run.pll.reg_read(addr_events) == 0, "EVENTS reads 0 after writing ones with no event");
  // The rotator's registers: ROT_CTRL keeps bit 0; ROT_CODE takes no target beyond 159 and reads the code
  run.pll.reg_write(0x9, 0xFF);
  tally.check(run.pll.reg_read(0x9) == 0x01, "ROT_CTRL keeps bit 0");
  run.pll.reg_write(0x9, 0x00);
  tally.check(run.pll.reg_read(0x9) == 0x00, "ROT_CTRL reads back");
  run.pll.reg_write(0xA, 0xFF);
  tally.check(run.pll.reg_read(0xA) == 0x00, "ROT_CODE reads code 0, manual mode off");
  for (unsigned addr = 0xB; addr < 15; ++addr) {
    run.pll.reg_write(addr, 0xFF);
    tally.check(run.pll.reg_read(addr) == 0, "unused " + hex(addr) + " reads 0");
  }

  // Reference count at 250 MHz and a 200 MHz register clock
  run.pll.reg_idle(2 * 1024 + 16);
  const unsigned count = run.ref_count();
  tally.check(std::abs(static_cast<int>(count) - 1280) <= 1, "REFCNT reads 1280 at 250 MHz: " +
                                                                  std::to_string(count));
  tally.end();
}

// A ring that starts only at the second ring_start pulse (design review R22)
void dead_ring(const nsk::Tables& tables, double reg_mhz) {
  tally.begin("ring_dead_until_second_pulse_reg_" + format("%.0f", reg_mhz) + "mhz");
  Run run(tables);
  run.compare_counts = true;
  const double ref_mhz = 250.0;
  run.pll.set_ring_dead_until_pulse(2);
  run.start(ref_mhz, reg_mhz);
  run.enable(ref_mhz);
  const bool locked = run.run_until([&] { return run.lock(); }, cold_lock_limit_us);
  tally.note(locked ? "lock_o at " + format("%.2f us", run.since_release_us()) : "no lock");
  tally.check(locked, "lock_o within 10 us of reset release");
  const unsigned restarts = run.pll.reg_read(addr_restarts);
  tally.check(run.pll.ring_start_pulses() >= 2 && restarts >= 1, "restarted by a ring_start pulse, RESTARTS " +
                                                                      std::to_string(restarts));
  tally.end();
}

// The ring's mean frequency over each stretch of a run, in GHz
struct MeanFrequency {
  double start_s = 0;
  double start_cycles = 0;
  double low_ghz = 1e9;
  double high_ghz = 0;
  void begin(const nsk::Pll& pll) {
    start_s = pll.time_s();
    start_cycles = pll.osc_cycles();
    low_ghz = 1e9;
    high_ghz = 0;
  }
  // Close a stretch once it spans the length, and start the next
  void sample(const nsk::Pll& pll, double length_s) {
    if (pll.time_s() - start_s < length_s) return;
    const double ghz = (pll.osc_cycles() - start_cycles) / (pll.time_s() - start_s) * 1e-9;
    low_ghz = std::min(low_ghz, ghz);
    high_ghz = std::max(high_ghz, ghz);
    start_s = pll.time_s();
    start_cycles = pll.osc_cycles();
  }
  double worst_percent(double ref_ghz) const {
    return 100 * std::max(std::fabs(low_ghz / ref_ghz - 1), std::fabs(high_ghz / ref_ghz - 1));
  }
};

// A reference gap while locked (design review R23): the detector is cut within the first missing period, lock_o
// drops from the fdiv domain, vctrl holds on the filter, and the loop re-arms with band and trim kept. A gap
// past the watchdog (512 register cycles) searches again, as a stopped reference always has.
void ref_gap(const nsk::Tables& tables, double gap_us, double reg_mhz, bool auto_relock,
             const std::string& suffix = "") {
  const double watchdog_us = 512 / reg_mhz;
  const bool past = gap_us > watchdog_us;
  tally.begin("ref_gap_" + format("%.2f", gap_us) + "us_reg_" + format("%.0f", reg_mhz) + "mhz_" +
              (auto_relock ? "auto_relock" : "held") + suffix);
  Run run(tables);
  const double ref_mhz = 250.0;
  const double period_ns = 1e3 / ref_mhz;
  const double stretch_s = 2 * period_ns * 1e-9;  // mean frequency over two reference periods
  run.start(ref_mhz, reg_mhz);
  run.enable(ref_mhz, auto_relock ? ctrl_auto_relock : 0);
  const bool locked = run.run_until([&] { return run.lock(); }, cold_lock_limit_us);
  tally.check(locked, "locked first");
  run.pll.run_for_ns(2000);
  tally.check(run.lock(), "lock_o still high 2 us on");

  // The locked frequency: the mean over the last 400 ns
  const double c0 = run.pll.osc_cycles(), t0 = run.pll.time_s();
  run.pll.run_for_ns(400);
  const double locked_ghz = (run.pll.osc_cycles() - c0) / (run.pll.time_s() - t0) * 1e-9;
  const unsigned band = run.pll.band(), trim = run.pll.trim();
  const long windows = watch.windows;
  run.pll.reg_write(addr_status, status_lost_lock);

  // The gap: lock_o's fall, and the ring's mean frequency through it
  run.pll.stop_ref();
  const double stop_s = run.pll.time_s();
  MeanFrequency gap_frequency;
  gap_frequency.begin(run.pll);
  double fall_s = -1;
  long high_again = 0;
  while (run.pll.time_s() < stop_s + gap_us * 1e-6) {
    run.pll.run_for_ns(run.pll.time_s() < stop_s + 40e-9 ? 0.25 : 1.0);
    gap_frequency.sample(run.pll, stretch_s);
    if (fall_s < 0 && !run.lock()) fall_s = run.pll.time_s();
    if (fall_s >= 0 && run.lock()) ++high_again;
  }
  double last_ref_s = 0;
  for (const nsk::ErrorSample& e : run.pll.errors()) last_ref_s = std::max(last_ref_s, e.ref_time_s);
  const double fall_periods = fall_s < 0 ? 1e9 : (fall_s - last_ref_s) * 1e9 / period_ns;
  tally.note("locked at " + format("%.4f GHz", locked_ghz) + ", band " + std::to_string(band) + ", trim " +
             std::to_string(trim) + "; lock_o fell " + format("%.2f", fall_periods) +
             " reference periods after the last edge; through the gap the mean frequency over 8 ns stayed within " +
             format("%.3f %%", gap_frequency.worst_percent(locked_ghz)));
  tally.check(fall_s >= 0 && fall_periods <= 4, "lock_o low within four reference periods of the last edge");
  tally.check(high_again == 0, "lock_o low through the gap");
  tally.check(gap_frequency.worst_percent(locked_ghz) <= 1.0, "the output within 1 % through the gap");

  // The return: lock_o stays low until the sequencer judges lock afresh
  bool judged = false;
  long early = 0;
  run.on_eval = [&] {
    if (!judged && run.sequencer_locked() && run.pll.time_s() > stop_s + gap_us * 1e-6 + 5e-9) judged = true;
    if (!judged && run.lock()) ++early;
  };
  run.pll.start_ref();
  const double return_s = run.pll.time_s();
  MeanFrequency return_frequency;
  return_frequency.begin(run.pll);
  bool relocked = false;
  while (run.pll.time_s() < return_s + 20e-6) {
    run.pll.run_for_ns(1.0);
    return_frequency.sample(run.pll, stretch_s);
    if (run.lock()) {
      relocked = true;
      break;
    }
  }
  run.on_eval = nullptr;
  const double relock_us = (run.pll.time_s() - return_s) * 1e6;
  const long new_windows = watch.windows - windows;
  tally.note((relocked ? "lock_o again " + format("%.2f us", relock_us) + " after the return" : "no lock_o again") +
             ", " + std::to_string(new_windows) + " count windows, band " + std::to_string(run.pll.band()) +
             ", trim " + std::to_string(run.pll.trim()) + "; return to relock: mean frequency within " +
             format("%.3f %%", return_frequency.worst_percent(locked_ghz)));
  tally.check(early == 0, "lock_o never high between the return and the sequencer's new lock");
  tally.check(relocked, "lock_o again within 20 us of the return");
  const unsigned events = run.pll.reg_read(addr_events);
  const unsigned status = run.status();
  tally.note("EVENTS " + hex(events) + ", STATUS " + hex(status));
  tally.check(status & status_lost_lock, "lost_lock set by the gap");
  if (past) {
    tally.check(new_windows > 0, "past the watchdog: the search runs again");
  } else {
    tally.check(new_windows == 0, "no new search (no count window)");
    tally.check(run.pll.band() == band && run.pll.trim() == trim, "band and trim kept");
    tally.check(events & events_ref_gap, "EVENTS.ref_gap set");
    run.pll.reg_write(addr_events, events_ref_gap);
    tally.check(!(run.pll.reg_read(addr_events) & events_ref_gap), "EVENTS.ref_gap cleared by writing 1");
  }
  tally.end();
}

// A gap after which the band can't reach: the ring is pushed 15 % faster within the gap, so the re-armed loop
// times out; with auto_relock it searches afresh, without it waits in the lost state
void ref_gap_lost_band(const nsk::Tables& tables, bool auto_relock) {
  tally.begin(std::string("ref_gap_1us_band_lost_") + (auto_relock ? "auto_relock" : "held"));
  Run run(tables);
  lock_first(run, auto_relock);
  run.pll.run_for_ns(2000);
  const unsigned band = run.pll.band();
  const long windows = watch.windows;
  run.pll.stop_ref();
  run.pll.run_for_ns(100);
  run.pll.set_osc_factor(1.15);
  run.pll.run_for_ns(900);
  run.pll.start_ref();
  const double return_s = run.pll.time_s();
  if (auto_relock) {
    const bool relocked = run.run_until([&] { return run.lock(); }, 20.0);
    tally.note((relocked ? "lock_o again " + format("%.2f us", (run.pll.time_s() - return_s) * 1e6) +
                               " after the return"
                         : "no lock_o again") +
               ", band " + std::to_string(band) + " then " + std::to_string(run.pll.band()) + ", " +
               std::to_string(watch.windows - windows) + " count windows");
    tally.check(relocked, "lock_o again after a fresh search");
    tally.check(watch.windows > windows, "the search ran again");
  } else {
    const double high_us = run.run_watching([&] { return run.lock(); }, 15.0);
    const unsigned status = run.status();
    tally.note("status " + hex(status) + ", " + std::to_string(watch.windows - windows) + " count windows");
    tally.check(high_us == 0, "lock_o low for 15 us after the return");
    tally.check(watch.windows == windows, "no search without auto_relock");
    tally.check((status & status_lock_timeout) && !(status & (status_locked | status_busy)),
                "lock_timeout set, neither locked nor busy (the lost state)");
  }
  tally.end();
}

// The reference's phase steps by 100 ps in lock (the step allowed in lock): the window never cuts, lock holds
void ref_step_in_lock(const nsk::Tables& tables, double step_ps) {
  tally.begin("ref_step_" + format("%+.0f", step_ps) + "ps_in_lock");
  Run run(tables);
  const double ref_mhz = 250.0;
  run.start(ref_mhz, 200.0);
  run.enable(ref_mhz);
  const bool locked = run.run_until([&] { return run.lock(); }, cold_lock_limit_us);
  tally.check(locked, "locked first");
  run.pll.run_for_ns(2000);
  long cuts = 0;
  bool was_cut = false;
  run.on_eval = [&] {
    const bool cut = run.pll.pfd_cut();
    if (cut && !was_cut) ++cuts;
    was_cut = cut;
  };
  const std::size_t first = run.pll.errors().size();
  run.pll.step_ref_phase_ps(step_ps);
  const double low_us = run.run_watching([&] { return !run.lock(); }, 8.0, 1.0);
  run.on_eval = nullptr;
  double widest_ps = 0;
  for (std::size_t k = first; k < run.pll.errors().size(); ++k)
    widest_ps = std::max(widest_ps, std::fabs(run.pll.errors()[k].error_s) * 1e12);
  tally.note("largest error after the step " + format("%.1f ps", widest_ps) + ", window " +
             format("%.0f ps", tables.blocks.pfd_window_s * 1e12) + ", reset pulse " +
             format("%.1f ps", tables.blocks.pfd_reset_s * 1e12) + ", cuts " + std::to_string(cuts));
  tally.check(low_us == 0, "lock_o high for 8 us after the step (low for " + format("%.3f us", low_us) + ")");
  tally.check(cuts == 0, "the window's cut never fires");
  tally.end();
}

// The phase rotator (architecture, "The phase rotator"). Each case locks first, then drives rot_step_i at every
// fdiv falling edge, with the RotWatch checking every edge.
constexpr unsigned rot_hold = 0, rot_up = 1, rot_down = 2;
constexpr unsigned addr_rot_ctrl = 0x9;
constexpr unsigned addr_rot_code = 0xA;
constexpr unsigned rot_ctrl_manual = 0x01;

// Lock at 250 MHz with the rotator watched
bool rot_lock(Run& run, RotWatch& rot) {
  run.rot = &rot;
  const double ref_mhz = 250.0;
  run.start(ref_mhz, 200.0);
  run.enable(ref_mhz);
  const bool locked = run.run_until([&] { return run.lock(); }, cold_lock_limit_us);
  tally.check(locked, "locked first");
  return locked;
}

// Steps from a string, one character a cycle (u, d, h), each set at a falling edge; then hold
void rot_program(Run& run, RotWatch& rot, const std::string& program) {
  std::size_t next = 0;
  rot.at_fall = [&](const rotdef::State&, double) {
    if (next >= program.size()) return rot_hold;
    const char c = program[next++];
    return c == 'u' ? rot_up : c == 'd' ? rot_down : rot_hold;
  };
  run.pll.set_rot_step(rot_hold);
  const bool done = run.run_until([&] { return next >= program.size(); }, program.size() * 0.004 + 1.0, 4.0);
  run.pll.run_for_ns(20);  // the last step's way through the synchroniser, and its rising and falling edges
  rot.at_fall = nullptr;
  tally.check(done, "every step of the program applied");
}

// The checks every rotator case ends with
void rot_checks(const RotWatch& rot) {
  tally.note(std::to_string(rot.rises) + " fdiv rises watched, " + std::to_string(rot.ups) + " steps up, " +
             std::to_string(rot.downs) + " down, side A's select changed " + std::to_string(rot.sa_changes) +
             " times, B's " + std::to_string(rot.sb_changes) + ", violations " + std::to_string(rot.violations) +
             (rot.first_violation.empty() ? "" : " (first: " + rot.first_violation + ")"));
  tally.check(rot.violations == 0, "every edge as the definition has it");
}

std::string repeat(char c, int n) { return std::string(static_cast<std::size_t>(n), c); }

// Ramps up across both select changes (A's at code 16, B's at 32) and back down across them
void rot_ramps(const nsk::Tables& tables) {
  tally.begin("rot_ramps_across_select_changes");
  Run run(tables);
  RotWatch rot;
  rot_lock(run, rot);
  rot_program(run, rot, repeat('u', 40) + repeat('h', 3) + repeat('d', 40));
  tally.check(rot.ups == 40 && rot.downs == 40, "40 steps up and 40 down");
  tally.check(rot.last.code == 0 && rot.last == rotdef::settled(0), "back at code 0, settled");
  tally.check(rot.sa_changes >= 2 && rot.sb_changes >= 2, "both selects changed on the way up and down");
  rot_checks(rot);
  run.rot = nullptr;
  tally.end();
}

// Past 159 and below 0: five down from 0, a whole turn and ten more up, then twenty down
void rot_wrap(const nsk::Tables& tables) {
  tally.begin("rot_wrap_past_159_and_below_0");
  Run run(tables);
  RotWatch rot;
  rot_lock(run, rot);
  rot_program(run, rot, repeat('d', 5));
  const int below = rot.last.code;
  rot_program(run, rot, repeat('u', 170));
  const int past = rot.last.code;
  rot_program(run, rot, repeat('d', 20));
  tally.note("codes " + std::to_string(below) + ", " + std::to_string(past) + ", " + std::to_string(rot.last.code));
  tally.check(below == 155 && past == 5 && rot.last.code == 145, "codes 155, 5 and 145");
  tally.check(rot.ups == 170 && rot.downs == 25, "170 steps up and 25 down");
  rot_checks(rot);
  run.rot = nullptr;
  tally.end();
}

// ROT_CODE's manual walk: to 100 (down, the shorter way from 0), then with rot_step at up, to be ignored, to
// 20 (80 up: half a turn goes up), a target of 200 not taken, rot_step at down ignored, then rot_step again
void rot_manual(const nsk::Tables& tables) {
  tally.begin("rot_manual_target");
  Run run(tables);
  RotWatch rot;
  rot_lock(run, rot);
  run.pll.reg_write(addr_rot_code, 100);
  tally.check(rot.last.code == 0, "a target written out of manual mode moves nothing");
  run.pll.reg_write(addr_rot_ctrl, rot_ctrl_manual);
  // The target reached: 60 steps down, one a cycle, plus the crossings
  const bool at_100 = run.run_until([&] { return run.pll.reg_read(addr_rot_code) == 100; }, 2.0, 20.0);
  tally.check(at_100, "ROT_CODE reads 100");
  tally.check(rot.downs == 60 && rot.ups == 0, "60 steps down, none up (" + std::to_string(rot.downs) + " down, " +
                                                   std::to_string(rot.ups) + " up)");
  tally.check(run.pll.reg_read(addr_rot_ctrl) == rot_ctrl_manual, "ROT_CTRL reads manual");
  const long downs = rot.downs;
  run.pll.set_rot_step(rot_up);
  run.pll.reg_write(addr_rot_code, 20);
  const bool at_20 = run.run_until([&] { return run.pll.reg_read(addr_rot_code) == 20; }, 2.0, 20.0);
  tally.check(at_20, "ROT_CODE reads 20");
  tally.check(rot.ups == 80 && rot.downs == downs, "80 steps up, half a turn");
  run.pll.reg_write(addr_rot_code, 200);
  run.pll.run_for_ns(400);
  tally.check(run.pll.reg_read(addr_rot_code) == 20 && rot.last.code == 20, "a target of 200 is not taken");
  run.pll.set_rot_step(rot_down);
  run.pll.run_for_ns(400);
  tally.check(rot.last.code == 20, "rot_step ignored in manual mode");
  const long rises = rot.rises;
  run.pll.reg_write(addr_rot_ctrl, 0);
  run.pll.run_for_ns(400);
  run.pll.set_rot_step(rot_hold);
  run.pll.run_for_ns(40);
  const int moved = ((20 - rot.last.code) % rotdef::codes + rotdef::codes) % rotdef::codes;
  tally.note("after manual mode ended, " + std::to_string(moved) + " steps down in " +
             std::to_string(rot.rises - rises) + " fdiv cycles");
  tally.check(moved >= 90 && moved <= 100, "rot_step down followed again once manual mode ends");
  tally.check(run.pll.reg_read(addr_rot_code) == static_cast<unsigned>(rot.last.code), "ROT_CODE reads the code");
  rot_checks(rot);
  run.rot = nullptr;
  tally.end();
}

// A reference gap while rotating up every cycle: fdiv runs through the gap (the ring holds its frequency) until
// the re-arm's div_rst stops it; the code moves one step at each fdiv rise and none while fdiv is stopped
void rot_ref_gap(const nsk::Tables& tables) {
  tally.begin("rot_ref_gap_1us_while_rotating");
  Run run(tables);
  RotWatch rot;
  rot_lock(run, rot);
  rot.at_fall = [](const rotdef::State&, double) { return rot_up; };
  run.pll.set_rot_step(rot_up);
  run.pll.run_for_ns(200);
  const long rises = rot.rises, ups = rot.ups;
  const int code = rot.last.code;
  // The longest stretch with no fdiv rise, and the code's moves in it
  double last_rise_s = run.pll.time_s(), longest_s = 0;
  long last_rises = rot.rises;
  run.on_eval = [&] {
    if (rot.rises != last_rises) {
      longest_s = std::max(longest_s, run.pll.time_s() - last_rise_s);
      last_rise_s = run.pll.time_s();
      last_rises = rot.rises;
    }
  };
  run.pll.stop_ref();
  run.pll.run_for_ns(1000);
  run.pll.start_ref();
  const bool relocked = run.run_until([&] { return run.lock(); }, 20.0);
  run.on_eval = nullptr;
  const long n = rot.rises - rises, moved = rot.ups - ups;
  const int end = rot.last.code;
  const int expect = static_cast<int>((code + n) % rotdef::codes);
  rot.at_fall = nullptr;
  run.pll.set_rot_step(rot_hold);
  run.pll.run_for_ns(12);
  tally.note("fdiv stopped for up to " + format("%.1f ns", longest_s * 1e9) + "; " + std::to_string(n) +
             " fdiv rises, " + std::to_string(moved) + " steps up, code " + std::to_string(code) + " to " +
             std::to_string(end));
  tally.check(relocked, "lock again after the gap");
  tally.check(longest_s > 8e-9, "fdiv stopped within the run (the re-arm)");
  tally.check(moved == n && end == expect, "one step a rise, none while fdiv was stopped");
  rot_checks(rot);
  run.rot = nullptr;
  tally.end();
}

// The ring stopped while rotating: no fdiv edge, the code held, then on again from where it was
void rot_fdiv_stop(const nsk::Tables& tables) {
  tally.begin("rot_fdiv_stopped_while_rotating");
  Run run(tables);
  RotWatch rot;
  rot_lock(run, rot);
  rot.at_fall = [](const rotdef::State&, double) { return rot_down; };
  run.pll.set_rot_step(rot_down);
  run.pll.run_for_ns(100);
  run.pll.stop_fdiv();
  run.pll.run_for_ns(8);
  const rotdef::State held = rot.last;
  const long rises = rot.rises;
  run.pll.run_for_ns(2000);
  tally.check(rot.rises == rises && rot.last == held, "no edge and the state held for 2 us");
  tally.check(run.pll.reg_read(addr_rot_code) == static_cast<unsigned>(held.code), "ROT_CODE reads the held code");
  run.pll.start_fdiv();
  run.pll.run_for_ns(100);
  rot.at_fall = nullptr;
  run.pll.set_rot_step(rot_hold);
  tally.note("held at code " + std::to_string(held.code) + ", then " + std::to_string(rot.rises - rises) +
             " rises to code " + std::to_string(rot.last.code));
  tally.check(rot.rises > rises, "fdiv again after the ring starts");
  rot_checks(rot);
  run.rot = nullptr;
  tally.end();
}

// Reset while rotated and while rotating: code 0, every leg on A, both selects on bit 0, at once and with
// fdiv stopped by the reset; ROT_CODE and ROT_CTRL read 0 after it
void rot_reset(const nsk::Tables& tables) {
  tally.begin("rot_reset");
  Run run(tables);
  RotWatch rot;
  rot_lock(run, rot);
  rot_program(run, rot, repeat('u', 37));
  run.pll.reg_write(addr_rot_code, 37);
  run.pll.reg_write(addr_rot_ctrl, rot_ctrl_manual);
  tally.check(rot.last.code == 37, "at code 37 before the reset");
  run.pll.set_rot_step(rot_up);
  run.pll.reg_write(addr_rot_ctrl, 0);
  run.pll.run_for_ns(60);
  run.pll.set_reset(true);
  run.pll.run_for_ns(0.001);
  const rotdef::State at_once = RotWatch::read(run.pll.rtl());
  run.pll.run_for_ns(500);
  const rotdef::State held = RotWatch::read(run.pll.rtl());
  tally.check(at_once == rotdef::reset_state() && held == rotdef::reset_state(),
              "code 0, word 0, selects on bit 0 at once and through the reset");
  run.pll.set_rot_step(rot_hold);
  run.pll.set_reset(false);
  run.pll.reg_idle(8);
  tally.check(run.pll.reg_read(addr_rot_code) == 0 && run.pll.reg_read(addr_rot_ctrl) == 0,
              "ROT_CODE and ROT_CTRL read 0 after the reset");
  run.enable(250.0);
  const bool locked = run.run_until([&] { return run.lock(); }, cold_lock_limit_us);
  tally.check(locked && rot.last == rotdef::reset_state(), "locked again with the rotator still at code 0");
  rot_checks(rot);
  run.rot = nullptr;
  tally.end();
}

// The bring-up code's call (sw/nsk_bringup.c, nsk_rot_move) on the RTL while rot_step moves the rotator: the
// code it returns is the code the rotator holds, and nsk_rot_release gives the rotator back to rot_step
void rot_move_call(const nsk::Tables& tables) {
  tally.begin("rot_move_call");
  Run run(tables);
  RotWatch rot;
  rot_lock(run, rot);
  run.pll.set_rot_step(rot_up);
  run.pll.run_for_ns(100);
  nsk_io io = nsk::bringup_port(run.pll);
  nsk_config config;
  nsk_default_config(&config, 200000ul);
  config.poll_cycles = 1;
  for (unsigned code : {static_cast<unsigned>(rot.last.code), 123u, 2u, 159u}) {
    unsigned read = 0;
    const nsk_status status = nsk_rot_move(&io, &config, code, &read);
    tally.check(status == NSK_OK && read == code && rot.last.code == static_cast<int>(code),
                "nsk_rot_move to " + std::to_string(code) + ": " + nsk_status_name(status) + ", read " +
                    std::to_string(read) + ", at " + std::to_string(rot.last.code));
  }
  tally.check(nsk_rot_move(&io, &config, 160, nullptr) == NSK_ROT_CODE_RANGE, "code 160 refused");
  nsk_rot_release(&io);
  run.pll.run_for_ns(200);
  tally.check(rot.last.code != 159, "rot_step followed again after nsk_rot_release");
  rot_checks(rot);
  run.rot = nullptr;
  tally.end();
}

// The receiver's bang-bang tracking loop around the model (design review R44). The data's bit period is 125 ps
// over (1 + ppm). At each fdiv falling edge k the receiver reads the sampling error e_k (cell 0's output position
// after that edge against the nearest bit centre, so within half a bit), adds its decision jitter n_k (Gaussian,
// 5 ps rms, seeded) and takes the sign: a late sample steps the code down, an early one up. Latency L = 4 cycles
// from the sample at fall k to the rising edge that moves the code, rise k + 4: 1 the receiver's own pipeline
// (decision k goes out on rot_step at fall k + 1), 2 the two-flop synchroniser (rises k + 2 and k + 3), 1 the
// rotator's own code register (rise k + 4, which took the step at once before the synchroniser); the word
// follows at fall k + 4, so sample k + 4 is the first to see decision k:
//   e_{k+1} = e_k + D_k - S d_{k-3},  d_k = sign(e_k + n_k) (+1 steps down),  S = 1.5625 ps,  |D_k - D| <= w,
// D the drift a cycle (the bit grid slides by 32 ppm bits an fdiv cycle: 1.2 ps at 300 ppm, e growing at +ppm)
// and w the fdiv edge's own change from cycle to cycle, budgeted at 0.1 ps and checked.
//
// Bound. n_max bounds |n_k| over the run's N decisions with N erfc(k / sqrt 2) = 1e-3, n_max = k sigma (k = 5.03
// at N = 2000, 25.2 ps). While e_k > n_max every decision steps down, and while e_k < -n_max up. An excursion
// above n_max whose first sample is m (e_{m-1} <= n_max) has e_m <= n_max + S + |D| + w; the three decisions
// already in the pipe (d_{m-3} .. d_{m-1}) may each step the wrong way, so e_{m+3} <= n_max + L (S + |D| + w),
// and from m + 4 every step is down, e falling by at least S - |D| - w a cycle until it is back within n_max;
// below -n_max alike. So once within n_max,
//   |e| <= B = n_max + L (S + |D| + w) = 36.6 ps at 300 ppm,
// and since B + n_max stays under half a bit (62.5 ps), no decision is taken on the wrong bit. Acquisition starts
// 30 ps off on the side the drift pushes to (so the drift works against the loop, and e_0 + (L - 1)(|D| + w) +
// n_max stays under half a bit): the first L - 1 samples see the holds in the pipe and move by at most |D| + w
// each, then |e| falls by at least S - |D| - w a cycle, so |e| <= n_max after at most
//   A = L - 1 + (30 + (L - 1)(|D| + w) - n_max) / (S - |D| - w) cycles (36.3 at 300 ppm).
// The worst |e| from then on is held to B.
constexpr int rot_latency = 4;                 // cycles from the sample to the rising edge that moves the code
constexpr double rot_jitter_rms_ps = 5.0;      // the receiver's decision jitter
constexpr std::uint32_t rot_jitter_seed = 44;  // std::mt19937's seed for that jitter
constexpr double rot_tail_probability = 1e-3;  // of any draw of the run beyond n_max
constexpr double rot_wander_budget_ps = 0.1;   // the fdiv edge's change from one cycle to the next
constexpr double rot_start_error_ps = 30.0;    // acquisition's start, on the side the drift pushes to
constexpr double rot_half_bit_ps = 62.5;       // the sampling error is read against the nearest bit centre

// The tracking bound's terms at a frequency offset, for a run of a number of decisions
struct TrackingBound {
  double step_ps = rotdef::step_ps;
  double drift_ps = 0;     // D, signed: positive where the error grows
  double n_max_ps = 0;     // the jitter's tail over the run
  double tail_sigmas = 0;
  double bound_ps = 0;     // B
  double acquire_cycles = 0;  // A

  TrackingBound(double ppm, long decisions) {
    const double ring_period_ps = 1e12 / (16 * 250e6);
    drift_ps = (1 - 1 / (1 + ppm * 1e-6)) * 32 * ring_period_ps / 2;
    // Bisection on N erfc(k / sqrt 2) = p, which falls with k
    double low = 0, high = 10;
    for (int i = 0; i < 60; ++i) {
      const double mid = (low + high) / 2;
      if (decisions * std::erfc(mid / std::sqrt(2.0)) > rot_tail_probability) low = mid;
      else high = mid;
    }
    tail_sigmas = high;
    n_max_ps = tail_sigmas * rot_jitter_rms_ps;
    const double push_ps = std::fabs(drift_ps) + rot_wander_budget_ps;
    bound_ps = n_max_ps + rot_latency * (step_ps + push_ps);
    acquire_cycles = (rot_latency - 1) + (rot_start_error_ps + (rot_latency - 1) * push_ps - n_max_ps) /
                                             (step_ps - push_ps);
  }
};

// The receiver: reads the sample at each falling edge, sends the decision of the sample before on rot_step
struct Tracker {
  explicit Tracker(double ppm)
      : bit_s(ring_period_s / 2 / (1 + ppm * 1e-6)), start_sign(ppm >= 0 ? 1 : -1) {}

  const double ring_period_s = 1.0 / (16 * 250e6);
  const double bit_s;
  const int start_sign;
  std::mt19937 rng{rot_jitter_seed};
  std::normal_distribution<double> jitter{0.0, rot_jitter_rms_ps * 1e-12};
  double centre_s = -1;        // a bit centre, set so that the first sample is rot_start_error_ps off
  double first_fall_s = 0;
  double last_edge_error_s = 0;
  double wander_s = 0;         // the fdiv edge's largest change from one cycle to the next
  double largest_draw_s = 0;   // the largest |n_k| drawn
  double last_folded_s = 0;
  long undecodable = 0;        // samples whose selects mix phases that are not neighbours
  unsigned pending = 0;        // the decision of the sample before, as rot_step bits
  std::vector<double> error_s; // each sample's error, unwrapped from one sample to the next (a slip shows)
  std::vector<int> code;       // the code after each falling edge
  std::vector<int> step;       // each sample's decision: +1 up, -1 down

  long samples() const { return static_cast<long>(error_s.size()); }

  double fold(double x) const {
    double e = std::fmod(x, bit_s);
    if (e >= bit_s / 2) e -= bit_s;
    if (e < -bit_s / 2) e += bit_s;
    return e;
  }

  unsigned at_fall(const rotdef::State& state, double t_s) {
    const double phases = RotWatch::decoded_phases(state);
    if (phases < 0) ++undecodable;
    const double sample_s = t_s + std::max(phases, 0.0) * ring_period_s / 10;
    const long k = samples();
    if (k == 0) {
      centre_s = sample_s - start_sign * rot_start_error_ps * 1e-12;
      first_fall_s = t_s;
    }
    // The fdiv edge against an ideal 4 ns grid: its change from cycle to cycle is the loop's own wander
    const double edge_error_s = t_s - first_fall_s - k * 16 * ring_period_s;
    if (k > 0) wander_s = std::max(wander_s, std::fabs(edge_error_s - last_edge_error_s));
    last_edge_error_s = edge_error_s;
    const double e = fold(sample_s - centre_s);
    error_s.push_back(k == 0 ? e : error_s.back() + fold(e - last_folded_s));
    last_folded_s = e;
    const double n = jitter(rng);
    largest_draw_s = std::max(largest_draw_s, std::fabs(n));
    const int d = e + n > 0 ? -1 : e + n < 0 ? 1 : 0;
    code.push_back(state.code);
    step.push_back(d);
    const unsigned out = pending;
    pending = d > 0 ? rot_up : d < 0 ? rot_down : rot_hold;
    return out;
  }

  // Decisions whose step is not the code's move from sample k + L - 1 to k + L, leaving out the one move that
  // spans an upset (at sample `skip`, -1 for none)
  long latency_misses(long skip = -1) const {
    long misses = 0;
    for (long k = 0; k + rot_latency < samples(); ++k) {
      if (k + rot_latency == skip) continue;
      int moved = ((code[k + rot_latency] - code[k + rot_latency - 1]) % rotdef::codes + rotdef::codes) %
                  rotdef::codes;
      if (moved == rotdef::codes - 1) moved = -1;
      if (moved != step[k]) ++misses;
    }
    return misses;
  }

  // First sample from `from` on within a level, -1 for none
  long first_within(double level_s, long from = 0) const {
    for (long k = from; k < samples(); ++k) {
      if (std::fabs(error_s[k]) <= level_s) return k;
    }
    return -1;
  }

  double worst_from(long from) const {
    double worst = 0;
    for (long k = std::max(from, 0L); k < samples(); ++k) worst = std::max(worst, std::fabs(error_s[k]));
    return worst;
  }
};

void rot_tracking(const nsk::Tables& tables, double ppm) {
  tally.begin("rot_tracking_" + format("%+.0f", ppm) + "ppm");
  Run run(tables);
  RotWatch rot;
  rot_lock(run, rot);
  run.pll.run_for_ns(1000);
  const long cycles = 2000;
  const TrackingBound bound(ppm, cycles);
  Tracker tracker(ppm);
  rot.at_fall = [&](const rotdef::State& state, double t_s) { return tracker.at_fall(state, t_s); };
  run.run_until([&] { return tracker.samples() >= cycles; }, cycles * 0.004 + 1.0, 40.0);
  rot.at_fall = nullptr;
  run.pll.set_rot_step(rot_hold);
  run.pll.run_for_ns(20);
  const long acquired = tracker.first_within(bound.n_max_ps * 1e-12);
  const double worst_ps = tracker.worst_from(acquired < 0 ? tracker.samples() : acquired) * 1e12;
  const long misses = tracker.latency_misses();
  const long ups = std::count(tracker.step.begin(), tracker.step.end(), 1);
  const long downs = std::count(tracker.step.begin(), tracker.step.end(), -1);
  tally.note("drift " + format("%+.3f ps", bound.drift_ps) + " a cycle; latency " + std::to_string(rot_latency) +
             " cycles, jitter " + format("%.1f ps rms", rot_jitter_rms_ps) + " (largest draw " +
             format("%.2f ps", tracker.largest_draw_s * 1e12) + ", n_max " + format("%.2f ps", bound.n_max_ps) +
             " at " + format("%.2f sigma", bound.tail_sigmas) + " over " + std::to_string(cycles) + " decisions)");
  tally.note("acquired (within n_max from " + format("%.0f ps", rot_start_error_ps) + " off) after " +
             std::to_string(acquired) + " cycles (bound " + format("%.1f", bound.acquire_cycles) +
             "), first within a step after " + std::to_string(tracker.first_within(rotdef::step_ps * 1e-12)) +
             "; worst |error| from then on " + format("%.3f ps", worst_ps) + " (bound " +
             format("%.3f ps", bound.bound_ps) + "); fdiv edge wander " +
             format("%.3f ps", tracker.wander_s * 1e12) + " a cycle; " + std::to_string(ups) + " up, " +
             std::to_string(downs) + " down; " + std::to_string(misses) + " decisions not on the code " +
             std::to_string(rot_latency) + " cycles later");
  tally.check(tracker.samples() >= cycles, "every cycle of the run tracked");
  tally.check(tracker.undecodable == 0, "every sample's selects mix neighbouring phases");
  tally.check(misses == 0, "every decision moves the code on the rising edge " + std::to_string(rot_latency) +
                               " cycles after its sample");
  tally.check(tracker.wander_s * 1e12 <= rot_wander_budget_ps, "the fdiv edge's wander within its budget");
  tally.check(tracker.largest_draw_s * 1e12 <= bound.n_max_ps, "every jitter draw within n_max");
  tally.check(bound.bound_ps + bound.n_max_ps < rot_half_bit_ps, "B + n_max under half a bit");
  tally.check(acquired >= 0 && acquired <= bound.acquire_cycles, "acquired within the bound");
  tally.check(worst_ps <= bound.bound_ps, "sampling error within B after acquisition");
  rot_checks(rot);
  run.rot = nullptr;
  tally.end();
}

// Code upsets while tracking at +300 ppm (design review R44), with the loop, latency, jitter and bound of
// rot_tracking. At the rising edge `from` -> `to` the code register takes `taken`, a half-taken update, while the
// selects take their values as that update gives them, those of `from`:
// - 15 -> 16 takes 31: bit 4 set and bits 3..0 not yet cleared (the review's case). Code 31 has 15 legs on side
//   A, whose select is still that of 15 (phase 0 where 31 needs phase 2), 47 ps off for those legs.
// - 159 -> 0 takes 16: of the six bits that fall, bit 4 alone stays, one flop missing its edge. Code 16 has every
//   leg on side B, whose select is still that of 159 (phase 9 where 16 needs phase 1), the other side's mirror
//   of the first upset, with all 16 legs on the wrong phase.
// RotWatch writes `taken` into the code register through rootp right after that rising edge has been checked as
// normal operation (arm_upset); the Gray code register keeps the Gray code of `to`, itself a state off the
// code's. From there the RTL computes every later edge, and the watch holds each to the reference model's
// update of the upset state, so a verilated model that went on from a stale next state would fail the case.
//
// Bound. After the upset the code stands u = taken - to steps from the loop's (15 and 16), so the error jumps by
// u S; the upset cycle's own sample reads the half-taken word with the old selects, and its decision is one more
// that may step the wrong way. The excursion bound of rot_tracking then gives
//   |e| <= B_u = B + u S + (S + |D| + w)  (62.9 and 64.5 ps),
// and from L + 1 updates after the upset every decision steps down until |e| is back within B, so the error is
// back within B after at most
//   R = L + 1 + (u S + S + |D| + w) / (S - |D| - w) updates (105 and 111).
// Both hold while no decision is taken on the wrong bit, which B_u + n_max, beyond half a bit, no longer excludes:
// the error is unwrapped from one sample to the next, so a slip to the next bit would read beyond half a bit and
// fail the case. The selects must be the code's own after one update, the upset's first rising edge.
void rot_upset(const nsk::Tables& tables, int from, int to, int taken) {
  const double ppm = 300.0;
  tally.begin("rot_upset_" + std::to_string(from) + "_to_" + std::to_string(to) + "_takes_" + std::to_string(taken));
  Run run(tables);
  RotWatch rot;
  rot_lock(run, rot);
  run.pll.run_for_ns(1000);
  const long settle = 250, after = 400, wait_max = 6000;
  const TrackingBound bound(ppm, settle + wait_max + after);
  Tracker tracker(ppm);
  long upset_at = -1;        // the first sample after the upset's rising edge
  bool armed = false, written = false;
  rotdef::State before, last_state;
  rot.at_fall = [&](const rotdef::State& state, double t_s) {
    if (!written && rot.upsets == 1) {
      // The first falling edge after the upset: its sample is the upset's first
      written = true;
      before = last_state;
      upset_at = tracker.samples();
    }
    const unsigned out = tracker.at_fall(state, t_s);
    last_state = state;
    if (!armed && tracker.samples() > settle) {
      rot.arm_upset(from, to, taken);
      armed = true;
    }
    return out;
  };
  run.run_until([&] { return tracker.samples() >= (written ? upset_at + after : settle + wait_max); },
                (settle + wait_max + after) * 0.004 + 1.0, 40.0);
  rot.at_fall = nullptr;
  run.pll.set_rot_step(rot_hold);
  run.pll.run_for_ns(20);
  tally.check(written, "the update " + std::to_string(from) + " -> " + std::to_string(to) + " seen within " +
                           std::to_string(wait_max) + " cycles of tracking");
  if (written) {
    const double u_ps = (taken - to) * rotdef::step_ps;
    const double push_ps = std::fabs(bound.drift_ps) + rot_wander_budget_ps;
    const double bound_u_ps = bound.bound_ps + u_ps + bound.step_ps + push_ps;
    const double recovery_max = rot_latency + 1 + (u_ps + bound.step_ps + push_ps) / (bound.step_ps - push_ps);
    long last_out = -1;
    for (long k = upset_at; k < tracker.samples(); ++k) {
      if (std::fabs(tracker.error_s[k]) > bound.bound_ps * 1e-12) last_out = k;
    }
    const long recovery = last_out < 0 ? 0 : last_out - upset_at + 1;  // the upset's rising edge is update 0
    const double worst_ps = tracker.worst_from(upset_at) * 1e12;
    const double before_ps = tracker.error_s[upset_at - 1] * 1e12;
    const long misses = tracker.latency_misses(upset_at);
    tally.note("upset after " + std::to_string(upset_at) + " cycles of tracking: code " + std::to_string(taken) +
               " with sa " + rotdef::select_string(before.sa) + " and sb " + rotdef::select_string(before.sb) +
               ", the error before it " + format("%+.2f ps", before_ps) + " (B " + format("%.2f ps", bound.bound_ps) +
               ", n_max " + format("%.2f ps", bound.n_max_ps) + ")");
    tally.note("selects the code's own after " + std::to_string(rot.rises_to_own) + " update(s); worst |error| " +
               "after the upset " + format("%.2f ps", worst_ps) + " (bound " + format("%.2f ps", bound_u_ps) +
               "); back within B after " + std::to_string(recovery) + " updates (bound " +
               format("%.1f", recovery_max) + "); " + std::to_string(misses) + " decisions not on the code " +
               std::to_string(rot_latency) + " cycles later");
    tally.check(rot.upsets == 1, "the rising edge took the upset");
    tally.check(rot.rises_to_own >= 0 && rot.rises_to_own <= 1, "the selects the code's own within one update");
    tally.check(tracker.undecodable == 0, "every sample's selects mix neighbouring phases");
    tally.check(misses == 0, "every other decision moves the code " + std::to_string(rot_latency) + " cycles later");
    tally.check(tracker.largest_draw_s * 1e12 <= bound.n_max_ps, "every jitter draw within n_max");
    tally.check(worst_ps <= bound_u_ps, "sampling error within B_u after the upset, no slip to the next bit");
    tally.check(recovery <= recovery_max, "the sampling error back within B within R updates");
    tally.check(tracker.worst_from(upset_at + after / 2) * 1e12 <= bound.bound_ps, "within B at the end of the run");
  }
  rot_checks(rot);
  run.rot = nullptr;
  tally.end();
}

}  // namespace

int main(int argc, char** argv) {
  std::string cases_dir = "tests/cases", package = "rtl/nsk_pkg.sv", scratch_dir = "build/logic";
  for (int i = 1; i + 1 < argc; i += 2) {
    const std::string option = argv[i];
    if (option == "--cases") cases_dir = argv[i + 1];
    else if (option == "--package") package = argv[i + 1];
    else if (option == "--scratch") scratch_dir = argv[i + 1];
    else {
      std::cerr << "logic_bench: unknown option " << option << "\n";
      return 2;
    }
  }

  try {
    trim_table = read_trim_table(package);
    tally.listed = read_listed(cases_dir + "/logic_listed_misses.txt");
    const nsk::Tables slow = nsk::read_tables(cases_dir + "/logic_ss");
    const nsk::Tables typical = nsk::read_tables(cases_dir + "/logic_tt");
    const nsk::Tables fast = nsk::read_tables(cases_dir + "/logic_ff");
    for (const nsk::Tables* shape : {&slow, &typical, &fast}) {
      if (shape->blocks.pfd_window_s <= 0) throw std::runtime_error("a case table has no pfd_window_ps");
    }

    // Cold starts at both reference ends on every table shape
    for (double ref_mhz : {212.5, 250.0, 287.5}) {
      cold_start(slow, "ss", ref_mhz);
      cold_start(typical, "tt", ref_mhz);
      cold_start(fast, "ff", ref_mhz);
    }

    // References beyond every band, above the fastest and below the slowest
    double top_ghz = 0, bottom_ghz = 1e9;
    for (unsigned b = 0; b < 16; ++b) {
      top_ghz = std::max(top_ghz, typical.osc.freq_ghz_at(b, typical.blocks.vdd_v));
      bottom_ghz = std::min(bottom_ghz, typical.osc.freq_ghz_at(b, 0.0));
    }
    no_band(typical, "above", std::ceil(top_ghz * 1000 / 16 * 1.1));
    no_band(typical, "below", std::floor(bottom_ghz * 1000 / 16 * 0.9));

    timeout_step(typical, cases_dir + "/logic_tt", scratch_dir);

    // The target 0.3 % beyond the bands' reach on every shape, above the fastest and below the slowest (R3)
    for (bool above : {true, false}) {
      window_case(slow, "ss", above);
      window_case(typical, "tt", above);
      window_case(fast, "ff", above);
    }
    for (double ratio : {0.997, 0.999, 1.001, 1.003, 1.004, 1.005}) slip(typical, ratio, 0.0);
    // The slow slips on the other shapes: the window's span over the reset pulse sets the narrow run (R24)
    for (double ratio : {0.997, 0.999, 1.001, 1.003}) {
      slip(slow, ratio, 0.0, "_ss");
      slip(fast, ratio, 0.0, "_ff");
    }
    slip(typical, 1.000, 30.0);
    dropped_cycles(typical);
    ref_stop(typical);
    ref_never(typical);
    fdiv_stop(typical);
    count_race(typical, 224.95, 0x0900);
    count_race(typical, 299.98, 0x0C00);
    loss_relock(typical, true);
    loss_relock(typical, false);
    trim_cases(typical);
    registers(typical);
    dead_ring(typical, 10.0);
    dead_ring(typical, 200.0);

    // Reference gaps while locked (design review R23), and the step allowed in lock (R24)
    for (double reg_mhz : {10.0, 200.0}) {
      for (bool auto_relock : {true, false}) {
        for (double gap_us : {0.5, 1.0, 3.0}) ref_gap(typical, gap_us, reg_mhz, auto_relock);
        if (512 / reg_mhz > 3.0) ref_gap(typical, 512 / reg_mhz + 1.0, reg_mhz, auto_relock);
      }
    }
    for (double reg_mhz : {10.0, 200.0}) {
      ref_gap(slow, 1.0, reg_mhz, true, "_ss");
      ref_gap(fast, 1.0, reg_mhz, true, "_ff");
    }
    ref_gap_lost_band(typical, true);
    ref_gap_lost_band(typical, false);
    ref_step_in_lock(typical, 100.0);
    ref_step_in_lock(typical, -100.0);

    // The phase rotator
    rot_ramps(typical);
    rot_wrap(typical);
    rot_manual(typical);
    rot_ref_gap(typical);
    rot_fdiv_stop(typical);
    rot_reset(typical);
    rot_move_call(typical);
    rot_tracking(typical, 300.0);
    rot_tracking(typical, -300.0);
    rot_upset(typical, 15, 16, 31);
    rot_upset(typical, 159, 0, 16);

    // Search count windows of every run above
    tally.begin("search_windows_gated");
    tally.note(std::to_string(watch.windows) + " count windows, " + std::to_string(watch.bad_edges) +
               " evaluations with div_rst high, the detector on or preset low");
    tally.check(watch.windows >= 100, "count windows seen");
    tally.check(watch.bad_edges == 0, "div_rst low, pfd_en low and preset high in every count window");
    tally.end();

    // Counts of the cold starts against the tables at vmid (design review R1)
    tally.begin("search_counts_at_vmid");
    tally.note(std::to_string(watch.compared) + " windows compared, " + std::to_string(watch.wrong_counts) +
               " off by more than one edge");
    tally.check(watch.compared >= 40, "windows compared");
    tally.check(watch.wrong_counts == 0, "every count within one edge of f(band, vmid)");
    tally.end();
  } catch (const std::exception& error) {
    std::cerr << "logic_bench: " << error.what() << "\n";
    return 1;
  }

  for (const std::string& miss : tally.misses) std::cerr << "logic: miss " << miss << "\n";
  std::cout << "listed_misses = " << tally.listed_misses << "\n";
  std::cout << "cases = " << tally.cases << "\n";
  std::cout << "failures = " << tally.failures << "\n";
  return 0;
}
