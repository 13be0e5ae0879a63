// Ripple fundamental and spur tests
#include <cmath>

#include "ripple.hpp"
#include "test.hpp"
#include "waveform.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;

constexpr double two_pi = 6.283185307179586;
constexpr double ns = 1e-9;
constexpr double mv = 1e-3;
constexpr double f_ref = 250e6;

struct Wave {
  std::vector<double> time_s;
  std::vector<double> value_v;
};

// Offset, fundamental of amplitude a1 and phase phi (A cos(w t - phi)), 2nd and 3rd harmonics and a
// drift, sampled on uneven steps (2 to 8 ps in a repeating pattern, as a simulator's steps)
Wave ripple_wave(double a1, double phi_deg, double a2, double a3, double drift_v_per_s,
                 double freq_hz = f_ref, double end_s = 100 * ns) {
  Wave wave;
  const double steps_ps[] = {2, 5, 8, 3, 7, 4};
  const double phi = phi_deg * two_pi / 360;
  double t = 0;
  for (std::size_t k = 0; t <= end_s; ++k) {
    const double w = two_pi * freq_hz * t;
    wave.time_s.push_back(t);
    wave.value_v.push_back(0.35 + a1 * std::cos(w - phi) + a2 * std::sin(2 * w + 0.3) +
                           a3 * std::cos(3 * w + 1.1) + drift_v_per_s * t);
    t += steps_ps[k % 6] * 1e-12;
  }
  return wave;
}

meas::Ripple measure(const Wave& wave, double from_s, std::size_t cycles,
                     meas::RippleWindow window = meas::RippleWindow::hann, double freq_hz = f_ref) {
  return meas::ripple_fundamental(wave.time_s, wave.value_v, freq_hz, from_s, cycles, window);
}

const test::Register known_sine("ripple: fundamental of a sine with harmonics and an offset", [] {
  // the cycles start between samples, so the start's phase is the fundamental's at from_s
  const Wave wave = ripple_wave(2 * mv, 30, 3 * mv, 1 * mv, 0);
  const double from = 20.0013 * ns;
  for (auto window : {meas::RippleWindow::hann, meas::RippleWindow::rectangular}) {
    const meas::Ripple r = measure(wave, from, 16, window);
    check_near(r.amplitude_v, 2 * mv, 0.01 * mv, "amplitude 2 mV under larger harmonics");
    const double expected = std::remainder(30 - 360 * f_ref * from, 360.0);
    check_near(std::remainder(r.phase_rad * 360 / two_pi - expected, 360.0), 0, 0.5, "phase");
    check_near(r.mean_v, 0.35, 1e-5, "mean");
  }
  check(measure(wave, from, 16).samples > 16 * 8, "samples counted");
});

const test::Register factor_of_two("ripple: a factor of 2 and the sine's sign show", [] {
  const double one = measure(ripple_wave(1 * mv, 0, 0, 0, 0), 8 * ns, 12).amplitude_v;
  const double two = measure(ripple_wave(2 * mv, 0, 0, 0, 0), 8 * ns, 12).amplitude_v;
  check_near(one, 1 * mv, 0.005 * mv, "1 mV");
  check_near(two / one, 2, 0.005, "twice the amplitude reads twice");
  // a peak in place of the amplitude, or the peak-to-peak, would read 2 mV or 4 mV here
  const meas::Ripple pp = measure(ripple_wave(1 * mv, 0, 0, 0, 0), 8 * ns, 12);
  check_near(pp.peak_to_peak_v, 2 * mv, 0.01 * mv, "peak to peak of a bare 1 mV sine");
  const double plus = measure(ripple_wave(1 * mv, 0, 0, 0, 0), 8 * ns, 12).phase_rad;
  const double minus = measure(ripple_wave(1 * mv, 180, 0, 0, 0), 8 * ns, 12).phase_rad;
  check_near(std::fabs(std::remainder(plus - minus, two_pi)), two_pi / 2, 0.01, "inverted sine");
});

const test::Register wrong_frequency("ripple: a wrong frequency shows", [] {
  // 2 mV at 250 MHz with a 3 mV second harmonic: asked at 125 MHz or 500 MHz, it is not 2 mV
  const Wave wave = ripple_wave(2 * mv, 0, 3 * mv, 0, 0);
  check_near(measure(wave, 8 * ns, 8, meas::RippleWindow::hann, 125e6).amplitude_v, 0, 0.02 * mv,
             "half the frequency holds nothing");
  check_near(measure(wave, 8 * ns, 16, meas::RippleWindow::hann, 500e6).amplitude_v, 3 * mv, 0.02 * mv,
             "twice the frequency reads the second harmonic");
  // a ripple at 262.5 MHz is 5 % off the reference: not read as a 250 MHz fundamental
  const Wave off = ripple_wave(2 * mv, 0, 0, 0, 0, 262.5e6);
  check(measure(off, 8 * ns, 16).amplitude_v < 1.5 * mv, "5 % off the frequency reads low");
});

const test::Register drift("ripple: a settling drift stays out of the Hann window", [] {
  // 100 mV a microsecond of drift: a rectangular window reads it as ripple, the Hann window not
  const Wave wave = ripple_wave(1 * mv, 45, 0, 0, 1e5);
  check_near(measure(wave, 16 * ns, 16).amplitude_v, 1 * mv, 0.01 * mv, "Hann");
  check(std::fabs(measure(wave, 16 * ns, 16, meas::RippleWindow::rectangular).amplitude_v - 1 * mv) >
            0.05 * mv,
        "rectangular window takes the drift in");
});

const test::Register spur("ripple: narrowband FM sideband", [] {
  // the architecture's spur budget: 7 mV peak at 1.8 GHz/V is -32 dBc at 250 MHz
  check_near(meas::sideband_dbc(1.8e9, 7 * mv, f_ref), -31.98, 0.01, "spur budget");
  // twice the ripple is 6 dB up; twice the reference 6 dB down
  check_near(meas::sideband_dbc(3e9, 2 * mv, f_ref), -38.42, 0.01, "3 GHz/V, 2 mV");
  check_near(meas::sideband_dbc(3e9, 4 * mv, f_ref) - meas::sideband_dbc(3e9, 2 * mv, f_ref),
             6.02, 0.01, "twice the ripple");
  check_throws([] { meas::sideband_dbc(0, 2 * mv, f_ref); }, "no gain");
  check_throws([] { meas::sideband_dbc(3e9, 0, f_ref); }, "no ripple");
});

const test::Register bad_input("ripple: bad input fails", [] {
  const Wave wave = ripple_wave(1 * mv, 0, 0, 0, 0, f_ref, 20 * ns);
  check_throws([&] { measure(wave, 8 * ns, 4); }, "cycles past the end");
  check_throws([&] { measure(wave, -1 * ns, 2); }, "cycles before the start");
  check_throws([&] { measure(wave, 4 * ns, 0); }, "no cycle");
  check_throws([&] { measure(wave, 4 * ns, 2, meas::RippleWindow::hann, 0); }, "no frequency");
  check_throws([&] { meas::ripple_fundamental({0, 1 * ns}, {0.3}, f_ref, 0, 1, meas::RippleWindow::hann); },
               "unequal columns");
  // a wave written every 100 ps has 40 samples a cycle; one every 1 ns has 4
  std::vector<double> t, v;
  for (int k = 0; k <= 20; ++k) { t.push_back(k * ns); v.push_back(0.3); }
  check_throws([&] { meas::ripple_fundamental(t, v, f_ref, 0, 4, meas::RippleWindow::hann); },
               "too few samples a cycle");
  check_throws([] { meas::parse_ripple_window("flat"); }, "unknown window");
});

}  // namespace
