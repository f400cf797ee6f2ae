Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below
has a failing case, a severity, the fix taken into the design, and the test or run that covers
it. A second set of cases (C1 to C3) was found later by reading the plan against the
specification. Where a test is not built yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A register clocked at the end of phase 2 gives sample n the decision n - 2. The CIFF loop
       is then unstable for every comparator gain and the integrators rail.
     - Serious
     - Every phase-1 plate connection is fixed. Only phase-2 connections follow the selection
       s, which is loaded on the falling CLK edge, so decision n - 1 reaches sample n.
     - ``convert`` prints ``sel_errors`` (s(n) against y(n - 1) in the first 16 samples),
       ``u1_peak_v`` and ``u2_peak_v``; ``ctrl`` checks s(1) = 0 and s(n) = y(n - 1).
   * - R2
     - D summed from the decisions adds the last one and drops the first selection: +64 LSB in
       test mode at every K and a gain error that differs between N = 128 and N = 512.
     - Serious
     - D sums the selections, with s(1) = 0 from reset, in the RTL, the reference and the ideal
       loop.
     - ``ctrl``: test mode with zero offsets gives W/2 +/- 1 through the controller, and the same
       mu at N = 128 and 512; ``tests/test_loop.py``.
   * - R3
     - Two conversions whose bitstreams part differ by the difference of their final residues,
       up to about 2.2 LSB, with no real shift.
     - Serious
     - The comparing rows budget twice the quantization bound. The supply and aggressor benches
       print ``shift_corrected_c`` (readings corrected by the final U1 and U2) beside the judged
       shift.
     - ``make sweep`` (ideal loop, model): largest abs(D - mu W) over mu = 0.35 to 0.60 is
       1.176 LSB at N = 128 and 1.000 LSB at N = 512; over W/2 +/- 10 LSB in test mode it is
       0.650 and 0.530 LSB. The comparing rows therefore carry about 2.4 LSB (0.2 C) of
       quantization.
   * - R4
     - PNP mismatch and the trim's leverage at 125 C were left out of the accuracy budget.
     - Moderate
     - Four PNPs a side, units for about 0.7 % 3 sigma, budget split into systematic and random
       terms.
     - The inaccuracy row on the model (not built yet). ``ratio`` on the schematic at tt, 30
       samples: 3 sigma of -0.52 % and +0.47 %.
   * - R5
     - At ss_cold the VBE1 node did not settle to 1e-4 within 450 ns.
     - Moderate
     - I1 = 8 uA, I2 = 40 uA, Cs = 0.4 pF, no decoupling on the VBE nodes.
     - Not built yet: a settling bench at ss_cold with the highest code.
   * - R6
     - High injection in one Q2 cancels most of the bias trim.
     - Moderate
     - Four PNPs a side; alpha, A, B and the trim step come from front-end runs.
     - ``frontend`` prints ``dvbe_err_pct`` and ``c_per_code``, held by the project rows
       delta_vbe and trim_step. Schematic: +2.2 %, +1.5 % and +4.3 % at tt, ss_cold and
       ff_hot, and -0.109, -0.095 and -0.120 C per code at 30 C.
   * - R7
     - Switch leakage into the VBE nodes shifts the reading at 125 C, where the trim cannot
       reach it.
     - Moderate
     - Standard-threshold transmission gates on the VBE nodes.
     - Not built yet: the leakage print at ff_hot.
   * - R8
     - One K pin for two conversion lengths; K >= N never chops.
     - Moderate
     - K is clamped to 1 .. N - 1 with KERR; the trim finds K for each N.
     - ``ctrl`` cases K = 0, N - 1, N, 511 and NSEL changes between conversions.
   * - R9
     - The CPU budget counted only the conversions.
     - Moderate
     - Conversions timed, mismatch runs kept to DC decks.
     - One conversion at ss_cold took 628 s of CPU against 240 s budgeted (see the README);
       the budget is not met.
   * - R10
     - ngspice drops the temperature coefficient of res_xhigh_po, which moves VBE by up to
       18 mV at 125 C.
     - Moderate
     - The bias cell scales each resistor's length from a global ``xhigh_temp`` that every
       bench sets to its own temperature in .control.
     - ``resistor`` prints ``tc_error_pct`` against the card.
   * - R11
     - Headroom of the Q2 units was taken from the wrong branch.
     - Minor
     - Units and cascodes designed for 0.73 V.
     - Scratch run at ss_cold, code 31 (outside CI): Q2's units stay saturated.
   * - R12
     - OTA1 gain given as 70 dB in one place and 75 dB in another.
     - Minor
     - 75 dB over +/- 0.5 V.
     - ``ota1_loop`` prints ``dc_gain_db`` beside the phase margin.
   * - C1
     - No transistor conversion uses the chop with an offset present, or the test mode.
     - Serious
     - The ``chop`` bench injects 300 nA behind OTA1's input chopper (a known offset, read back
       as -1.66 mV from the virtual grounds at the end of phase 2) and converts in test mode at
       K = 20 and K = 60 in one transient.
     - ``chop`` at tt: the offset flips with CHOP (ratio -1.00, row chop_offset_flip). D - W/2
       is +66 and -66 LSB against +63 and -64 from the ideal loop; the step misses the 4 LSB
       row by 1 LSB and is listed in ``signoff/pending``. The comparison with the real-number
       model waits for the model.
   * - C2
     - The K bisection can run to the end of its range and switch the chop off.
     - Moderate
     - The trim procedure is not built yet. Its description carries the rule: search a window
       around the nominal K and take the smallest residue in it.
     - Not built yet (trim procedure).
   * - C3
     - Phase margin checked only in the integrating phase, where OTA1 is most stable.
     - Moderate
     - The loop benches also measure the hold and reset phases.
     - ``ota1_loop`` and ``ota2_loop`` print ``pm_hold_deg`` and the reset figures, held by
       the project's own rows.
