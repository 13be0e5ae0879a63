// Oscillator tuning curves
#pragma once

#include <cstddef>
#include <istream>
#include <optional>
#include <string>
#include <vector>

namespace meas {

constexpr std::size_t ring_nodes = 10;

// Measurement windows of the tuning run
enum class Window { start, bottom, top, ramp };

struct Segment {
  Window kind;
  int band;
  double from_s;
  double to_s;
};

std::vector<Segment> parse_schedule(std::istream& input, const std::string& source);

struct TuningPoint {
  double vctrl_v;
  double freq_hz;
};

struct Hold {
  double freq_hz;
  double vctrl_v;
  bool in_order;  // ten rising edges a period, n0..n9, each within half a phase step of k/10
};

double mean_between(const std::vector<double>& time_s, const std::vector<double>& value,
                    double from_s, double to_s);

// Frequency, control voltage and phase order in a window of constant control
Hold measure_hold(const std::vector<double>& time_s,
                  const std::vector<const std::vector<double>*>& nodes,
                  const std::vector<double>& vctrl, double level_v, double band_v,
                  double from_s, double to_s);

// One point a whole n0 period inside a window of moving control
std::vector<TuningPoint> measure_ramp(const std::vector<double>& time_s,
                                      const std::vector<double>& n0,
                                      const std::vector<double>& vctrl, double level_v,
                                      double band_v, double from_s, double to_s);

// Points sorted by control voltage; points closer than merge_v keep the first given
std::vector<TuningPoint> sorted_curve(std::vector<TuningPoint> points, double merge_v);

double frequency_at(const std::vector<TuningPoint>& curve, double vctrl_v);

struct GainRange {
  double min_hz_per_v;
  double max_hz_per_v;
};

// Slopes between neighbouring points at least min_step_v apart
GainRange local_gain_range(const std::vector<TuningPoint>& curve, double min_step_v);

// Slope at one control voltage from the neighbouring points around it
double local_gain_at(const std::vector<TuningPoint>& curve, double vctrl_v, double min_step_v);

struct Reach {
  double up_pct;         // f(top)/f(vmid) - 1
  double down_pct;       // f(vmid)/f(bottom) - 1
  double up_needed_pct;  // half the larger neighbouring step + count error + 1 %
  double down_needed_pct;
};

// Bands ordered fastest first; steps between neighbours measured at vmid
std::vector<Reach> per_side_reach(const std::vector<double>& f_bottom_hz,
                                  const std::vector<double>& f_vmid_hz,
                                  const std::vector<double>& f_top_hz, double count_error);

struct Overlap {
  double pct;      // (slower band's top - faster band's bottom) / slower band's top
  int faster_band;
};

Overlap least_overlap(const std::vector<double>& f_bottom_hz, const std::vector<double>& f_top_hz);

// Bands the search can keep for a target: the nearer of the two that bracket it at vmid, and
// the farther too when the two distances differ by less than two count errors
std::vector<int> search_candidates(const std::vector<double>& f_vmid_hz, double target_hz,
                                   double count_error);

// Least and greatest crossover and least margin over a table of loop-gain points
struct LoopRange {
  double crossover_min_mhz;
  double crossover_max_mhz;
  double phase_margin_min_deg;
  std::size_t points;
};

LoopRange loop_range(std::istream& input, const std::string& source);

// The whole tuning run: figures, curves and the search's bands at each reference
struct OscSettings {
  double level_v;
  double band_v;
  double vmid_v;
  std::vector<double> refs_hz;
  double ratio;
  double count_error;
};

struct Candidate {
  double ref_hz;
  int band;
  std::optional<double> lock_vctrl_v;  // none when the band can't reach the target
  std::optional<double> gain_hz_per_v;
};

struct OscReport {
  std::vector<std::pair<std::string, double>> figures;
  std::vector<std::vector<TuningPoint>> curves;  // by band code
  std::vector<Candidate> candidates;
};

struct Waveform;
OscReport analyse_tuning(const Waveform& wave, const std::vector<Segment>& schedule,
                         const OscSettings& settings);

}  // namespace meas
