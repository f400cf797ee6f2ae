Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below
has a failing case, a severity, the fix taken into the design, and the test or run that covers
it. A second set of cases (C1 to C3) was found later by reading the plan against the
specification. A review of the first cut on transistors (F1 to F6) ran short decks against the
landed netlists. A review of the built specification (G1 to G8) read the netlists, model, trim,
layout script and faults and ran scratch benches beside a clean-clone CI run. A review of the
common-mode-free design (G9 to G13) read the netlists, controller, model, trim, benches and
pending list and ran scratch decks; none of its fixes is built yet. S1 came from a
whole-circuit run with START on a rising CLK edge. Where a test is not built yet, the row says
so. Run C is ``.ci/run`` on a clean clone of version f9e94e0, the
run that the README's results and CPU table come from.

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
     - The inaccuracy row on the model (not built yet). ``ratio`` on the extracted front end,
       30 samples in the CI run: 3 sigma of -0.36 / +0.39 % (tt), -0.52 / +0.57 % (ss_cold)
       and -0.24 / +0.23 % (ff_hot).
   * - R5
     - At ss_cold the VBE1 node did not settle to 1e-4 within 450 ns.
     - Moderate
     - I1 = 8 uA, I2 = 40 uA, Cs = 0.4 pF, no decoupling on the VBE nodes.
     - ``settling``: front end, arrays, switch drivers and both integrators with a forced
       selection pattern, codes 0, 16 and 31. VBE1 and VBE2 2 ns before the early phases fall
       lie within 107 and 216 uV of their static values at ss_cold (schematic run of the
       merged design). See F1.
   * - R6
     - High injection in one Q2 cancels most of the bias trim.
     - Moderate
     - Four PNPs a side; alpha, A, B and the trim step come from front-end runs.
     - ``frontend`` prints ``dvbe_err_pct`` and ``c_per_code``, held by the project rows
       delta_vbe and trim_step. Extracted front end, CI run: +2.2 %, +1.5 % and +4.2 % at tt,
       ss_cold and ff_hot, and -0.151, -0.161 and -0.138 C per code at 30 C.
   * - R7
     - Switch leakage into the VBE nodes shifts the reading at 125 C, where the trim cannot
       reach it.
     - Moderate
     - Standard-threshold transmission gates on the VBE nodes.
     - ``leakage``: the open array switches draw 0.78 nA from VBE1 and 0.13 nA from VBE2 at
       ff_hot (row vbe_leakage, at most 10 nA). The gates on the VBE nodes stayed LVT, because
       standard-threshold gates do not settle at ss_cold.
   * - R8
     - One K pin for two conversion lengths; K >= N never chops.
     - Moderate
     - K is clamped to 1 .. N - 1 with KERR; the trim finds K for each N.
     - ``ctrl`` cases K = 0, N - 1, N, 511 and NSEL changes between conversions.
   * - R9
     - The CPU budget counted only the conversions.
     - Moderate
     - Conversions timed, mismatch runs kept to DC decks.
     - One conversion at ss_cold took 628 s of CPU against 240 s budgeted in the first cut.
       The whole sign-off is now held to 200 CPU minutes instead (G5); a conversion takes 306
       to 314 s of CPU alone.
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
       as -1.33 mV from the virtual grounds at the end of phase 2) and converts in test mode at
       K = 20 and K = 60, two runs side by side.
     - ``chop`` at tt: the offset flips with CHOP (ratio -1.002, row chop_offset_flip). D - W/2
       is +52 and -53 LSB, the same as the ideal loop, which charges the top-plate parasitic with
       the offset (row chop_offset_model, 0 LSB against 4). The real-number model with the same
       offset gives +52 and -52 (``make ksweep``, doc/k_sweep.rst).
   * - C2
     - The K bisection can run to the end of its range and switch the chop off.
     - Moderate
     - ``tsense.trim`` searches K only inside a window about the nominal K (30 to 46 at
       N = 128, 118 to 182 at N = 512) and keeps the smallest residue there. A residue with
       no sign change in the window gives the better K of the window and is flagged as not
       bracketed.
     - ``tests/test_trim.py``: zeros near both window edges for either sign of offset and
       residues with no zero in the window, each against a full scan of the window, and a flat
       residue that keeps the nominal K. On the model, ``offset`` trims 30 samples at each
       corner and ``accuracy`` 20 (rows test_mode_offset and inaccuracy). No device has been
       trimmed on transistors.
   * - C3
     - Phase margin checked only in the integrating phase, where OTA1 is most stable.
     - Moderate
     - The loop benches also measure the hold and reset phases.
     - ``ota1_loop`` and ``ota2_loop`` print ``pm_hold_deg`` and the reset figures, held by
       the project's own rows.
   * - F1
     - Convert at ss_cold read 12 LSB (1.0 C) below W mu from its own static VBE1 and VBE2.
     - Serious
     - The settling bench found two causes. The comparator was strobed 0.5 ns after the rising
       CLK edge, 4 ns before the top plates opened, and its kickback reached Cint1. The strobe
       now waits for the late phase 2 to end. OTA1 settled with a 105 ns time constant at
       ss_cold (GBW 6.7 MHz), and the resized OTA1 reaches 7.65 MHz there. The top plates'
       common-mode steps land on VCMI and drift in phase 2, and drive current through the
       arrays into VBE1 and VBE2. The VCMI follower now runs at five times the current.
     - Row loop_error_lsb on ``convert`` in the CI run: 0.18 LSB at tt and 0.99 LSB at ff_hot.
       At ss_cold 10.0 LSB after the strobe change, 9.1 LSB with the new OTA1 (the same with
       reltol = 1e-4), 8.1 LSB with the VCMI follower and 7.1 LSB in the CI run with OTA1's
       pair bodies on the tail, still above 3 LSB and listed in ``signoff/pending``.
   * - F2
     - Binary trim sinks gave steps of 0.46 C at mid-code and only 1.24 to 1.40 C of fall.
     - Serious
     - The front-end current is a core copy times (53 + code)/(65 - code), counts of equal
       units. High injection in Q2 limits the fall at high current.
     - ``frontend`` sweeps all 32 codes at 30 C: largest step 0.186 / 0.192 / 0.178 C and rise
       to code 0 of 2.71 / 2.82 / 2.54 C at tt / ss_cold / ff_hot (rows trim_step_max and
       trim_range_up). The fall to code 31 is 2.01 / 2.21 / 1.75 C against 2.5 C (row
       trim_range_down, listed). ``frontend_mismatch``: every one of 30 samples reads within
       0.51 C of its corner's nominal 30 C reading (row trim_spread, at most 2.0 C).
   * - F3
     - Test mode took its +VBE and -VBE from different units, normal mode from one, so the K
       trim cancelled a term that normal mode lacks.
     - Moderate
     - The controller decodes the two VBE units' plates. In normal mode both units take every
       VBE step together (G2), so their mismatch is a gain on VBE that the trim removes. In test
       mode both start each sample on the same node by the fixed pattern 0, 1, 1, 0 of the
       sample number, which exchanges the unit that gives +VBE. The pattern has equal weights in
       D on both nodes within every four samples, so the mismatch cancels within the conversion.
     - ``ctrl`` and ``tests/test_reference.py`` check the charge of every sample and that the
       weighted mismatch term is zero at N = 128 and 512. ``make unit-mismatch`` (outside CI,
       extracted front end, tt, on version 43e8cb3 with 0.2 pF units): the chop bench's
       test-mode pair on a copy of integ1 whose N-half unit is 0.5 % larger gives D - W/2 = +56
       and -52 LSB at K = 20 and 60, the same as the chop bench on the product netlist. The model, which carries both units' capacitances
       from the netlist, moves by at most 1 LSB for 0.5 % and 5 % on either unit
       (``tests/test_model.py``).
   * - F4
     - The loop benches biased OTA1 from an ideal source and loaded it with guessed
       capacitances.
     - Moderate
     - ``ota1_loop`` and ``ota2_loop`` take bias, VCMI and VCMO from the bias cell and carry
       copies of the integ1 and integ2 networks and the comparator.
     - All margins at tt, ss_cold and ff_hot in run C: OTA1 integrating 81.4 / 87.7 /
       78.9 deg, hold 63.4 / 63.3 / 66.2 deg, gain 78.9 / 77.0 / 75.7 dB; OTA2 integrating
       67.2 / 67.6 / 68.0 deg, hold 63.1 / 62.6 / 64.6 deg (schematic OTAs).
   * - F5
     - OTA1 offset sigma of 1.25 mV against 0.7 mV.
     - Moderate
     - The input pair dominated. Pair 480/2 um, sinks and sources at long L.
     - ``ota_offset``, 30 samples at tt / ss_cold / ff_hot in the CI run: sigma 0.45 / 0.46 /
       0.43 mV (row ota1_offset), OTA2 0.53 / 0.56 / 0.51 mV (row ota2_offset).
       ``comparator_offset``: 5.8 / 6.1 / 5.6 mV (row comparator_offset).
   * - F6
     - ngspice lowers trtol to 1 with XSPICE devices, which costs a third of each conversion.
     - Moderate
     - Not taken. The whole-circuit benches keep ngspice's default.
     - ``convert`` with and without ``xtrtol = 7`` (extracted front end, schematic of the rest):
       at tt 3803 against 3802 with U1 residues of -0.168 and -0.007 V, at ss_cold 2985 against
       2979 with a U2 residue of -0.70 V against +0.005 V. The codes differ, so the condition for
       the setting is not met. The runs with the setting took 519 to 531 s of CPU each. The
       cause was found under G5: with ``xtrtol = 7`` one step of about 1 ns covers the
       comparator's strobe and regeneration, and the latch decides either way (14 to 30 wrong
       decisions a conversion). The benches keep trtol = 1 and take a 50 ns largest step.
   * - G1
     - The agreement row judged a model that no binding row uses. It fitted the charge-transfer
       efficiencies to a run of the analog core and judged the refitted model (2983 against the
       transistors' 2981 at ss_cold, -40 C), while the accuracy and offset benches run the
       model with both efficiencies at 1, which reads 2988 there (0.58 C against 0.3 C).
     - Serious
     - ``convert`` runs the model beside its conversion exactly as the accuracy and offset
       benches run it, at the same corner, K and code, and prints ``model_diff_c``, which the
       row model_agreement judges. No efficiency is fitted to the compared run. The efficiency
       run of the analog core is kept outside CI (``make transfer``). The loss itself is
       removed in the circuit by G2's fix.
     - Row model_agreement on ``convert`` in run C (extracted front end, schematic of the rest):
       0.083 C at tt (model 3802, transistors 3801), 0.083 C at ss_cold (2988 and 2989) and
       0.084 C at ff_hot (4989 and 4988), against 0.3 C.
   * - G2
     - The charge loss at ss comes from single-sided sampling: every sample moves the top
       plates' common mode by 12 to 18 mV, and its recovery drives current into VBE1 and VBE2.
       At ss the delta-VBE and VBE charges reach integ1 with efficiencies of 0.9879 and 0.9909
       at -40 C, and the trim at 30 C leaves about -0.33 C at -40 C and +0.21 C at 125 C.
     - Serious
     - Common-mode-free sampling: in every sample the two halves of the array step in opposite
       directions, and every phase-1 connection stays fixed. The units are halved to 0.2 pF
       under Cint1 of 8 units of 0.4 pF, so U1 steps as before and OTA1 carries half the load;
       the first cut, full-size units over a doubled Cint1, still lost 10.1 LSB at ss_cold
       (design notes, "Loop loss at ss_cold after common-mode-free sampling"). Test mode
       exchanges the VBE units on a fixed pattern (F3).
     - Row loop_error_lsb on ``convert`` in run C: 1.17 LSB at tt, 0.89 LSB at ss_cold and
       1.99 LSB at ff_hot, against 3 LSB. ``make transfer`` on version 43e8cb3 gives every
       efficiency at -40, 30 and 125 C at each corner within 0.083 % of 1 (design notes,
       "Charge transfer of the two-sided array").
   * - G3
     - A bias cell that has not started passes the start-up row, which measures only the time
       for VBE1 to settle near its own final value. One mismatch sample at ss_cold, -40 C, has a
       DC operating point with 2.6 uA of supply current and VBE1 58 mV low.
     - Serious
     - The point is a false solution of the res_xhigh_po model beyond its range (NR at 2.4e9 V,
       where the body term's coefficient changes sign), held by gmin; held to physical
       voltages the cell has one operating point in every sample, so the start-up is left as
       it is (design notes, "Bias cell at a point that a supply ramp never reaches"). The
       start-up bench judges the final supply current and VBE1 after 1 us, 1 ms and 10 ms
       ramps, from the zero-current state held at full supply and from the solver's own
       operating point against the started state, over 30 samples at tt, ss_cold and ff_hot.
       Every whole-circuit bench counts conversions whose bias had not started before the first
       sample, from the transient's supply current.
     - Run C: startup_reference_current 47.7 uA or more (ss_cold sample 24) against 20 uA,
       startup_state_deviation 0.0032 % at most (ss_cold sample 3) against 0.1 %, and
       startup_time_mismatch 12.2 us at most (ss_cold sample 6) against 20 us, over 30 samples
       at each corner; bias_started_convert, bias_started_supply, bias_started_aggressor and
       bias_started_chop count no unstarted bias in the 18 conversions. The planted fault
       bias_startup_gate_grounded (the start-up pull-down's gate on VSSA) fails
       startup_reference_current. A sweep of a source on PB in all 30 samples at each corner
       found one crossing (scratch decks, outside CI).
   * - G4
     - The trim works only on a device without noise. It bisects on single conversions, while
       one test-mode conversion at N = 128 carries about 0.9 LSB rms of noise, one K step for a
       1 sigma OTA1 offset.
     - Serious
     - The model adds the resolution bench's estimate at the corner to every conversion, as a
       white and a held term on integ1's sampled charge and a white term on integ2's input
       (``tsense/noise.py``, ``make noise``), seeded by the bench, corner and sample. The trim
       averages M conversions a point, with the noise of the mean at most a third of one K or
       code step, and keeps nothing a device returns. A residue that is flat within the noise
       keeps the nominal K.
     - test_mode_offset and inaccuracy on the noisy model at tt, ss_cold and ff_hot (datasheet,
       Trim and Results). pytest trims synthetic devices with seeded noise at three levels and
       lists the searches that land more than one step from the noiseless answer: none of 120
       at each level with a one-sigma OTA1 offset, and 1 of 120 at each level with half a sigma,
       each a K at N = 128 two steps off. With no OTA1 offset at all, 2 of 20 draws at N = 512
       reach an edge of the K window (the tie rule keeps about one in 22 draws from the
       nominal K by design); none at N = 128.
   * - G5
     - The sign-off did not fit a landing: the last CI run took 6064 s on 8 cores, and a run
       on a loaded machine used 906 CPU minutes, so nothing would land on a two-core machine.
     - Serious
     - One conversion a corner serves the convert rows and model_agreement. aggressor and chop
       run their two conversions side by side as one-thread ngspice runs; supply runs its three
       one after the other, so that the sign-off's first jobs hold one run a core. The
       conversions take a 50 ns largest step, chosen against a reference at reltol = 1e-4 at tt,
       ss_cold and ff_hot (doc/transient_settings.rst). The model and mismatch benches start
       their operating points next to the corner's solution and read the comparator's decision
       as soon as it has settled. The accuracy sweep simulates the front end at 8 of its 34
       temperatures. The planted array fault is judged on a nominal accuracy row, and a
       start-up sample that never started stops after its reference ramp.
     - Run C (README, CPU time): 1392 s of wall time and 170.5 CPU minutes in all on 8 cores,
       against 30 minutes and 200 CPU minutes. doc/transient_settings.rst holds the settings'
       comparison, repeated at ss_cold on the two-sided array.
   * - G6
     - The noise is not where the datasheet says. At tt and N = 512 the front end gives
       0.0253 C rms, OTA1 0.0239 C and the switches 0.0148 C of the 0.0382 C, and the datasheet
       names kT/C.
     - Moderate
     - The resolution bench prints the share of the front end, the bias, OTA1, OTA2 and the
       switches, both integrators' paths summed, and the datasheet gives the breakdown.
     - ``resolution`` at tt, ss_cold and ff_hot in run C (datasheet, Noise): 0.030, 0.031 and
       0.030 C rms at N = 512, of which the front end 0.025, 0.027 and 0.022 C, OTA1 0.015,
       0.012 and 0.017 C and the switches 0.008, 0.007 and 0.010 C. resolution_512 is a stretch
       row and stays unmet.
   * - G7
     - The test-mode offset row was judged at tt only.
     - Moderate
     - The row test_mode_offset is judged at tt, ss_cold and ff_hot.
     - ``offset``, 30 samples a corner in run C, on the model with noise: 3 sigma about the
       mean of -1.21 to +1.21 LSB at tt, -1.24 to +1.32 LSB at ss_cold and -2.01 to +1.99 LSB at
       ff_hot, against 4 LSB.
   * - G8
     - The README counted 20 devices in LVS, the layout script said that every active unit has
       dummies on all four sides, and the resistor bench types the card's tc1 on both sides of
       its comparison.
     - Minor
     - The README gives netgen's classes (12 MOSFETs, two merged groups of four PNPs, 6 ports),
       the layout script describes the dummy ring as drawn, and the resistor bench and its row
       say that they check the length scaling against the typed coefficient. Reading the
       coefficient from the card itself is left open.
     - Reading of the files; ``signoff/frontend.toml`` LVS.
   * - G9
     - Every transistor conversion starts while both integrators' common mode is settling: at
       sample 1 the output common mode of integ1 is 0.64 V at tt against 0.90 V settled (0.77
       against 0.955 V at ss_cold), and U2 overshoots to 1.15 V at ss_cold. The transient starts
       from an operating point whose CMFB capacitors hold no settled charge, and the heaviest
       samples come first. A scratch copy of the convert deck with START 20 clocks later moved
       D by at most 1 LSB at tt and ss_cold.
     - Serious
     - Not built yet. Planned: the whole-circuit benches start from the settled idle state, the
       datasheet gives the time from power-up and RST_N to the first valid START, and convert
       prints the common-mode error of U1 and U2 at sample 1.
     - Not covered yet; signoff/pending, settled_start.
   * - G10
     - The bias cell's loop from D to VBPF has 35 to 45 degrees of phase margin (scratch loop
       gain at MF's gate with the front end as load, codes 0 / 16 / 31, every corner) and no
       bench, although it sets every front-end current and is kicked by the VBE nodes every
       clock.
     - Serious
     - Not built yet. Planned: a loop bench at every corner and codes 0, 16 and 31, the
       compensation raised to at least 60 degrees, and a step on VBE1 that shows no ringing.
     - Not covered yet; signoff/pending, bias_loop_stability.
   * - G11
     - The trim takes the K step over two units where test mode moves one unit a sample, and
       takes the normal-mode noise where test mode is noisier (0.99 against 0.63 LSB rms in 300
       model conversions). The two errors nearly cancel (M = 13 where about 11 is needed). The
       datasheet says that a test-mode sample moves both VBE units.
     - Serious
     - Not built yet. Planned: the step from one unit, the noise of the K search from test mode,
       the datasheet sentence corrected, and a pytest case whose test-mode noise differs from
       its normal-mode noise.
     - Not covered yet; signoff/pending, trim_test_step.
   * - G12
     - The settling bench of R5 has no row, so the sign-off skips it. Run at ss_cold it reads
       VBE1 611, 339 and 191 uV off at codes 0, 16 and 31, a drift over samples 6 to 10 with a
       time constant of 3 to 4 us that G9's late START removes in a whole-circuit conversion.
     - Moderate
     - Not built yet. Planned: the settling bench starts settled as in G9 and gets a row that
       reads late samples, and a conversion at ss_cold at the lowest code a trim chooses.
     - Not covered yet; signoff/pending, settling.
   * - G13
     - doc/crossings.rst was run before the two-sided array and the 0.2 pF units, and integ1,
       integ2, clockgen and swdrive were never run at the crossings.
     - Moderate
     - Not built yet. Planned: the crossings run again on the current design with the settling
       bench and one conversion at ff, 125 C, 1.62 V.
     - Not covered yet; signoff/pending, crossings.
   * - S1
     - START rising on a rising CLK edge can set start_last while the state stays IDLE, so no
       conversion starts.
     - Minor
     - Datasheet and README: START, NSEL, K and TEST are synchronous to CLK.
     - Reading of the documents.
