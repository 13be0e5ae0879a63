Design review
=============

The plan went through a design review before any circuit was drawn, against the requirements alone. Each
finding below is a concrete failing case, and the plan was changed to remove it. A second reading of the plan
added the cases under S; only the one that held is listed. The column "covered by" names the test or run that shows
the fault gone; the current result of each is kept on the page *Review status*.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The search counted with the divider held in reset, so every count was 0; with the reference running and
       feedback static the detector drove the pump into the preset node and lifted vctrl by about 0.2 V.
     - high
     - ``pfd_en`` holds the detector in reset and preset steers both pump currents to the dummy branch; preset
       rises with ``bias_en``; the divider is released before the first count; preset path at most 2 kΩ.
     - ``preset`` bench (row ``preset_hold``) with its planted fault; logic bench (not built yet)
   * - R2
     - At the slow corner a band chosen as nearer of two could sit 4.7 to 6.6 % below the target while a
       concave footer-starved band reached only 4 % above vmid, so vctrl railed and lock never came.
     - high
     - Per-side reach from vmid for every band, vmid at the measured centre of the bands, a final comparison
       over 64 reference cycles, and a lock time-out that steps one band.
     - ``osc`` bench reach margins and the model's cold starts (not built yet)
   * - R3
     - A lock detector that only compares frequency reads a loop slipping one cycle in 1 to 2 µs as locked.
     - high
     - Accumulate the cycle difference S since it was cleared; lock needs abs(S) ≤ 1 over two windows.
     - logic bench with small frequency offsets (not built yet)
   * - R4
     - When the reference stops, both clock domains freeze and ``lock`` stays high with a stale count.
     - high
     - Watchdogs and the reference monitor run on ``reg_clk``; a dead clock drops lock and holds the detector.
     - logic bench around the model (not built yet)
   * - R5
     - The two-byte reference count could be read torn across an update.
     - medium
     - Reading the low byte latches the high byte; the count saturates.
     - logic bench back-to-back reads (not built yet)
   * - R6
     - The all-transistor loop with flip-flop samplers over 0.8 µs at 1 ps steps did not fit a CI run.
     - high
     - Samplers become their measured clock-pin charge, vctrl starts at the predicted lock voltage, about
       0.6 µs in all, and each bench's time is logged.
     - ``loop`` bench, which logs its own time; the timed slice is in the note *Loop bench run time*
   * - R7
     - 1.5 ps systematic spacing error plus 0.8 ps sigma fails 4 ps on about a quarter of corners over 300
       spacings.
     - high
     - Systematic error at most 1.0 ps, sigma at most 0.55 ps, about twice the fins of a minimum design.
     - ``phases`` bench; ``make phases-200`` at ss
   * - R8
     - Two table points a band give the chord gain, up to twice the local gain near a window end.
     - medium
     - At least nine vctrl points a band with monotone interpolation.
     - model unit test (not built yet)
   * - R9
     - A nine-NAND detector fed directly aligns falling edges, adding the divider's duty error to the
       rising-edge offset.
     - medium
     - One matched inverter on each detector input, so rising edges are aligned and measured.
     - measurement unit test with unequal duty cycles; ``loop`` prints both edges
   * - R10
     - The stated gain ceiling of 2.5 GHz/V was below what each band needs at the slow corner.
     - medium
     - Gain range 1.0 to 4.5 GHz/V, and the pump trim keeps loop gain within 25 %.
     - ``loop`` prints the local gain; the model bench (not built yet)
   * - R11
     - Sixteen binary-weighted bands cover the range only while the fast/slow speed ratio stays below 1.8,
       which was never measured.
     - high
     - Measure the ring's speed at the four process and temperature extremes first and size the bank from it.
     - the note *Ring speed across corners and the bank span*; ``osc`` range rows (not built yet)
   * - S1
     - At power-up vctrl is 0 V and every footer is off, so the ring can rest with all A nodes high and all B
       nodes low, held by its latches, and stay silent when vctrl rises.
     - high
     - The case held: the plan's ring stayed latched at every vctrl, and neither an always-on footer nor a
       2:1 NMOS ratio broke it. Half of each stage's pull-up now takes the stage's own input and half stays
       skewed, the latch is a quarter of the stage NMOS, and an always-on footer keeps the pull-down at
       vctrl = 0 V. The latched state now breaks within about a nanosecond with vctrl still at 0 V.
     - ``ring_start`` bench (row ``ring_start``, every corner)

Second and third rounds
-----------------------

After the first closed loop locked at every corner, the built netlists, benches and notes were read against
the requirements, with short ngspice runs of the ring and a linear model of the loop (R12 to R17); the plan
as revised after that was read once more (R18 to R22). Each case below was recomputed against the netlists
before it was taken.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - The filter was sized for 1.8 GHz/V, but the local Kvco at lock is 3.1 to 4.1 GHz/V, so the loop
       crossed at 15 to 20 MHz with 44 to 50° of margin after the detector's half-period lag.
     - high
     - Filter and the four pump currents sized from the measured local Kvco: crossover 7 to 14 MHz and at
       least 50° of margin after the trim the logic picks; the reset code stable everywhere.
     - ``model`` bench rows ``crossover_low``, ``crossover_high``, ``phase_margin``; ``osc`` bench rows
       ``osc_crossover_low``, ``osc_crossover_high``, ``osc_phase_margin`` at both temperature ends
   * - R13
     - Lock was judged on the last 32 edges after the 100 ps step, which a 10 MHz loop can't settle in time,
       so a correct loop read unlocked.
     - medium
     - Lock is judged before the step; after it, "held" means no cycle slip and the error back under the
       tolerance by the end of the run, which is sized from the model's settling time.
     - measurement unit case with a 10 MHz, 55° step response; ``loop`` bench
   * - R14
     - The phase buffers' mismatch was measured with ideal edges; on the ring's slower edges the 2+2-fin
       input alone takes more than the spacing budget's random share.
     - high
     - Phase-buffer inputs of 4+4 fins, and the ring sized for that load.
     - ``osc`` range rows with the new load; ``phases`` bench, ring nodes against phase outputs
   * - R15
     - Releasing the divider on a rising reference edge makes the first feedback edge arrive half a
       reference period late, so the detector first pumps down for 2 ns.
     - high
     - The sequencer releases ``div_rst`` and raises ``pfd_en`` on a falling ``ref_clk`` edge.
     - ``release`` bench (rows ``release_worst``, ``release_mean``); logic bench
   * - R16
     - Half of each pull-up took the stage's own input, so the ring kept about a fifth of the skew's speed-up.
     - high
     - Every PMOS takes the node one phase earlier; a ``ring_start`` input holds a running-wave snapshot
       until the sequencer releases it, with equal loads on every node, and a watchdog restarts a dead ring.
     - ``ring_start`` bench (row ``ring_start``: latched state and supply ramp, band codes 0 and 15, every
       corner); the note *Skewed, half-skewed and conventional stage*
   * - R17
     - Three 31 to 34 min whole-transistor loops and the benches still to come would take CI past
       300 core-minutes.
     - high
     - The specification's split run at ss and ff, the whole-transistor run at tt, and the whole runs at ss
       and ff as a recorded make target (``make loop-full``).
     - CI log of each bench's time and the sum
   * - R18
     - Transistors started "in lock" at the twin's voltage drift off by the twin's fit error, more than the
       step they must show.
     - medium
     - The settling run uses a phase-domain twin of ring and divider and carries the static error and the
       step at ss and ff; the transistor run starts 150 ps off so its correction has a known sign.
     - ``loop`` bench log at ss and ff
   * - R19
     - The benches' shares, with the faults' reruns, added to 260 to 320 core-minutes.
     - medium
     - CI within 60 min on 8 cores and 250 core-minutes, each share set from a timed run.
     - CI log of each bench's time and the sum
   * - R20
     - After the falling-edge release the first feedback edge still lands anywhere in one oscillator period
       plus the divider's delay, so a first pulse under 100 ps held for only a third of ring phases.
     - medium
     - The start error is judged over eight ring phases spanning one period: worst at most 400 ps, mean
       within half an oscillator period.
     - ``release`` bench
   * - R21
     - One trim a band spreads the crossover 1.6 to 1 between the band's hot and cold use, and the bias spread
       adds to it.
     - high
     - The trim is picked from the band and the reference range; the window is 7 to 14 MHz at 212.5, 250
       and 287.5 MHz for every band the search can choose, with the corner's bias current.
     - ``osc`` bench's crossover at both temperature ends; logic bench's trim-table case
   * - R22
     - A ring that fails its first start makes every count 0 and nothing ever searches again.
     - high
     - A search count under 8 or the fdiv watchdog pulses ``ring_start`` and starts a fresh search.
     - logic bench case with a ring dead until the second pulse, at reg_clk 10 and 200 MHz
