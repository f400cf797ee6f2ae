cuttemp temperature sensor
==========================

cuttemp is a hard temperature-sensor macro for 1.8 V SKY130 designs. Two substrate PNPs biased
at 1:5 give VBE and ΔVBE, and a second-order incremental converter balances α·ΔVBE against
VBE (α = 14) over N clocks of a 1 MHz clock. The first OTA is chopped once, after sample K, so
that its offset cancels in the double sum. The result D counts the selections applied to the
loop, and the reading is second order in the density μ = D/W:

    T = A2·μ² + A1·μ + B0,  W = N(N + 1)/2,  A2 = 24.67 C,  A1 = 661.04 C,  B0 = -282.66 C.

The three coefficients are a least-squares fit to the schematic front end at tt and code 16,
-40 to 125 C in 5 C steps, whose largest residual is 0.017 C (``tsense/calibration.py``, from
``make calibration``). The straight line through the same points, T = A·μ + B with
A = 684.86 C and B = -288.29 C, leaves 0.249 C. Each part is trimmed once, at 30 C: K in the
offset test mode for each N in use, then the 5-bit bias code.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - Analog supply, 1.62 to 1.98 V, and ground (substrate)
   * - VDDD
     - supply
     - Controller supply
   * - CLK
     - in
     - 1 MHz, 50 % duty
   * - RST_N
     - in
     - Asynchronous reset, active low
   * - START
     - in
     - A rising edge starts one conversion; ignored while one runs. Sampled at the rising edge
       of CLK, so it must be synchronous to CLK and change away from that edge (the controller
       is timed for inputs 200 ns after it). A START edge on a rising CLK edge can be missed,
       and then no conversion starts.
   * - NSEL
     - in
     - 0: N = 128, 1: N = 512
   * - K[8:0]
     - in
     - Chop position for the N in use, loaded at START
   * - TEST
     - in
     - Offset test mode, loaded at START
   * - TRIM[4:0]
     - in
     - Static bias code, 16 nominal
   * - D[17:0]
     - out
     - Result, held until the next DONE
   * - DONE
     - out
     - High for one clock when D is valid
   * - KERR
     - out
     - K was outside 1 to N - 1 and was clamped for this conversion

Conversion
----------

START, NSEL, K and TEST are sampled at the rising edge of CLK and must change away from it.
A rising edge on START loads NSEL, K and TEST. The controller then holds the integrators in
reset for two clocks and takes N samples, one a clock, so a conversion lasts 130 us at
N = 128 and 514 us at N = 512. DONE rises with the clock edge that ends the last sample and
stays high for one clock, and D is held until the next DONE. Each sample is taken while CLK is high and integrated while it is low.
The comparator decides at the rising edge, and its decision selects the charge of the next
sample. The selection register is cleared by the reset, so the first sample always takes
α·ΔVBE.

K must lie between 1 and N - 1. A K outside that range is clamped for the conversion and
KERR is raised. The nominal K is 38 at N = 128 and 150 at N = 512. One LSB is about 0.083 C
at N = 128 and 0.0052 C at N = 512.

Trim
----

The trim runs once, at 30 C, with ``tsense/trim.py``:

1. For N = 128 and then N = 512, with TEST = 1 and TRIM = 16, find the K whose test-mode
   result lies nearest W/2. The search stays inside a window around the nominal K (30 to 46
   at N = 128, 118 to 182 at N = 512) and takes the smallest residue there. A part whose
   residue keeps one sign across the window gets the better edge and is flagged. A part whose
   window edges differ by no more than the noise can make keeps the nominal K as its start.
2. With TEST = 0, N = 512 and the K just found, find the code whose reading is nearest 30 C.
   A higher code lowers the reading by about 0.1 to 0.2 C a step.

Every point of both searches is the mean of M conversions. M is the smallest number for which
the noise of the mean is at most a third of one step of that search:

    M = ceil((3·σ / step)²)

Here σ is the rms of one conversion from the resolution estimate (0.54 / 0.50 / 0.58 LSB at
N = 128 and 5.8 / 5.9 / 5.7 LSB at N = 512 at tt / ss_cold / ff_hot). A K step is taken for a
one-sigma OTA1 offset (0.45 mV), which moves the test-mode residue by 0.46 LSB a step at
N = 128 and 1.8 LSB at N = 512: a test-mode sample moves both VBE units, so the offset weighs
half as much against it as on the single-sided array. A code step is the smallest that the
trim_step row allows, 0.07 C or 13.4 LSB at N = 512.

.. list-table::
   :header-rows: 1

   * - Corner
     - M, K at N = 128
     - M, K at N = 512
     - M, code at N = 512
     - Conversions a trim
     - Trim time at 1 MHz
   * - tt
     - 13
     - 92
     - 2
     - 353 to 931
     - 156 to 444 ms
   * - ss_cold
     - 11
     - 94
     - 2
     - 360 to 935
     - 160 to 451 ms
   * - ff_hot
     - 15
     - 87
     - 2
     - 346 to 900
     - 149 to 422 ms

The conversion counts and times are those of the 20 mismatch samples of the ``accuracy`` bench
at each corner in run C, the CI run on version f9e94e0 (model), with 130 us a conversion at
N = 128 and 514 us at N = 512. The K search at N = 512 takes about 90 % of the time. At each
corner one sample of 20 (sample 2) ends the N = 512 search on the window's lower edge, K = 118,
with a residue of one sign across the window; its worst error is 0.30 to 0.47 C. No conversion is reused: every point is converted anew
when a search asks for it, so a table of measured codes needs one record a conversion.

The host stores the two values of K and the code, and loads the K of the N in use with each
START. The procedure talks to a device interface, which can be the real-number model
(``tsense/model.py``), a whole-circuit ngspice run or a table of measured codes.

Results
-------

Every row of the specification is listed at each corner it is judged at. "Transistors"
means every analog block from its schematic and the front end from its extracted layout, with
the controller RTL in Icarus through ngspice's d_cosim. "Model" means the real-number model
fed by block runs of the same netlists at the corner and mismatch sample, with the noise of
the resolution estimate added to every conversion. Every figure comes from run C, ``.ci/run``
on a clean clone of version f9e94e0.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Margin
     - Corner
     - Source
   * - inaccuracy
     - within ±3.0 C
     - 0.50 / 0.89 / 0.55 C
     - 2.50 / 2.11 / 2.45 C
     - tt / ss_cold / ff_hot, 20 samples each
     - model with noise
   * - inaccuracy_stretch (stretch)
     - within ±1.5 C
     - 0.50 / 0.89 / 0.55 C
     - 1.00 / 0.61 / 0.95 C
     - tt / ss_cold / ff_hot, 20 samples each
     - model with noise
   * - supply_sensitivity
     - at most 0.5 C
     - 0.17 / 0.083 / 0.083 C
     - 0.33 / 0.42 / 0.42 C
     - tt / ss_cold / ff_hot at 30 C
     - transistors
   * - digital_aggressor
     - at most 0.3 C
     - 0.083 C (3802 against 3801)
     - 0.217 C
     - tt
     - transistors
   * - test_mode_offset
     - within ±4 LSB, 3 sigma
     - -1.21 to +1.21, -1.24 to +1.32, -2.01 to +1.99 LSB
     - 1.99 LSB (ff_hot)
     - tt / ss_cold / ff_hot, 30 samples each
     - model with noise
   * - current_ratio
     - within ±1.0 %, 3 sigma
     - -0.36 / +0.39, -0.52 / +0.57, -0.24 / +0.23 %
     - 0.43 % (ss_cold)
     - tt / ss_cold / ff_hot, 30 samples each
     - extracted layout
   * - analog_power
     - at most 300 uW
     - 274.2 uW
     - 25.8 uW
     - tt, 1.8 V, 27 C
     - transistors
   * - model_agreement
     - at most 0.3 C
     - 0.083 / 0.082 / 0.084 C
     - 0.216 C (ff_hot)
     - tt / ss_cold / ff_hot
     - model against transistors
   * - conversion_typical
     - at most 1.5 C
     - 0.11 C at -40 C, 0.12 C at 125 C
     - 1.38 C
     - tt
     - transistors
   * - conversion_corners
     - at most 5.0 C
     - 0.10 / 0.11 / 0.72 C
     - 4.28 C (ff_hot)
     - tt / ss_cold / ff_hot
     - transistors
   * - ota1_phase_margin
     - at least 60 deg
     - 81.4 / 87.7 / 78.9 deg
     - 18.9 deg (ff_hot)
     - tt / ss_cold / ff_hot
     - transistors
   * - ota1_cm_phase_margin
     - at least 45 deg
     - 89.1 / 88.6 / 90.4 deg
     - 43.6 deg (ss_cold)
     - tt / ss_cold / ff_hot
     - transistors
   * - ota2_phase_margin
     - at least 60 deg
     - 67.2 / 67.6 / 68.0 deg
     - 7.2 deg (tt)
     - tt / ss_cold / ff_hot
     - transistors
   * - ota2_cm_phase_margin
     - at least 45 deg
     - 89.1 / 88.1 / 90.2 deg
     - 43.1 deg (ss_cold)
     - tt / ss_cold / ff_hot
     - transistors
   * - bias_startup
     - at most 20 us
     - 7.7 / 11.5 / 5.3 us
     - 8.5 us (ss_cold)
     - tt / ss_cold / ff_hot
     - transistors
   * - controller_bench
     - 0 failures
     - 0
     - 0
     - -
     - logic
   * - controller_reset
     - 0 unknown outputs
     - 0
     - 0
     - -
     - logic
   * - controller_setup_slack
     - at least 0 ns
     - 290.2 ns
     - 290.2 ns
     - ss, -40 C, 1.28 V and ff, -40 C, 1.95 V, 5 % derate
     - logic, routed
   * - controller_hold_slack
     - at least 0 ns
     - 0.27 ns
     - 0.27 ns
     - ss, -40 C, 1.28 V and ff, -40 C, 1.95 V, 5 % derate
     - logic, routed
   * - controller_route
     - 0 violations
     - 0
     - 0
     - sky130hd
     - logic, routed
   * - resolution_512 (stretch)
     - at most 0.02 C rms
     - 0.030 / 0.031 / 0.030 C (missed)
     - -0.011 C
     - tt / ss_cold / ff_hot
     - estimate from .noise

Accuracy
--------

The inaccuracy rows judge the second-order reading. The straight line was run for comparison
with ``TSENSE_READING=line``, which makes the ``accuracy`` bench trim and read with A·μ + B,
by ``signoff sim -j 2 signoff/tsense.toml accuracy`` on version f9e94e0 at each corner, with
the same samples and noise seeds as run C. Each figure is the worst reading error from -40 to
125 C after the trim at 30 C, one noisy conversion a temperature (model).

.. list-table:: Worst error after the trim, C
   :header-rows: 1

   * - Reading
     - tt
     - ss_cold
     - ff_hot
   * - Second order, 20 mismatch samples (run C)
     - 0.50
     - 0.89
     - 0.55
   * - Second order, no mismatch (run C)
     - 0.14
     - 0.28
     - 0.27
   * - Straight line, 20 mismatch samples
     - 0.93
     - 1.09
     - 0.75
   * - Straight line, no mismatch
     - 0.51
     - 0.74
     - 0.30

Without the model's noise the same trims and sweeps give 0.55, 0.80 and 0.55 C with mismatch
(the bench's ``error_quiet_c``), so the noise of single readings adds little to the worst case.
The ±0.5 C that the curvature term aims at is reached without mismatch at every corner and with
mismatch at tt (0.50 C), and missed with mismatch at ss_cold by 0.39 C and at ff_hot by
0.05 C. At ss_cold the worst sample (sample 1) reads 0.89 C low at its worst temperature; how much
of that is slope and how much curvature has not been separated.

The test_mode_offset figure is the mean of M new conversions at the K that the search found,
so the noise of that mean is part of it. One conversion without noise at the same K gives a
3 sigma of -0.69 to +0.83 LSB at tt, -1.11 to +1.31 LSB at ss_cold and -1.17 to +1.44 LSB at
ff_hot (run C).

Curves
------

The curves are drawn by ``doc/plots.py``. The first two come from ``make datasheet-plots``,
which ran the ``accuracy`` bench with 20 mismatch samples at each corner on version f9e94e0
(model with noise, fed by schematic blocks and the extracted front end). Its worst error at
each corner is the same as in run C. Each line is one sample, trimmed at 30 C by
``tsense/trim.py`` and read with the second-order reading.

.. image:: accuracy.png

.. image:: trim_transfer.png

The third comes from ``make ksweep`` (doc/k_sweep.rst): the model's test-mode result against K
with OTA1's offset at -1.326 mV, beside the share of that offset left by the chop alone.

.. image:: k_sweep.png

Open rows
---------

These rows are not met and stay listed in ``signoff/pending``:

- The falling trim range is 1.75 to 2.2 C from code 16 against 2.5 C. It covers the widest
  30 C error of the mismatch samples (0.51 C).
- OTA1 reaches 8.15 MHz of GBW at ss_cold against the plan's 10 MHz. The first integrator
  settles there all the same (loop_error_lsb 0.89 LSB, charge-transfer efficiencies within
  0.1 % of 1), so the row stands as the plan's budget, not as a loss.

Also listed there, with their failing cases in doc/design_review.rst (G9 to G13), and not
mended yet: every transistor conversion starts before the integrators' common mode has
settled; the bias cell's loop has no stability bench; the trim takes its K step over two
units and its averaging from the normal-mode noise, and the Trim section above repeats the
two-unit statement; the settling bench has no row; and the crossings record predates the
two-sided array.

The resolution at N = 512 is estimated at 0.030 C rms against the 0.02 C stretch goal (see
Noise).

Noise
-----

ngspice has no periodic noise analysis, so the ``resolution`` bench holds each phase static,
takes the ``.noise`` density of the sampled charges and passes it through the weights of D.
The figures below are estimates made that way, by ``make noise`` on version 43e8cb3 (schematic
blocks and extracted front end), on the array whose halves step in opposite directions in
every sample, 0.2 pF units under a Cint1 of 3.2 pF.

.. list-table:: Noise of one reading at N = 512, C rms
   :header-rows: 1

   * - Source
     - tt
     - ss_cold
     - ff_hot
   * - Front end (PNP flicker noise in the base current)
     - 0.0251
     - 0.0269
     - 0.0219
   * - OTA1 (folding and CMFB sinks)
     - 0.0147
     - 0.0120
     - 0.0169
   * - Switches of both integrators
     - 0.0075
     - 0.0073
     - 0.0096
   * - Bias cell
     - 0.0046
     - 0.0033
     - 0.0057
   * - OTA2
     - 0.0001
     - 0.0001
     - 0.0001
   * - Total
     - 0.0304
     - 0.0305
     - 0.0298

On the single-sided array with 0.4 pF units the same estimate was 0.0382 C at tt, with OTA1 at
0.0239 C and the switches at 0.0149 C (``make noise`` on version 1bc00f0). Both halves now
step, so the signal charge doubles for the same Cint1. The switches' kT/C on the halved units
doubles in power, which leaves their share at half; OTA1's share falls by 40 %. The front end's
share is noise of VBE itself and does not move. It is now the largest share at every corner.

The front end's noise lies mostly below the conversion rate, so the chop of OTA1 does not touch
it and a longer conversion does not average it. One conversion at N = 128 carries 0.54, 0.50
and 0.58 LSB rms at tt, ss_cold and ff_hot, and one at N = 512 5.8, 5.9 and 5.7 LSB.

The model adds this noise to every conversion as three terms, fitted so that it gives the
estimate at both N = 128 and N = 512:

.. list-table:: Noise terms of the model (``tsense/noise.py``)
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - White, on integ1's sampled charge, per sample (uV on one unit)
     - 1407
     - 1161
     - 1660
   * - Held for one conversion, on the same charge (uV)
     - 89.8
     - 97.6
     - 77.9
   * - White, at integ2's input referred to U1, per sample (uV)
     - 377
     - 329
     - 439

Each bench run seeds the model from the bench, the corner and the sample, so a run repeats and
no two samples share draws. The noise at the corner's own temperature also serves the test
mode and the other temperatures of the accuracy sweep. The test mode samples VBE1 with both
signs, so most of the front end's share cancels there and the figure overstates its noise.

Layout
------

The front end is the only drawn block. Its layout is made by ``layout/frontend.tcl`` in Magic,
with Q1 and Q2 as common-centroid PNP arrays and the six unit sources in a row with dummies.

.. image:: frontend_layout.png
