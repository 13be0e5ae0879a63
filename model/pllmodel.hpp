// Loop model: public interface
#pragma once

#include <complex>
#include <cstdint>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "nsk_bringup.h"
#include "tables.hpp"

class Vnsk_logic;

namespace nsk {

// Outputs of the logic as the blocks see them
struct Controls {
  bool bias_en = false;
  bool preset = false;
  bool pfd_en = false;
  bool div_rst = true;
  bool ring_start = false;
  unsigned band = 0;
  unsigned trim = 2;
  bool lock = false;
  bool hold_en = false;  // the pulse-width window's cut acts only while high
};

// One reference cycle's phase error at the detector (fdiv rise minus ref_clk rise)
struct ErrorSample {
  long cycle = 0;          // reference rising edges since the start of the run
  double ref_time_s = 0;   // ref_clk rising edge
  double error_s = 0;      // nearest fdiv rising edge minus ref_clk rising edge
  bool lock = false;       // the logic's lock output at that edge
};

// Where the logic comes from
enum class LogicKind {
  rtl,    // rtl/nsk_logic.sv compiled by Verilator, stepped on its clock edges
  fixed,  // controls held by the caller (force_controls), for open-loop and step runs
};

class Logic;
struct LoopState;

class Pll {
 public:
  explicit Pll(const Tables& tables, LogicKind kind = LogicKind::rtl);
  ~Pll();
  Pll(const Pll&) = delete;
  Pll& operator=(const Pll&) = delete;

  // Reference: frequency, phase step, stop and start, edge jitter
  void set_ref_mhz(double ref_mhz);          // edges after the present one follow the new period
  void step_ref_phase_ps(double step_ps);    // every later ref_in edge comes step_ps later
  void stop_ref();                           // no more ref_in edges, ref_clk held low
  void start_ref();                          // first rising edge half a period from now
  void set_ref_jitter_ps(double rms_ps, std::uint64_t seed);

  // Oscillator and divider hooks
  void set_osc_factor(double factor);        // multiplies f(band, vctrl), for slip cases
  void set_ring_dead_until_pulse(int pulse); // dead until the pulse-th release of ring_start (1: normal)
  void stop_fdiv();                          // the ring stops where it is: no fdiv edge until start_fdiv
  void start_fdiv();
  // fdiv at ratio times the reference, first rise on the next ref_clk rise, each edge moved by a seeded
  // Gaussian offset; vctrl and band are ignored until release_fdiv
  void force_fdiv_ratio(double ratio, double jitter_rms_ps, std::uint64_t seed);
  void drop_forced_fdiv_cycles(long every);  // the forced fdiv leaves out every n-th cycle (0: none)
  void release_fdiv();

  // Reset and register port (rtl logic only)
  void set_reset(bool asserted);             // rst_ni = !asserted
  void set_reg_mhz(double reg_mhz);          // reg_clk runs all the time, both edges step the logic
  void reg_write(unsigned addr, unsigned data);  // one write cycle; returns after its rising edge
  unsigned reg_read(unsigned addr);              // one read cycle; the value held after its rising edge
  void reg_idle(long cycles);                    // this many reg_clk rising edges with reg_en low
  long reg_cycles() const;                       // reg_clk rising edges so far

  // The receiver's tracking loop: rot_step_i (0 hold, 1 up, 2 down), taken by the RTL at fdiv's next rise.
  // May be called from an on_logic_eval callback.
  void set_rot_step(unsigned step);

  // Fixed logic: hold the controls, and start the loop in lock
  void force_controls(const Controls& controls);
  void start_in_lock(double vctrl_v);        // both capacitors at vctrl_v, divider aligned to ref_clk

  // Time
  void run_until_s(double time_s);
  void run_for_ns(double duration_ns);
  void run_ref_cycles(long cycles);          // until this many more ref_clk rising edges

  // Probes
  double time_s() const;
  double vctrl_v() const;
  double vmid_v() const;
  double osc_ghz() const;                    // f(band, vctrl) times the factor, 0 when held or dead
  double osc_cycles() const;                 // the ring's cycles so far: its mean frequency over a stretch
  Controls controls() const;
  unsigned band() const { return controls().band; }
  unsigned trim() const { return controls().trim; }
  bool lock() const { return controls().lock; }
  bool has_phase_error() const;
  double phase_error_ps() const;             // last ErrorSample, in ps
  long ref_cycles() const;                   // ref_clk rising edges so far
  long fdiv_cycles() const;                  // fdiv rising edges so far
  long ring_start_pulses() const;            // releases (falling edges) of ring_start so far
  bool pfd_wide() const;                     // the pulse-width window's reading of the last pulse
  bool pfd_cut() const;                      // the window's cut holds the detector reset
  const std::vector<ErrorSample>& errors() const;   // every reference cycle since the start
  void on_ref_cycle(std::function<void(const ErrorSample&)> callback);
  void on_logic_eval(std::function<void(double time_s)> callback);  // after every evaluation of the RTL
  const Vnsk_logic* rtl() const;             // the Verilated top, null with the fixed logic

 private:
  std::unique_ptr<LoopState> state_;
};

// Cold start: reset, the C bring-up code (sw/nsk_bringup.c) through the register port, then on to a count of
// reference cycles
struct ColdResult {
  nsk_status bringup_status = NSK_OK;  // what the bring-up code returned; on an error the run stops there
  nsk_result bringup{};                // its result: counts, range, band and trim read back
  double bringup_us = 0;        // reset release to the bring-up code's return
  double end_us = 0;            // reset release to the end of the run
  bool locked = false;          // phase error under the tolerance from lock_time to the end
  double cold_lock_us = 0;      // reset release to the start of that stretch
  bool rtl_locked = false;      // lock_o at the end of the run, having risen after reset release
  double lock_flag_us = 0;      // reset release to lock_o's last rise, when rtl_locked (design review, R30)
  bool rtl_false_lock = false;  // lock_o high at a cycle whose error was outside the tolerance
  unsigned band = 0;
  unsigned trim = 0;
  double vctrl_v = 0;
  double end_error_ps = 0;
};

struct ColdOptions {
  double ref_mhz = 250.0;
  double reg_mhz = 200.0;
  double run_us = 20.0;          // turned into a count of reference cycles
  double tolerance_ps = 25.0;
  double reset_release_ns = 20.0;
  bool reference = true;         // false: no reference at all, for the bring-up's absent case
  std::string trace_csv;         // when set, one line a reference cycle: the lock transient
};

unsigned ref_range_code(double ref_mhz);  // CTRL.ref_range for a reference frequency

// The Pll's register port for the bring-up code: read, write, and a wait of reg_clk cycles
nsk_io bringup_port(Pll& pll);
ColdResult cold_start(const Tables& tables, const ColdOptions& options);

// Linear loop at a lock point
struct LoopGain {
  double lock_vctrl_v = 0;
  double kvco_ghz_per_v = 0;
  double icp_ua = 0;
  double crossover_mhz = 0;
  double phase_margin_deg = 0;
};

// Lock vctrl of a band at 16 times the reference; throws when the band can't reach it
double lock_vctrl_v(const Tables& tables, unsigned band, double ref_mhz);
LoopGain loop_gain(const Tables& tables, double ref_mhz, unsigned band, unsigned trim);

// G(j omega) of the linear loop, the detector's T/2 lag included
std::complex<double> open_loop_gain(const Blocks& blocks, double icp_a, double kvco_hz_per_v, double ref_hz,
                                    double omega_rad_s);

// The trim the RTL picks for a band and reference: a start with the band set by hand through the register port
unsigned rtl_trim(const Tables& tables, double ref_mhz, unsigned band);

}  // namespace nsk
