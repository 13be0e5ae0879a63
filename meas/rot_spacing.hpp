// The rotator's spacing under threshold mismatch, from per-device sensitivities
//
// The phases bench judges rot_spacing at every corner from one cell deck and the ring's own seeds:
//   t_pr(k) = k T/10 + G_A dn(a_k) + G_B dn(b_k) + sum over devices d of S_d dVt_d
// where a_k = k + 2 sa and b_k = k + 2 sb + 1 are the phases that cell k mixes at the code, dn(j) is ring
// node j's edge less j T/10 in the seed's own ring run (the phases bench's seeds on n0..n9), G_A and G_B
// are the cell's gains from each side's ring node edge to its output edge, and S_d is the output edge's move
// per volt of device d's threshold: the phase buffer that drives each side, every FinFET of cell k, and the
// measured devices of its sampler. G and S come from one cell deck at the corner, at the code classes 0
// (word all 0), mid (word 00FF) and 16 (word all 1); the deck's cell reads one phase on all five inputs of a
// side, so a side's inputs are alike, and input 0 (selected) and input 1 (not selected) stand for every
// selected and every idle input; legs 0 and 8 stand for legs 0-7 and 8-15, which share a state at every code
// the session reads.
#pragma once

#include <cstddef>
#include <functional>
#include <istream>
#include <map>
#include <string>
#include <vector>

#include "spacing.hpp"

namespace meas {

// One run of the cell deck: what it moved and the output's rising crossings, in the deck's order
struct SensRun {
  std::string kind;    // nominal, shift_a, shift_b (a side's ring node edge later by delta s) or moved
  std::string device;  // the deck's device path for moved: xcell.xma0.nd_n, xbufa.nin_n, xsample.nm0
  double delta = 0.0;  // s for a shift, V for a moved threshold
  std::vector<double> edges_s;
};

// The deck's log: a line 'sens KIND DEVICE DELTA' (DEVICE '-' for nominal and shifts) followed by one line
// 'eK = value' for each of the run's edges, K = 1, 2, ...
std::vector<SensRun> parse_sens_log(std::istream& input, const std::string& source, std::size_t edges);

// Gains (1) and sensitivities (s/V) of one code class
struct ClassSensitivity {
  double gain_a = 0.0;
  double gain_b = 0.0;
  std::map<std::string, double> s_per_v;  // deck device path -> s/V
};

// The classes' sensitivities from the runs; reads maps a class name to the index of its edge in each run.
// Every run's edges must stay within max_move_s of the nominal run's.
std::map<std::string, ClassSensitivity> cell_sensitivity(const std::vector<SensRun>& runs,
                                                         const std::map<std::string, std::size_t>& reads,
                                                         double max_move_s);

// The logic's state at a code: word as 16 characters, bit 15 first; the one-hot selects as indices
struct RotState {
  int code = 0;
  std::string word;
  int sa = 0;
  int sb = 0;
};

// The class of a state: "0", "mid" or "16"; any other word is refused
std::string code_class(const RotState& state);

// A device of the product and its threshold offset in V for one seed
using Draw = std::function<double(const std::string& path)>;

// A product device and its output edge's move per volt, for cell k at a state; omitted (if given) counts the
// sampler's devices that the deck did not move
struct CellTerm {
  std::string path;
  double s_per_v = 0.0;
};
std::vector<CellTerm> cell_terms(std::size_t k, const RotState& state, const ClassSensitivity& sens,
                                 const std::vector<std::string>& cell_devices,
                                 const std::vector<std::string>& buffer_devices,
                                 const std::vector<std::string>& sampler_devices, std::size_t* omitted);

struct SeedSpacing {
  SpacingRow row;             // the ten rotated outputs' spacings
  std::size_t omitted = 0;    // devices of a sampler with no sensitivity, left at zero
};

// One seed at one code: ring is the seed's row of ring node spacings (n0..n9, period), cell_devices the
// paths of every FinFET under xrot.xcell0 relative to it (npa_n, xma1.nd_n, xleg5.xto_a.nn, ...),
// buffer_devices those of one phase buffer, sampler_devices those of one sampler.
SeedSpacing rotated_spacing(const SpacingRow& ring, const RotState& state, const ClassSensitivity& sens,
                            const std::vector<std::string>& cell_devices,
                            const std::vector<std::string>& buffer_devices,
                            const std::vector<std::string>& sampler_devices, const Draw& draw);

// The deck's own check of its symmetry: the largest |S_mid - S_check| over the deck's devices, times the
// device's sigma (sigma_of), in s; the check class reads code 40, where input 1 is selected and input 0 idle
double symmetry_error_s(const ClassSensitivity& mid, const ClassSensitivity& check,
                        const std::function<double(const std::string&)>& sigma_of);

// Fourier series of one period of a waveform, for a smooth periodic source: mean, then cos and sin
// amplitudes of harmonics 1..n, from samples at the given times over [from, from + period)
struct Fourier {
  double period_s = 0.0;
  double mean = 0.0;
  std::vector<double> cos_terms;
  std::vector<double> sin_terms;
  double value(double t_s) const;
};

Fourier fourier_series(const std::vector<double>& time_s, const std::vector<double>& values, double from_s,
                       double period_s, std::size_t harmonics);

}  // namespace meas
