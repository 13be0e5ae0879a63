// Characterisation tables
#pragma once

#include <map>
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
  double refbuf_delay_s = 0;
  double div_delay_s = 0;
  double bias_settle_s = 0;
  double ref_mhz_nominal = 0;
};

struct Tables {
  OscTable osc;
  PumpTable pump;
  Blocks blocks;
};

// Read osc.csv, pump.csv and blocks.csv from a folder; throws TableError on anything missing or garbled
Tables read_tables(const std::string& folder);
OscTable read_osc(const std::string& path);
PumpTable read_pump(const std::string& path);
Blocks read_blocks(const std::string& path);

}  // namespace nsk
