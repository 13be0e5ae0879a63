# Review status

Each finding of the design review, the test or run in this project that covers it, and that test's latest
result. The findings themselves, with their failing cases and fixes, are on the page *Design review*. Runs are
of 2026-12-22 unless a date is given; "CI" is the clean-clone run of `make test` that day.

| finding | covered by | latest result |
|---|---|---|
| R1 search against preset | `preset` bench, row `preset_hold` (every corner), planted fault `tests/faults/preset_no_steer.patch`; logic bench cases `search_windows_gated` and `search_counts_at_vmid` | 0.10 mV at tt (`signoff sim`), 1.66 mV and 0.036 mV at ss and ff (CI), against 5 mV; the fault gave 15.8 mV at tt in a scratch copy; div_rst low, the detector held and preset high in all 120 count windows, and every count within one edge of f(band, vmid) |
| R2 per-side reach | `osc` bench row `osc_reach` (both temperature ends); model cold starts at the references midway between bands; logic bench case `lock_timeout_step_243.68`; `make reference-sweep` | least margin over the rule 0.80 % (ss −40 °C), every band, every condition; every cold start locks; the time-out steps one band and locks; `make reference-sweep` (page *Reference sweep through the model*) locked 151 of 151 references from 212.5 to 287.5 MHz in 0.5 MHz steps at tt, ss and ff, worst cold lock 3.418 µs (ss, 212.5 MHz), crossover 8.05 to 11.82 MHz, least margin 52.91° (run of 2026-12-23 on the sweep's branch, before the bring-up code) |
| R3 slipping loop read as locked | logic bench cases `slip_0.997` to `slip_1.005` on the typical tables and 0.997, 0.999, 1.001, 1.003 on the slow and fast ones, each with its literal case `slip_R_never_locked`, `no_slip_jitter_1.000`, `fdiv_drops_one_cycle_in_200`, `window_case_*`; the fault `tests/faults/logic_lock_window_2.patch` | fixed with R24: no slipping loop reads lock at any time, at every ratio and table shape, so the literal cases pass and are off the listed misses; the fault (slip count ±2) is caught by the divider that drops one cycle in 200, which only the slip count sees (note *logic: the lock-window fault was no longer caught*). The logic bench's six `window_case` runs put the target 0.3 % beyond the bands' reach (every band scaled so that the fastest band's top is 0.3 % short of 16 × 287.5 MHz, or the slowest band's bottom 0.3 % above 16 × 212.5 MHz) on each table shape: each ends with search failed and lock time-out, `lock` never high and no lock in the model (`signoff sim ... logic`, 2026-12-23, 83 cases, 0 failures) |
| R4 dead reference | logic bench cases `ref_stopped_20us`, `ref_never_started`, `fdiv_stopped`; the C bring-up code in the model bench | lock falls 0.01 µs after the stop at reg_clk 100 MHz (the gap detector of R23; 4.98 µs before it, by the watchdog), flags set, count 0, detector held, relock 3.98 µs after the restart. The C bring-up code (`sw/`) returns reference absent with no reference, 2.62 µs after reset release at reg_clk 200 MHz, in the model bench at tt, ss and ff (`signoff sim ... model`, 2026-12-23) |
| R5 torn reference count | logic bench cases `count_race_0x900`, `count_race_0xC00`; the C bring-up code in the model bench; `make sw-test` | 100 low-then-high reads across updates, all within ±1; the C bring-up code against the model at 212.0, 212.5, 287.5, 288.0 and 300 MHz returns too slow, OK, OK, too fast and too fast at tt, ss and ff (model bench, `signoff sim ... model`, 2026-12-23), and its unit tests judge every count within ±1 right at every reg_clk from 10 to 200 MHz in 1 kHz steps |
| R6 loop run time | each bench prints its wall time; CI prints every run's time and the sum | see R17 |
| R7 phase-spacing statistics | `phases` bench row `phase_spacing` (30 seeds, every corner and doubled wire loads); `make phases-200` (200 seeds at ss); page *Phase spacing and ring power* | the limit holds: worst 1.90, 2.12, 2.11 ps at tt, ss, ff (2.16 ps at ss with doubled wire loads) and 2.38 ps over 200 seeds at ss, against 4 ps; systematic 0.01 ps. The budget's split does not: sigma 0.81 ps rms a spacing at ss (200 seeds) against 0.55 ps; the spacing is met because the systematic part is 0.01 ps, not 1.0 ps |
| R8 chord gain | model unit test against held-out transistor points of the committed tables | worst interpolation error 0.15 %, 0.38 % and 0.43 % on the ss, tt and ff tables against 0.5 % (tables of the model bench, `make logic-tables`) |
| R9 active detector edge | `meas` unit tests with unequal duty cycles; `loop` prints `falling_edge_offset_ps` | tests pass; falling-edge offset −4.94 and −2.66 ps at ss and ff (settling runs), rising-edge error 3.72 and 1.92 ps |
| R10 gain range | `osc` bench's local Kvco; model lock points | 2.4 to 4.3 GHz/V at every lock point the search can choose; the window's ends reach 0.55 to 9.3 GHz/V in bands and voltages no search keeps (band 0 above 9 GHz at ff −40 °C), so the plan's 1.0 to 4.5 GHz/V holds where the loop runs, not over every window end |
| R11 bank span | `osc` range rows at both temperature ends; the note *Ring speed across corners and the bank span* | band 0 top 5.22 GHz at ss 125 °C, band 15 bottom 3.02 GHz at ff −40 °C; ff/ss speed ratio 1.98 at code 0 and 1.60 at code 15 |
| R12 loop gain at the measured Kvco | `model` rows `crossover_low`, `crossover_high`, `phase_margin`; `osc` rows of the same names at both temperature ends; circuit fault `tests/faults/circuit_pump_diode_fins.patch` | fixed: model 8.29 to 10.81 MHz and at least 52.9°; osc bench 7.86 to 13.00 MHz and at least 52.4° at every corner and temperature end (filter 3.6 kΩ, 18 pF, 1.125 pF; trims 60 to 100 µA); the reset code keeps at least 52.2° everywhere; the fault gives 17 to 20 MHz and 44 to 48° |
| R13 lock judged by the step's settling | measurement unit case with a 10 MHz, 55° step response; `loop` bench | fixed: the unit case reads locked; lock is judged before the step, and after it by no slip and the error back under 25 ps by the end |
| R14 phase-buffer mismatch on real edges | 4+4-fin phase-buffer inputs; `osc` range rows carry that load; the `phases` bench measures the same seeds at the ring nodes and the outputs | on the ring's own edges the 4+4-fin buffers add 0.50 to 0.61 ps rms a spacing over 30 seeds (0.57 ps over 200 at ss), a third above the review's 0.46 ps estimate and as much as the ring itself; the samplers' own mismatch adds nothing measurable |
| R15 start error from the release edge | `release` bench rows `release_worst`, `release_mean`; the RTL releases on a falling ref_clk edge | fixed: no first error near the 2 ns of a rising-edge release (worst 161.4 ps) |
| R16 the specified stage | `ring_start` row (latched state and supply ramp, codes 0 and 15, every corner); note *Ring: speed of the skewed stage* | fixed: start_ok 1 at tt, ss, ff (`signoff sim`, and CI), and at ss −40 °C and ff 125 °C in single runs outside CI; fully skewed stage 47 to 48 % faster than conventional at ss |
| R17 CI's cost | split loop run at ss and ff; `make loop-full`; CI's time log | fixed again: the clean-clone CI run of commit e49071a (2026-12-23, nothing else running) took 52.0 min on 8 cores and 193.5 core-minutes, within 60 and 250 (see R27); the run of commit 49a3c0f (2026-12-22) had taken 63.4 min and 246.1 core-minutes |
| R18 the split run's step | `loop` bench at ss and ff | fixed: the ten-cycle transistor runs from +150 ps count right and shrink 150 → −25 ps (ss) and 150 → −27 ps (ff); settling runs lock with step agreement 1.05 and 0.93 % |
| R19 CI's shares | CI's time log | CI prints each bench's time and the sum; the shares of the latest run are in the datasheet (Sign-off run and bench times): release (2.6 to 2.8 min a corner against 2) is over its share, the model (4.6 to 5.0 min against 5) and the phases conditions (3.4 to 5.0 min against 5) reach theirs, and the others are within theirs; the whole is within 60 min and 250 core-minutes (see R27) |
| R20 the release row | `release` bench over eight ring phases | fixed: worst 114.4, 161.4, 145.8 ps and mean 5.0, 52.0, 36.4 ps at tt, ss, ff |
| R21 trim from the band alone | `osc` bench crossover at both temperature ends with the trim table; logic bench case `trim_table` | fixed at 212.5, 250 and 287.5 MHz: 7.86 to 13.00 MHz at every corner and temperature end. Between those references the bias current's rise with temperature (ibias 14 µA at ss −40 °C to 34 µA at ff 125 °C) lets the crossover reach 6.8 and 14.2 MHz (note *bias: ibias outside 30 % at the temperature ends*); no row judges those points |
| R22 restarting a dead ring | logic bench cases `ring_dead_until_second_pulse_reg_10mhz`, `_reg_200mhz`, `fdiv_stopped` | fixed: lock at 5.95 µs (10 MHz) and 5.32 µs (200 MHz) after the second pulse |
| S1 ring latched at vctrl = 0 V | `ring_start` bench | superseded by R16: the ring is held by ring_start while vctrl rises, and starts on release |
| R23 a reference gap shorter than the watchdog | the window's cut in `analog/pwin.sp` (row `window_cut`, every corner); the fdiv-domain gap detector `rtl/nsk_gap_detect.sv`, `lock` dropped at once (`rtl/nsk_logic.sv`) and the sequencer's re-arm in holdover (`StGapRearm`); logic bench cases `ref_gap_*` (0.5, 1 and 3 µs and past the watchdog, reg_clk 10 and 200 MHz, auto-relock on and off, on all three table shapes) and `ref_gap_1us_band_lost_*`; `hold` bench rows `hold_drift` and `hold_droop` (every corner) and `make hold-hot` (ff, 125 °C; page *Holdover: vctrl's droop with the pump held off*) | fixed: `lock` falls 3.06 reference periods after the last reference edge in every gap case; through the gap the output stays within 0.50 % (tt), 0.64 % at reg_clk 200 MHz, and at most 1 % on the slow and fast tables; gaps under the watchdog relock 2.40 µs (10 MHz) and 2.13 µs (200 MHz) after the return with no count window, band and trim kept, EVENTS.ref_gap set; past the watchdog the search runs again (logic bench, `signoff sim`, 2026-12-23, tables with the window); the cut holds at every corner (`window`); vctrl's droop over 5 µs is 0.023, 0.68 and 0.049 mV at tt, ss, ff and 0.81 mV at ff 125 °C against 8.9 mV (`hold`, `make hold-hot`, 2026-12-23). The re-arm's div_rst clears the gap flag, so pfd_en and div_rst are released together on a falling reference edge |
| R24 a slow slip read as lock | `analog/pwin.sp` (window flip-flop clocked by up or dn delayed one window, through a tap that loads both alike); `window` bench rows `window_margin`, `window_slip`, `window_cut` (every corner; page *Pulse-width window: the lock's narrow pulses and the cut on a lone DN pulse*); the lock rule's run of 160 narrow pulses and 16 wide pulses for loss (`rtl/nsk_lock_detect.sv`); the model's sampler with the characterised window (`pfd_window_ps`); logic bench slip cases and `ref_step_±100ps_in_lock`; planted fault `tests/faults/window_undelayed_clock.patch` | fixed: window 230.5 to 234.2 ps at tt, 265.1 to 268.6 ps at ss, 223.2 to 226.3 ps at ff, 64.9, 87.8 and 63.9 ps above the widest pulse in lock (reset pulse + 20 + 100 ps), a 0.1 % slip crossing it in 47.2, 52.8 and 46.8 cycles against 64 (`window`, `signoff sim`, 2026-12-23); the run is 160 pulses because a slip sweeps the error through the whole window, lagging then leading (note *logic: a run of 64 narrow pulses let a 0.1 % slip read lock*); slips of 0.997 to 1.005 never read lock; the ±100 ps step in lock is not cut and lock holds; cold lock on `lock` 4.19 to 5.65 µs over 212.5, 250 and 287.5 MHz and all three shapes; the fault gives slip_cycles 1000 at tt |
| R25 static phase error with mismatch | `offset` bench, row `offset_error` (worst of 30 seeds at the lock point and the trim the logic picks, every corner); `make offset-groups` (each device group's share) and `make offset-loop` (three seeds in the spur bench's closed loop); page *Detector offset: static phase error with mismatch*; note *cp: static phase error under threshold mismatch, by device group* | fixed at the cause: the replica (74 % of the variance at ss), sources and sinks went to 320 nm at four times the fins and the replica to 40 µA; the reset pulse's spread fell from 2.21:1 to 1.58:1 (ss 65.5 ps, ff 41.4 ps). Worst seed 18.22, 16.95, 14.30 ps before and 6.79, 7.03, 6.32 ps after at tt, ss, ff (`signoff sim`, 2026-12-23); three ss seeds agree with the closed loop within 0.62 ps |
| R26 the noise table at the reset trim | `model` bench: `benches/noise_loop.sh` takes pump, bias and detector at the trim that the logic picks for the lock band at 250 MHz (`nskmodel loopgain --trim auto`), and the model scales the pump's and bias's spectra by the square of the current ratio at other lock points; the divider's edge noise is a source of its own | fixed: the tables hold trim 10 (tt), 01 (ss, 81.0 µA) and 11 (ff, 105.5 µA); ss jitter 2.819 → 2.809 ps with its pump part 0.519 → 0.393 ps, and the divider's part 0.136, 0.246, 0.100 ps at tt, ss, ff (`signoff sim ... model`, 2026-12-22); the square law is within ±18 % of each trim's own spectrum (hand run at tt) |
| R27 CI's cost against the order of the rows | the lock's order (loop rows first, copied); the project's own rows longest bench first; each bench's `minutes` from timed runs; CI's log of each bench's time and the sum (`scripts/signoff-run.sh`) | fixed within the limits; the 45 min aim met by one of two runs: the clean-clone CI run of commit e49071a (2026-12-23, nothing else running) took 52.0 min on 8 cores (rows 40.0, faults 10.7 min) and 193.5 core-minutes against 60 and 250, aiming at 45, and a second run of commit 6ae2925 (documents and the pending list changed alone) 44.6 min and 170.0 core-minutes with the same figures; the tt loop bench took 39.9 min (whole deck 359.6 ns, 35.5 min, against 399.6 ns before); preset, ring_start and release no longer run each transient twice (2.5 to 3.6 min a corner against 4.2 to 6.4 before), and the offset bench added 6.0 core-minutes; since the pulse-width window (R23, R24), over the 60 minutes again and listed as `ci-time`: the clean-clone CI runs of 64301c1 and 1cb2a24 (2026-12-23) took 61.0 and 61.4 min and 202.7 and 224.6 core-minutes, the tt whole deck 43.2 and 42.8 min against 35.5 (the window's kit flip-flop), the four faults 11.6 and 11.2 min. Since the flow and its fault (issue 15): the release run of commit 23853cd (`signoff run --release` on a clean clone, nothing else running, 2026-12-23) took 47.4 min after a 0.9 min build, rows 36.9 and five faults 10.5 min, 194.7 core-minutes of run wall time; the model bench 4.0, 3.7, 4.2 min and the loop bench's start 2 min after the characterisation's ring runs were cut (note *Model bench and loop bench start: the ring runs cut for CI's time*); `ci-time` is off the pending list |
| R28 the ring's supply pushing | note *The ring's supply pushing and the headroom it leaves* (scratch runs push_tt, push_ss, push_ff); `analog/vreg.sp` and `make vreg-char`; rows `supply_sensitivity` and `supply_agreement` (on `signoff/pending`) | open. Pushing measured at the 4.0 GHz lock points: 5.8, 7.7 and 3.8 GHz/V at tt, ss and ff, 15.3, 11.0 and 18.1 GHz/V at band 0's top. The regulator (rail 0.865·vdd) passes −33.6, −22.9 and −39.7 dB of vdd at 5 MHz with the ring on it (`make vreg-char`, 2026-12-23), about 0.7 ps/mV at tt and 2 to 3 ps/mV at ss by hand, against 1 ps/mV. The ring is not on vring in the loop yet: the 30 nm stages it needs leave the crossover window, and the regulator's noise would break the jitter row (notes *Ring stages at 30 nm for the regulated rail*, *Regulator: four designs against the supply row*) |
| R29 bench time-outs with little in hand | each bench's `minutes` in `signoff/namskewring.toml`; CI's log of each bench's time | fixed: every `minutes` set to at least twice the bench's time in the clean-clone CI runs on record (ring_start 6.5, model 10, preset 5, release 5, loop 95 min among them); the runs stay bounded by counts |
| R30 cold lock names the phase, not the flag | the model bench prints `cold_lock_flag_us` beside `cold_lock_us`; the datasheet's section on lock times; the lock-transient plot's title names both | fixed: phase within 25 ps after 3.33, 3.43 and 3.30 µs, `lock` high after 5.65 µs at tt, ss and ff, the worst of the bench's references (`signoff sim ... model`, 2026-12-23) |
| R31 a 200 kHz reference filter fails the supply row | `analog/vreg.sp`: vring's reference is 0.4325·vdd through 2 MΩ and 4 pF, shorted by ring_start | fixed in the design: 20 kHz at tt, 27 kHz at ff with the passives 15 % low; the short charges it within the bias wait (0.2 µs time constant). The supply row that judges it is open (R28) |
| R35 the new benches against CI's time | the transfer by `.ac` at the ring's held bias points, the pushing from two settled points and a vdd step within 10 ns (`benches/supply_lib.sh`); the 200 MHz tone run (`benches/supply.sh`); `make vreg-char`; CI's log of each bench's time; the rot bench, one run a corner (`benches/rot.sh`); the phases bench's rotator session, `make rot-spacing`; CI's sign-off run on at most six cores (`scripts/signoff-run.sh`) | the supply bench took 4.5 to 4.7 min a corner, and with it the clean-clone CI run of 2026-12-23 took 59.6 min and 254.9 core-minutes, over the 250; it runs by hand (`make supply-tone`) until room is made, so its row is open. The faults' reruns were not shortened yet. The rotator's sweep and ramp are one run a corner: 4.0, 3.35 and 4.92 min at tt, ss and ff with six other runs on the machine (2026-12-24), over the 2.5 min planned; its 30 seeds at four codes take about 75 minutes a corner on one core (`make rot-spacing` on f27a419, 2026-12-24: six batches of 15 seeds at once, 36.6 to 39.4 min each; `rot_spacing` 2.53, 3.11 and 2.48 ps at tt, ss and ff against 4), which CI has no room for, so `rot_spacing` stays on `signoff/pending`. The second cell's rot bench took 3.95, 4.67 and 5.97 min at tt, ss and ff (f27a419, 2026-12-24, beside the six batches of that run). With a full machine each run took about 1.3 times as long, so CI's sign-off run uses at most six cores; the clean-clone CI run of 86c478f (2026-12-24) took 57.9 min and 263.4 core-minutes counted from each run's start (287.3 from folder creation), over the 250: open as `ci-time`. The clean-clone CI run of ed60f81 (2026-12-24, nothing else running) took 50.6 min and 219.2 core-minutes, within both, and that of df0a482 (documents only) an hour later 62.4 min and 285.0 core-minutes, over both: each bench moves by 20 to 30 % from run to run, and `ci-time` stays open. `rot_spacing` is now judged in CI (R45), and CI's time is followed under R40 |
| R36 the regulator's noise breaks the jitter row | `analog/vreg.sp` design 5 (unity feedback, no divider; the pair at 0.24 mA a side); note *Regulator: four designs against the supply row*, section on design 5 | open: design 5 puts 3.2, 4.4 and 2.4 nV/rtHz on vring at 10 MHz at tt, ss and ff (5.0 to 5.9 at 1 MHz), under the 7 nV/rtHz that 2 ps allows at 14 GHz/V, about 1.3 ps at ss by hand (scratch runs of 2026-12-25); the model's full integral waits for the rail's noise in the model (R37) and the ring on vring |
| R38 at 90 mV of drop the regulator can't reject enough at ss | 30 nm stages measured by `make ring-push` (floor and pushing); design 5 at 0.85·vdd, 100 mV across the pass device at ss; notes *The regulated rail's sums: floor, pushing on it, the phase buffers' path, rejection and noise* and *Regulator: four designs against the supply row* | open: design 5 passes −37.7, −36.3 and −33.5 dB of vdd at 5 MHz at tt, ss and ff into the ring's modelled load, against the −34.4, −34.9 and −30.9 dB that the 30 nm pushing asks for (scratch runs and `make ring-push`, 2026-12-25); through the loop as built that is 0.68, 0.85 and 0.73 ps/mV from the rail path (`nskmodel supply` on the CI run's tables, an estimate); the ring is not on vring, nor the loop re-sized |
| R40 CI can't land on a smaller machine | CI's log of each run's time and the core-minutes' sum (`scripts/signoff-run.sh`); room made by the rotator fault on the rot_cell bench, the rot bench's walk in one run a corner, and the phases bench's rotator session from per-device sensitivities (2.2 to 2.5 min a corner, against about 75 min in full transient) | not met yet: the clean-clone CI run of e384672 (2026-12-24, nothing else running, `rot_spacing` in CI) took 41.8 min and 203.4 core-minutes (rows 174.9, faults 28.3), 3.4 over the 200; that of 278579a (the same benches, nothing else running) 61.7 min and 300.5 core-minutes (rows 257.9, faults 42.5), every bench about 1.45 times as long; that of e9a80dd (2026-12-25, nothing else running) 42.3 min and 207.1 core-minutes (rows 179.1, faults 27.9); those of 296e933 and 9fd7ebd without the session 191.6 and 204.9. No bench shorter than the model bench catches the pump fault (hold, preset, offset and spur run with it at tt). After these three recorded attempts with the session, `ci-time` stays on `signoff/pending` as unmet, best figure 203.4 core-minutes |
| R41 the rotator read on four or five outputs, upward only | the rot bench's walk (`benches/rot.sh`): every code held two ring cycles and read on the second, on all ten outputs (a run that reads fewer fails), from 152 up through both select changes with holds and reversals around 0 and 16 to 24, then 26 codes down; rows `rot_dnl`, `rot_inl` from every moving update; `nskmeas` unit tests of the walk (`meas/test_rotator.cpp`) | fixed: ten outputs read at all 73 updates at tt, ss and ff (clean-clone CI run of 296e933, 2026-12-24), step error 0.411, 0.301, 0.457 ps and deviation 0.814, 0.693, 1.160 ps against 0.78 and 3.1; the first ss run stopped on an edge that fell a whole cycle after a word change, mended (note *rot bench: an output edge a whole ring cycle after its word change, read at ss as missing*) |
| R42 an idle side's select moves on a hold | `rtl/nsk_rot.sv` (an idle side keeps a select that one of its neighbouring codes gives it); the logic bench's watch (no select change on a hold, on every edge of every case); the rot bench's row `rot_path_spread` (a position's spread over its visits, held to a quarter step) | fixed in the logic; path spread 0.183, 0.103, 0.015 ps at tt, ss and ff against 0.39 (clean-clone CI run of 296e933, 2026-12-24), so the idle side's leak was not cut |
| R43 the rotator's jitter over a sixteenth of the band | the rot bench's `jitter_ps` from 10 kHz to 2 GHz at codes 0 and 8 (each side's stages by its weight), the worse printed | fixed: 0.192, 0.309, 0.127 ps at tt, ss and ff against 0.5 (code 8: 0.187, 0.294, 0.126; clean-clone CI run of 296e933, 2026-12-24) |
| R44 no synchroniser on rot_step, selects left inconsistent by an upset | `rtl/nsk_logic.sv` (two flip-flops on rot_step in the fdiv domain); `rtl/nsk_rot.sv` (selects worked out from the next code and the present selects at every rising edge); `make rot-recovery-test` (SymbiYosys, from any register state, bounded over 12 steps); logic bench cases `rot_tracking_±300ppm` (4 cycles of latency, 5 ps rms seeded decision jitter) and `rot_upset_15_to_16_takes_31`, `rot_upset_159_to_0_takes_16`; the flow bench's slack | fixed: the proof passes and its wrong check fails; tracking within 24.97 and 24.91 ps against the bound 36.6 ps; after either upset the selects were the code's own in one update and the error peaked at 34.85 and 35.08 ps, never leaving the bound (94 cases, 0 failures); flow setup slack 26.7 ps and hold 22.6 ps (clean-clone CI run of 296e933, 2026-12-24, for both) |
| R45 the rotator's seeds read on one cycle after a warm start, at codes that use 3 of 10 mux inputs | `rot_spacing` in CI at tt, ss and ff over the phases bench's 30 seeds at codes 0, 16, 8, 40, 72, 104 and 136 (every mux input of every cell), from one cell deck's per-device sensitivities at the corner with the code stepped inside its run (`benches/rot_spacing.sh`, `meas/rot_spacing.hpp` and its unit tests); `make rot-spacing`: the same seeds 1 to 10 in full transient, all codes in one run a seed, each read after its first cycle, code 0 also on its first; `doc/rot-spacing-check.csv`, which CI's runs compare with (`rot_spacing_check_ps`) | met in CI: 2.59, 3.10 and 2.59 ps at tt, ss and ff against 4 (clean-clone CI runs of e384672 and 278579a, 2026-12-24, and of e9a80dd, 2026-12-25, the same figures in all three); on seeds 1 to 10 the full transient read 2.53, 3.11, 2.47 ps and the sensitivities 2.59, 3.10, 2.59, at most 0.71 ps apart on one spacing (rms 0.12 to 0.16); code 0's first cycle within 0.021 ps of its second (`make rot-spacing`, 2026-12-24; note *Rotator spacing: the first cycle after a seed's start against the second*) |
| R46 the phase buffers' path alone may break the supply row | `make ring-push`: phbuf's supply stepped by settled pairs with the ring's rail fixed, at the three lock points and band 0's top | open: a frequency path of the opposite sign, −0.15 to −0.44 GHz/V at the lock points as built (tt band 7: −0.27, R46's −0.268 again) and −0.24 to −0.65 GHz/V on the 30 nm rail; on vdd that alone is 1.6 to 2.6 ps/mV through the loop, so phbuf's input stages and the divider's tap must move onto vring (not built) |
| R47 0.80·vdd is not the headroom the 30 nm trial showed | `make ring-push` rail sweep of band 0 at the window's top, ss 0.665 V 125 °C | floor stated: 0.5374 V for 30 nm stages (128 mV under vdd), 0.6106 V as built; the rail is 0.85·vdd (0.565 V at ss, 28 mV above the floor); pushing on it 8.9 to 14.1 GHz/V at the lock points, 15.5 at band 0's top (2026-12-25). `make osc-rail` (2026-12-25): on vreg's output (0.566 to 0.571 V at ss) every range, overlap and reach row holds at every corner at −40 and 125 °C, doubled wires included; `range_high` 5.12 GHz at ss 125 °C, the least reach 1.6 % at ff 125 °C (note *The loop for the regulated rail*). The ring is not moved yet |
| R48 an NMOS follower can't be biased from this supply | design 5 is the PMOS pass device at unity feedback | taken: no NMOS follower in the regulator; an NMOS pair at vring's level drives the pass gate through a PMOS mirror from vdd |
| R49 the noise budget counts only the band above the crossover | the budget of 2 ps rms from the rail, about 7 nV/rtHz at 14 GHz/V (note *The regulated rail's sums: floor, pushing on it, the phase buffers' path, rejection and noise*) | open: by hand, design 5 adds about 1.3 ps at ss and 0.8 ps at tt; the model's full integral from 10 kHz to 125 MHz waits for the rail's noise in the model (R37) |
| fdiv's load moves the static phase error | both port tables' fdiv rows; the datasheet's static phase error paragraph | stated: figures hold with the detector and its wire alone on fdiv; other loads go through a buffer |
