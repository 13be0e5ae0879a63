# Loop model

The loop model is an event-driven simulation of the whole PLL: the reference, the detector, the pump, the filter,
the ring, the divider and the logic. The logic is the RTL itself (`rtl/nsk_logic.sv`), compiled by Verilator and
stepped on its clock edges. Every analog block takes its numbers from the tables that the characterisation
writes at a corner, so the model runs the same loop as the transistors, and you can use it for what a transistor
run can't reach in time: cold starts with the band search, the linear loop at every lock point, and the logic's
own bench.

## What it models

Events are reference edges, fdiv edges, detector and pump transitions, logic clock edges and the bias's settling.
Between two events nothing switches, and each block moves by its own equation.

- **Reference.** `ref_in` edges every half period, each moved by a fresh Gaussian offset when you turn jitter on;
  `ref_clk` follows after `refbuf_delay_ps`. A phase step moves every later edge; the reference can stop and
  start again.
- **Detector.** Tri-state, on rising edges of `ref_clk` and `fdiv`: a `ref_clk` rise sets up `pfd_up_delay_ps`
  later, an `fdiv` rise sets dn `pfd_dn_delay_ps` later (both optional, 0 when absent); once both are set they
  stay on together for `pfd_reset_ps`, then both clear. `pfd_en` low holds both clear.
- **Pump.** `i_cp = up·Iup(trim, vctrl) − dn·Idn(trim, vctrl)`, from `pump.csv` at the present vctrl and trim;
  zero while `preset` steers both currents into the dummy branch, and zero until the bias has settled. Outside
  the measured vctrl each current holds its end value, except that Iup falls linearly to zero at vdd and Idn
  to zero at 0 V, where their sources run out of headroom; so vctrl stays between the rails.
- **Filter.** R1 in series with C1, C2 across, and with `preset` high a resistance `preset_ohm` from vctrl to vmid:

      C2·dv2/dt = i_cp − (v2 − v1)/R1 − g_preset·(v2 − vmid)
      C1·dv1/dt = (v2 − v1)/R1

  With the pump current held over a step this is `x' = A·x + b`, solved exactly through the two real eigenvalues
  of A. A step with the pump on is at most 50 ps long, so the pump current follows vctrl.
- **Oscillator.** Its phase in cycles is the integral of `f(band, vctrl(t))`, with `f` from `osc.csv`
  interpolated in vctrl by monotone cubic pieces (Fritsch and Carlson), so the local gain between two
  measured points never overshoots them (the design review, R8). Outside the measured vctrl the frequency
  holds its end value, so no band locks on a gain that was never measured. `ring_start` high freezes the phase.
- **Divider.** By 16 on both edges: fdiv toggles at the eighth rising divclk edge after the last toggle, found by
  root finding on the phase integral, and appears `div_delay_ps` later. `div_rst` high holds fdiv low; on its
  release the count starts again from the next divclk edge.
- **Bias.** vmid and the pump's bias are valid `bias_settle_ns` after `bias_en` rises.
- **Logic.** `bias_en`, `preset`, `pfd_en`, `div_rst`, `ring_start`, `band`, `trim` and `lock` drive the blocks
  above; the RTL sees both edges of `ref_clk`, `fdiv` and `reg_clk`.

The phase error at a reference cycle is the nearest fdiv rising edge minus the `ref_clk` rising edge.

The **linear loop** at a lock point is the open-loop gain

    G(s) = Icp · Z(s) · Kvco / (N · s) · exp(−s·T/2),   Z(s) = (1 + s·R1·C1) / (s·(C1 + C2)·(1 + s·R1·C1·C2/(C1 + C2)))

with N = 16, T the reference period, Kvco the local slope of the interpolated table at the lock vctrl and Icp
the mean of Iup and Idn there. The crossover is where |G| = 1 (bisection), and the phase margin is
`atan(ω·R1·C1) − atan(ω·R1·C1·C2/(C1 + C2)) − ω·T/2` there.

## Tables

A table folder holds three CSV files; lines starting with `#` are comments, and the first other line is the
header. A missing file, column or value, a field that is not a number, or a band with vctrl not strictly
increasing stops every command with an error.

| file | columns | content |
|---|---|---|
| `osc.csv` | `band,vctrl_v,freq_ghz` | every band 0..15, three or more points (nine or more for the bands in use) |
| `pump.csv` | `trim,vctrl_v,iup_ua,idn_ua` | every trim 0..3, five or more points, current magnitudes |
| `blocks.csv` | `name,value` | `vdd_v`, `vmid_v`, `r1_ohm`, `c1_f`, `c2_f`, `preset_ohm`, `pfd_reset_ps`, `refbuf_delay_ps`, `div_delay_ps`, `bias_settle_ns`, `ref_mhz_nominal`; optional `pfd_up_delay_ps`, `pfd_dn_delay_ps` |

The characterisation (`benches/characterise.sh`) writes them at each corner.

## Commands

Build with `make model` (into `build/model`); `make model-test` runs the unit tests.

    nskmodel bench --tables DIR

Cold starts at 212.5, 250 and 287.5 MHz and at each reference that puts 16 times the reference midway between
two adjacent bands' frequencies at vmid, then the linear loop at each lock point with the band and trim the logic
picked. Each cold start resets the RTL, writes CTRL (enable, and ref_range from the reference frequency)
through the register port at 200 MHz, and runs 20 µs counted in reference cycles. `cold_lock_us` is the time
from reset release to the start of the last stretch of cycles whose phase error stays under 25 ps. It prints
`cold_lock_us` (worst), `crossover_min_mhz`, `crossover_max_mhz`, `phase_margin_deg` (least), and `lock_band`,
`lock_trim` and `lock_vctrl_v` of the 250 MHz start; a line per point goes to stderr. It exits 1 when a
cold start does not lock, when the RTL does not read locked at the end, or when it reads locked at a cycle
whose error is outside 25 ps.

    nskmodel loopgain --tables DIR --ref-mhz F --band B --trim T|auto

The linear loop at the band's lock point: `crossover_mhz`, `phase_margin_deg`, `kvco_ghz_per_v`, `icp_ua`,
`lock_vctrl_v`. With `auto` the trim is the one the RTL puts out after a start with the band set by hand.

    nskmodel step --tables DIR --ref-mhz 250 --band B --trim T --vctrl V --step-ps 100 --cycles N --out CSV

Starts in lock at vctrl V with the logic's outputs held, settles for 1000 cycles (`--settle-cycles`), moves the
reference 100 ps later and writes `cycle,error_ps` from 32 cycles before the step to N cycles after it; cycle 0
is the first reference edge after the step.

    nskmodel cold --tables DIR --ref-mhz F [--reg-mhz 200] [--run-us 20] [--trace CSV]

One cold start: `cold_lock_us`, `band`, `trim`, `rtl_locked`. With `--trace` it also writes the lock transient,
one line a reference cycle: `time_us,vctrl_v,error_ps,band,trim,lock`, time from reset release.

`make model-bench MODEL_TABLES=DIR` prints the CPU time of one 10 µs cold start.

## Using the library

`pllmodel.hpp` is the interface; add this folder with `add_subdirectory` and link `pllmodel`. A `nsk::Pll` starts
with reset asserted, the reference at `ref_mhz_nominal` and `reg_clk` at 200 MHz. You drive reset, the register
port (`reg_write`, `reg_read`, `reg_idle`), the reference (`set_ref_mhz`, `step_ref_phase_ps`, `stop_ref`,
`start_ref`, `set_ref_jitter_ps`), the oscillator (`set_osc_factor`, `set_ring_dead_until_pulse`, `stop_fdiv`,
`force_fdiv_ratio`), and run by time or by reference cycles; you read vctrl, band, trim, lock, the phase error
of every cycle and the Verilated top itself. A register write on the first `reg_clk` edge after reset release
is lost in the RTL's reset synchroniser; leave a few idle cycles first.

## Files

| file | block |
|---|---|
| `interp.hpp`, `interp.cpp` | monotone cubic interpolation |
| `tables.hpp`, `tables.cpp` | the table reader |
| `reference.hpp`, `detector.hpp`, `pump.hpp`, `divider.hpp`, `bias.hpp` | reference, detector, pump, divider, bias |
| `filter.hpp`, `filter.cpp` | the filter's exact step |
| `oscillator.hpp`, `oscillator.cpp` | the phase integral and its root |
| `logic.hpp`, `logic_rtl.cpp` | the RTL under Verilator, or held controls |
| `loop.cpp` | the event loop and the `Pll` interface |
| `linear.cpp` | the linear loop |
| `cold.cpp` | the cold start |
| `nskmodel.cpp`, `bench_time.cpp` | the command line and the timing benchmark |
| `test_*.cpp` | unit tests |

Not modelled yet: noise (the jitter row stays pending), the pump's switching transients beyond the reset
pulse's overlap, and leakage on vctrl.
