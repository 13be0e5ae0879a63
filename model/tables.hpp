// Characterisation tables
#pragma once

#include <complex>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "interp.hpp"

namespace nsk {

struct TableError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// f(band, vctrl) from osc.csv, one monotone curve a band. Outside the measured vctrl the frequency holds its
// end value: the model trusts no gain that was not measured, so a band can't lock outside its table.
struct OscTable {
  std::vector<MonotoneCurve> freq_ghz;  // indexed by band, 0..15
  double freq_ghz_at(unsigned band, double vctrl_v) const;
  double slope_ghz_per_v(unsigned band, double vctrl_v) const;
};

// Iup and Idn against vctrl from pump.csv, one pair of curves a trim
struct PumpTable {
  std::vector<MonotoneCurve> iup_ua;  // indexed by trim, 0..3
  std::vector<MonotoneCurve> idn_ua;
  double iup_a(unsigned trim, double vctrl_v) const;
  double idn_a(unsigned trim, double vctrl_v) const;
};

// Scalars from blocks.csv, in SI units
struct Blocks {
  double vdd_v = 0;
  double vmid_v = 0;
  double r1_ohm = 0;
  double c1_f = 0;
  double c2_f = 0;
  double preset_ohm = 0;
  double pfd_reset_s = 0;
  double pfd_up_delay_s = 0;  // ref_clk edge to up, optional
  double pfd_dn_delay_s = 0;  // fdiv edge to dn, optional
  double pfd_window_s = 0;    // pulse width at which the pulse-width window reads wide
  double refbuf_delay_s = 0;
  double div_delay_s = 0;
  double bias_settle_s = 0;
  double ref_mhz_nominal = 0;
};

// noise_osc.csv: one-sided PSD of the free-running oscillator's excess phase at its output, at the lock band
// and control voltage, split into the devices' thermal and flicker parts
struct OscNoiseTable {
  double f0_hz = 0;                 // the oscillator's frequency there, from the comment line
  LogLogCurve thermal_rad2_per_hz;
  LogLogCurve flicker_rad2_per_hz;
};

// noise_loop.csv: the loop's other sources in lock, one-sided PSDs; a comment line gives the trim and the
// pump's current (mean of Iup and Idn) at which the pump and bias were taken, pump_trim= and pump_icp_ua=
struct LoopNoiseTable {
  LogLogCurve pump_a2_per_hz;       // current into vctrl from the pump's devices, averaged over the period
  LogLogCurve bias_a2_per_hz;       // current into vctrl from the bias block's devices, through the mirrors
  LogLogCurve filter_v2_per_hz;     // voltage in series with R1
  LogLogCurve detector_s2_per_hz;   // timing of the detector's active edges, referred to the reference input
  LogLogCurve divider_s2_per_hz;    // timing of fdiv's rising edge from n0 (divclk tap and div16), at the detector
  unsigned pump_trim = 0;
  double pump_icp_a = 0;
};

// Span of a noise table: 1 kHz to 1 GHz at ten points a decade
constexpr double noise_table_low_hz = 1e3;
constexpr double noise_table_high_hz = 1e9;
constexpr std::size_t noise_table_rows = 61;

// supply.csv: the small-signal transfer H(f) = vring/vdd of the ring's rail, from an .ac run. Between rows
// the magnitude goes linearly in log, and the phase, unwrapped, linearly, both against log f; outside the rows
// it throws: no transfer is made up beyond the table.
struct SupplyTable {
  std::vector<double> freq_hz;        // positive, strictly increasing
  std::vector<double> log_magnitude;  // ln |H|, so |H| above zero in every row
  std::vector<double> phase_rad;      // arg H, unwrapped from the first row
  std::complex<double> transfer_at(double freq_hz) const;
};

struct Tables {
  OscTable osc;
  PumpTable pump;
  Blocks blocks;
  std::optional<OscNoiseTable> osc_noise;    // only when noise_osc.csv is in the folder
  std::optional<LoopNoiseTable> loop_noise;  // only when noise_loop.csv is in the folder
  std::optional<SupplyTable> supply;         // only when supply.csv is in the folder
};

// A lock point with the ring's supply pushing measured there, one row of a push file
struct PushPoint {
  double ref_mhz = 0;
  unsigned band = 0;
  unsigned trim = 0;
  double vctrl_v = 0;         // where the pushing was measured
  double push_ghz_per_v = 0;  // d f_ring / d vring at that band and vctrl
};

// Read osc.csv, pump.csv and blocks.csv from a folder, and noise_osc.csv, noise_loop.csv and supply.csv where
// they are; throws TableError on anything missing or garbled
Tables read_tables(const std::string& folder);
OscTable read_osc(const std::string& path);
PumpTable read_pump(const std::string& path);
Blocks read_blocks(const std::string& path);
OscNoiseTable read_osc_noise(const std::string& path);
LoopNoiseTable read_loop_noise(const std::string& path);
SupplyTable read_supply(const std::string& path);
// ref_mhz,band,trim,vctrl_v,push_ghz_per_v; one row or more
std::vector<PushPoint> read_push_points(const std::string& path);

}  // namespace nsk
