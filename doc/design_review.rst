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
     - ``phases`` bench (not built yet)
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
