// Event-driven loop: reference, detector, pump, filter, oscillator, divider and the logic
#include <cmath>
#include <limits>
#include <queue>
#include <random>

#include "bias.hpp"
#include "detector.hpp"
#include "divider.hpp"
#include "filter.hpp"
#include "logic.hpp"
#include "oscillator.hpp"
#include "pllmodel.hpp"
#include "pump.hpp"
#include "reference.hpp"

namespace nsk {

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();
constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();

// Longest step with the pump on: the pump current is taken at the step's start vctrl
constexpr double pump_step_s = 50e-12;

enum class Kind { ref_clk, fdiv, forced_fdiv, reg_clk, pfd_up, pfd_dn, pfd_reset, pfd_window, bias_settle, count };

struct Event {
  double time_s;
  long sequence;
  Kind kind;
  long generation;
  bool level;
  bool operator<(const Event& other) const {
    if (time_s != other.time_s) return time_s > other.time_s;
    return sequence > other.sequence;
  }
};

}  // namespace

struct LoopState {
  explicit LoopState(const Tables& t, LogicKind kind)
      : tables(t),
        filter(t.blocks.r1_ohm, t.blocks.c1_f, t.blocks.c2_f),
        osc(tables.osc),
        pfd(t.blocks.pfd_reset_s, t.blocks.pfd_window_s),
        pump(tables.pump, t.blocks.vdd_v),
        ref(t.blocks.ref_mhz_nominal),
        bias(t.blocks.vmid_v, t.blocks.bias_settle_s) {
    if (kind == LogicKind::rtl) {
      logic = make_rtl_logic();
    } else {
      auto held = std::make_unique<FixedLogic>();
      fixed = held.get();
      logic = std::move(held);
    }
  }

  Tables tables;
  // Tables with no window (the osc bench's) run without the sampler and the cut; cold_start refuses them
  bool has_window = tables.blocks.pfd_window_s > 0;
  std::unique_ptr<Logic> logic;
  FixedLogic* fixed = nullptr;

  LoopFilter filter;
  LoopFilter::State x;
  Oscillator osc;
  PhaseDetector pfd;
  ChargePump pump;
  Divider divider;
  Reference ref;
  Bias bias;

  Controls applied;
  double t_s = 0;
  bool ref_clk = false;
  bool fdiv = false;
  bool fdiv_scheduled = false;  // level of the last scheduled fdiv toggle
  bool reg_clk = false;
  double reg_half_period_s = 0.5e-6 / 200.0;
  long reg_rises = 0;
  long ref_rises = 0;
  long fdiv_rises = 0;
  long ring_pulses = 0;
  int dead_until_pulse = 0;
  bool fdiv_stopped = false;
  bool wide = false;  // the pulse-width window's last reading

  // Forced fdiv: edges at ratio times the reference, ideal times in forced_ideal_s
  bool forced = false;
  double forced_half_period_s = 0;
  double forced_ideal_s = 0;
  double forced_jitter_rms_s = 0;
  long forced_skip_every = 0;  // drop every n-th forced cycle (0: none)
  long forced_rises = 0;
  std::mt19937_64 forced_random{1};
  std::normal_distribution<double> gauss{0.0, 1.0};
  std::function<void(double)> eval_callback;

  // Events
  std::priority_queue<Event> queue;
  long sequence = 0;
  long generation[static_cast<int>(Kind::count)] = {};
  double pending_ref_in_s = 0;  // ref_in time of the scheduled ref_clk edge

  // Phase error bookkeeping
  double last_fdiv_rise_s = not_a_number;
  bool pending = false;
  ErrorSample pending_sample;
  double pending_early_s = not_a_number;
  std::vector<ErrorSample> errors;
  std::function<void(const ErrorSample&)> callback;

  void push(Kind kind, double time_s, bool level = false) {
    queue.push({time_s, sequence++, kind, generation[static_cast<int>(kind)], level});
  }
  void cancel(Kind kind) { ++generation[static_cast<int>(kind)]; }

  void schedule_ref_edge() {
    pending_ref_in_s = ref.next_edge_s();
    push(Kind::ref_clk, std::fmax(pending_ref_in_s + tables.blocks.refbuf_delay_s, t_s), !ref.level);
  }

  // Filter inputs for the present controls
  void filter_inputs() {
    const double g_preset_s = applied.preset ? 1.0 / tables.blocks.preset_ohm : 0.0;
    filter.set_inputs(pump.current_a(pfd.up, pfd.dn, x.v2_v), g_preset_s, bias.vmid_v());
  }

  // Advance to t_end, or to the next divclk edge that toggles fdiv; false at that edge
  bool advance(double t_end_s) {
    while (t_s < t_end_s) {
      filter_inputs();
      double t_stop_s = t_end_s;
      if (pump.current_a(pfd.up, pfd.dn, x.v2_v) != 0.0) t_stop_s = std::fmin(t_stop_s, t_s + pump_step_s);
      const double dt_s = t_stop_s - t_s;
      const LoopFilter::State x0 = x;
      auto vctrl = [&](double tau_s) { return filter.after(x0, tau_s).v2_v; };

      if (osc.running() && !fdiv_stopped && !forced) {
        const double gain = osc.advance_cycles(vctrl, dt_s);
        const double need = divider.next_toggle_cycles - osc.phase_cycles;
        if (!divider.div_rst && gain >= need) {
          // Root of the phase integral: the divclk edge that toggles fdiv
          const double tc_s = osc.time_to_cycles(vctrl, dt_s, need);
          x = filter.after(x0, tc_s);
          t_s += tc_s;
          osc.phase_cycles = divider.next_toggle_cycles;
          divider.toggled();
          fdiv_scheduled = !fdiv_scheduled;
          push(Kind::fdiv, t_s + tables.blocks.div_delay_s, fdiv_scheduled);
          return false;
        }
        osc.phase_cycles += gain;
      }
      x = filter.after(x0, dt_s);
      t_s = t_stop_s;
    }
    return true;
  }

  void finish_error(double late_s) {
    if (!pending) return;
    const double early_s = pending_early_s;
    double error_s = late_s;
    if (std::isnan(late_s) || (!std::isnan(early_s) && std::fabs(early_s) < std::fabs(late_s))) {
      error_s = early_s;
    }
    pending_sample.error_s = error_s;
    pending = false;
    errors.push_back(pending_sample);
    if (callback) callback(pending_sample);
  }

  // Apply the logic's outputs to the blocks
  void apply_controls() {
    apply_outputs();
    if (eval_callback && logic->clocked()) eval_callback(t_s);
  }

  void apply_outputs() {
    for (int pass = 0; pass < 4; ++pass) {
      const Controls next = logic->outputs();
      const Controls last = applied;
      applied = next;
      bool fdiv_forced_low = false;

      if (next.bias_en != last.bias_en) {
        bias.bias_en = next.bias_en;
        bias.settled = false;
        pump.biased = false;
        cancel(Kind::bias_settle);
        if (next.bias_en) push(Kind::bias_settle, t_s + bias.settle_s);
      }
      pump.preset = next.preset;
      pfd.hold(next.hold_en);
      pump.trim = next.trim;
      osc.band = next.band;
      if (next.pfd_en != last.pfd_en) {
        pfd.enable(next.pfd_en);
        cancel(Kind::pfd_reset);
        cancel(Kind::pfd_up);
        cancel(Kind::pfd_dn);
      }
      if (next.div_rst != last.div_rst) {
        divider.reset(next.div_rst, osc.phase_cycles);
        if (next.div_rst) {
          cancel(Kind::fdiv);
          fdiv_scheduled = false;
          fdiv_forced_low = fdiv;
        }
      }
      if (next.ring_start != last.ring_start) {
        if (!next.ring_start) ++ring_pulses;
        osc.held = next.ring_start;
        osc.dead = dead_until_pulse > 0 && ring_pulses < dead_until_pulse;
      }
      if (!fdiv_forced_low) return;
      fdiv = false;
      logic->fdiv(false);
    }
  }

  void fdiv_edge(bool level) {
    fdiv = level;
    if (level) {
      ++fdiv_rises;
      last_fdiv_rise_s = t_s;
      if (pending) finish_error(t_s - pending_sample.ref_time_s);
      push(Kind::pfd_dn, t_s + tables.blocks.pfd_dn_delay_s);
    }
    logic->fdiv(level);
    apply_controls();
  }

  void schedule_forced_edge(bool level) {
    const double jitter_s = forced_jitter_rms_s > 0 ? forced_jitter_rms_s * gauss(forced_random) : 0.0;
    push(Kind::forced_fdiv, std::fmax(forced_ideal_s + jitter_s, t_s), level);
  }

  void process(const Event& event) {
    switch (event.kind) {
      case Kind::ref_clk: {
        ref_clk = event.level;
        ref.level = event.level;
        if (event.level) {
          ++ref_rises;
          finish_error(not_a_number);
          pending = true;
          pending_sample = ErrorSample{ref_rises, t_s, not_a_number, applied.lock};
          pending_early_s = std::isnan(last_fdiv_rise_s) ? not_a_number : last_fdiv_rise_s - t_s;
          push(Kind::pfd_up, t_s + tables.blocks.pfd_up_delay_s);
        }
        logic->ref_clk(event.level);
        apply_controls();
        if (!event.level && ref.stopping) {
          ref.stopping = false;
          ref.running = false;
        } else if (ref.running) {
          schedule_ref_edge();
        }
        break;
      }
      case Kind::fdiv:
        fdiv_edge(event.level);
        break;
      case Kind::forced_fdiv: {
        // div_rst still holds fdiv low; a stopped fdiv makes no edge
        bool level = event.level && !divider.div_rst;
        // A dropped cycle: this rise and its fall make no edge
        if (event.level && forced_skip_every > 0 && ++forced_rises % forced_skip_every == 0) level = false;
        if (!fdiv_stopped && level != fdiv) fdiv_edge(level);
        forced_ideal_s += forced_half_period_s;
        schedule_forced_edge(!event.level);
        break;
      }
      case Kind::reg_clk: {
        reg_clk = event.level;
        if (event.level) ++reg_rises;
        logic->reg_clk(event.level);
        apply_controls();
        push(Kind::reg_clk, t_s + reg_half_period_s, !event.level);
        break;
      }
      case Kind::pfd_up:
        if (pfd.ref_rise(t_s)) push(Kind::pfd_reset, pfd.reset_end_s);
        if (pfd.take_pulse_start() && has_window) push(Kind::pfd_window, pfd.window_end_s);
        break;
      case Kind::pfd_dn:
        if (pfd.fdiv_rise(t_s)) push(Kind::pfd_reset, pfd.reset_end_s);
        if (pfd.take_pulse_start() && has_window) push(Kind::pfd_window, pfd.window_end_s);
        break;
      case Kind::pfd_window: {
        // A cut ends the pulse at once: its reset pulse no longer comes
        wide = pfd.window();
        logic->pfd_wide(wide);
        apply_controls();
        break;
      }
      case Kind::pfd_reset:
        pfd.reset_end();
        break;
      case Kind::bias_settle:
        bias.settled = true;
        pump.biased = true;
        break;
      case Kind::count:
        break;
    }
  }

  // Run events until t_end, or until stop() turns true after an event
  void run(double t_end_s, const std::function<bool()>& stop) {
    while (true) {
      while (!queue.empty() && queue.top().generation != generation[static_cast<int>(queue.top().kind)]) {
        queue.pop();
      }
      const double t_next_s = queue.empty() ? infinity : queue.top().time_s;
      if (t_next_s > t_end_s) {
        if (advance(t_end_s)) return;
        continue;
      }
      if (!advance(t_next_s)) continue;
      const Event event = queue.top();
      queue.pop();
      process(event);
      if (stop && stop()) return;
    }
  }
};

Pll::Pll(const Tables& tables, LogicKind kind) : state_(std::make_unique<LoopState>(tables, kind)) {
  LoopState& s = *state_;
  s.applied.div_rst = true;
  s.ref.start(0.0);
  s.schedule_ref_edge();
  if (s.logic->clocked()) {
    s.logic->reset(true);
    s.push(Kind::reg_clk, s.reg_half_period_s, true);
  }
  s.apply_controls();
}

Pll::~Pll() = default;

void Pll::set_ref_mhz(double ref_mhz) {
  LoopState& s = *state_;
  s.ref.set_mhz(ref_mhz);
  // Before the first edge, start again at the new period
  if (s.ref_rises == 0 && !s.ref.level && s.ref.running) {
    s.cancel(Kind::ref_clk);
    s.ref.start(s.t_s);
    s.schedule_ref_edge();
  }
}

void Pll::step_ref_phase_ps(double step_ps) {
  LoopState& s = *state_;
  const double step_s = step_ps * 1e-12;
  s.ref.ideal_s += step_s;
  if (!s.ref.running || s.pending_ref_in_s <= s.t_s) return;
  // The scheduled edge has not left ref_in yet: move it too
  s.cancel(Kind::ref_clk);
  s.pending_ref_in_s += step_s;
  s.push(Kind::ref_clk, std::fmax(s.pending_ref_in_s + s.tables.blocks.refbuf_delay_s, s.t_s), !s.ref.level);
}

void Pll::stop_ref() {
  LoopState& s = *state_;
  if (!s.ref.running) return;
  if (s.ref.level) {
    s.ref.stopping = true;
  } else {
    s.cancel(Kind::ref_clk);
    s.ref.running = false;
  }
}

void Pll::start_ref() {
  LoopState& s = *state_;
  if (s.ref.running) {
    s.ref.stopping = false;
    return;
  }
  s.ref.start(s.t_s);
  s.schedule_ref_edge();
}

void Pll::set_ref_jitter_ps(double rms_ps, std::uint64_t seed) { state_->ref.set_jitter(rms_ps * 1e-12, seed); }

void Pll::set_osc_factor(double factor) { state_->osc.factor = factor; }

void Pll::set_ring_dead_until_pulse(int pulse) {
  LoopState& s = *state_;
  s.dead_until_pulse = pulse;
  if (!s.applied.ring_start) s.osc.dead = pulse > 0 && s.ring_pulses < pulse;
}

void Pll::stop_fdiv() { state_->fdiv_stopped = true; }

void Pll::start_fdiv() { state_->fdiv_stopped = false; }

void Pll::force_fdiv_ratio(double ratio, double jitter_rms_ps, std::uint64_t seed) {
  LoopState& s = *state_;
  s.cancel(Kind::fdiv);
  s.cancel(Kind::forced_fdiv);
  s.forced = true;
  s.forced_half_period_s = s.ref.half_period_s / ratio;
  s.forced_jitter_rms_s = jitter_rms_ps * 1e-12;
  s.forced_random.seed(seed);
  // First rise on the next ref_clk rise; a high fdiv falls half a forced period before it
  double rise_s = s.pending_ref_in_s + s.tables.blocks.refbuf_delay_s;
  if (s.ref.level) rise_s += s.ref.half_period_s;
  s.forced_ideal_s = rise_s;
  s.schedule_forced_edge(true);
  if (s.fdiv) {
    s.fdiv_edge(false);
  }
}

void Pll::drop_forced_fdiv_cycles(long every) {
  state_->forced_skip_every = every;
  state_->forced_rises = 0;
}

void Pll::release_fdiv() {
  LoopState& s = *state_;
  if (!s.forced) return;
  s.forced = false;
  s.cancel(Kind::forced_fdiv);
  // The divider goes on from where the ring is, at the level fdiv has
  s.fdiv_scheduled = s.fdiv;
  s.divider.next_toggle_cycles = std::floor(s.osc.phase_cycles) + 8.0;
}

void Pll::set_reset(bool asserted) {
  state_->logic->reset(asserted);
  state_->apply_controls();
}

void Pll::set_reg_mhz(double reg_mhz) { state_->reg_half_period_s = 0.5e-6 / reg_mhz; }

void Pll::reg_idle(long cycles) {
  LoopState& s = *state_;
  if (!s.logic->clocked()) throw std::logic_error("register idle needs the rtl logic");
  const long target = s.reg_rises + cycles;
  s.run(infinity, [&] { return s.reg_rises >= target; });
}

long Pll::reg_cycles() const { return state_->reg_rises; }

// rot_step_i moves no control of the loop's blocks, so nothing is applied: safe inside an evaluation's callback
void Pll::set_rot_step(unsigned step) { state_->logic->rot_step(step); }

namespace {

unsigned register_cycle(LoopState& s, const RegInputs& inputs) {
  if (!s.logic->clocked()) throw std::logic_error("register access needs the rtl logic");
  s.logic->reg_inputs(inputs);
  s.apply_controls();
  const long target = s.reg_rises + 1;
  s.run(infinity, [&] { return s.reg_rises >= target; });
  s.logic->reg_inputs(RegInputs{});
  s.apply_controls();
  return s.logic->rdata();
}

}  // namespace

void Pll::reg_write(unsigned addr, unsigned data) { register_cycle(*state_, RegInputs{true, true, addr, data}); }

unsigned Pll::reg_read(unsigned addr) { return register_cycle(*state_, RegInputs{true, false, addr, 0}); }

void Pll::force_controls(const Controls& controls) {
  LoopState& s = *state_;
  if (!s.fixed) throw std::logic_error("force_controls needs the fixed logic");
  s.fixed->controls = controls;
  s.apply_controls();
}

void Pll::start_in_lock(double vctrl_v) {
  LoopState& s = *state_;
  s.x = LoopFilter::State{vctrl_v, vctrl_v};
  s.bias.settled = s.applied.bias_en;
  s.pump.biased = s.applied.bias_en;
  s.cancel(Kind::bias_settle);

  // Restart the reference; place the divider's next rise on the next ref_clk rise
  s.cancel(Kind::ref_clk);
  s.ref.start(s.t_s);
  s.schedule_ref_edge();
  const double ref_rise_s = s.pending_ref_in_s + s.tables.blocks.refbuf_delay_s;
  s.cancel(Kind::fdiv);
  s.fdiv = false;
  s.fdiv_scheduled = false;
  s.divider.div_rst = false;
  s.divider.next_toggle_cycles =
      s.osc.phase_cycles + s.osc.freq_hz(vctrl_v) * (ref_rise_s - s.tables.blocks.div_delay_s - s.t_s);
}

void Pll::run_until_s(double time_s) { state_->run(time_s, nullptr); }

void Pll::run_for_ns(double duration_ns) { state_->run(state_->t_s + duration_ns * 1e-9, nullptr); }

void Pll::run_ref_cycles(long cycles) {
  LoopState& s = *state_;
  if (!s.ref.running) throw std::logic_error("reference stopped: no cycles to count");
  const long target = s.ref_rises + cycles;
  s.run(infinity, [&] { return s.ref_rises >= target; });
}

double Pll::time_s() const { return state_->t_s; }
double Pll::vctrl_v() const { return state_->x.v2_v; }
double Pll::vmid_v() const { return state_->bias.vmid_v(); }
double Pll::osc_ghz() const { return state_->osc.freq_hz(state_->x.v2_v) * 1e-9; }
double Pll::osc_cycles() const { return state_->osc.phase_cycles; }
Controls Pll::controls() const { return state_->applied; }
bool Pll::has_phase_error() const { return !state_->errors.empty(); }
double Pll::phase_error_ps() const {
  return state_->errors.empty() ? not_a_number : state_->errors.back().error_s * 1e12;
}
long Pll::ref_cycles() const { return state_->ref_rises; }
long Pll::fdiv_cycles() const { return state_->fdiv_rises; }
long Pll::ring_start_pulses() const { return state_->ring_pulses; }
bool Pll::pfd_wide() const { return state_->wide; }
bool Pll::pfd_cut() const { return state_->pfd.cut; }
const std::vector<ErrorSample>& Pll::errors() const { return state_->errors; }
void Pll::on_ref_cycle(std::function<void(const ErrorSample&)> callback) { state_->callback = std::move(callback); }
void Pll::on_logic_eval(std::function<void(double)> callback) { state_->eval_callback = std::move(callback); }
const Vnsk_logic* Pll::rtl() const { return state_->logic->top(); }

}  // namespace nsk
