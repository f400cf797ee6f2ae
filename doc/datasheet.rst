cuttemp temperature sensor
==========================

cuttemp is a hard temperature-sensor macro for 1.8 V SKY130 designs. Two substrate PNPs biased
at 1:5 give VBE and ΔVBE, and a second-order incremental converter balances α·ΔVBE against
VBE (α = 14) over N clocks of a 1 MHz clock. The first OTA is chopped once, after sample K, so
that its offset cancels in the double sum. The result D counts the selections applied to the
loop, and the reading is

    T = A·D/W + B,  W = N(N + 1)/2,  A = 684.86 C,  B = -288.29 C.

A and B come from a fit of the schematic front end at tt and code 16 (``tsense/calibration.py``).
Each part is trimmed once, at 30 C: K in the offset test mode for each N in use, then the
5-bit bias code.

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
     - A rising edge starts one conversion; ignored while one runs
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
   residue keeps one sign across the window gets the better edge and is flagged.
2. With TEST = 0, N = 512 and the K just found, find the code whose reading is nearest 30 C.
   A higher code lowers the reading by about 0.1 to 0.2 C a step.

The host stores the two values of K and the code, and loads the K of the N in use with each
START. The procedure talks to a device interface, which can be the real-number model
(``tsense/model.py``), a whole-circuit ngspice run or a table of measured codes.

Results
-------

Every row of the specification is listed at each corner it is judged at. "Transistors"
means every analog block from its schematic and the front end from its extracted layout, with
the controller RTL in Icarus through ngspice's d_cosim. "Model" means the real-number model
fed by block runs of the same netlists at the corner and mismatch sample. Every figure comes
from one run, ``.ci/run`` on a clean clone of version 8a677d5; later versions change only
documents and the pending list.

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
     - 0.93 / 1.09 / 0.68 C
     - 2.07 / 1.91 / 2.32 C
     - tt / ss_cold / ff_hot, 20 samples each
     - model
   * - inaccuracy_stretch (stretch)
     - within ±1.5 C
     - 0.93 / 1.09 / 0.68 C
     - 0.57 / 0.41 / 0.82 C
     - tt / ss_cold / ff_hot, 20 samples each
     - model
   * - supply_sensitivity
     - at most 0.5 C
     - 0.083 / 0.17 / 0 C
     - 0.42 / 0.33 / 0.50 C
     - tt / ss_cold / ff_hot at 30 C
     - transistors
   * - digital_aggressor
     - at most 0.3 C
     - 0.083 C (3802 against 3803)
     - 0.217 C
     - tt
     - transistors
   * - test_mode_offset
     - within ±4 LSB, 3 sigma
     - -0.69 to +0.83, -0.69 to +0.83, -1.11 to +1.11 LSB
     - 2.89 LSB (ff_hot)
     - tt / ss_cold / ff_hot, 30 samples each
     - model
   * - current_ratio
     - within ±1.0 %, 3 sigma
     - -0.36 / +0.39, -0.52 / +0.57, -0.24 / +0.23 %
     - 0.43 % (ss_cold)
     - tt / ss_cold / ff_hot, 30 samples each
     - extracted layout
   * - analog_power
     - at most 300 uW
     - 274.1 uW
     - 25.9 uW
     - tt, 1.8 V, 27 C
     - transistors
   * - model_agreement
     - at most 0.3 C
     - 0.083 / 0.66 / 0 C (unmet at ss_cold, listed)
     - -0.36 C (ss_cold)
     - tt / ss_cold / ff_hot
     - model against transistors
   * - conversion_typical
     - at most 1.5 C
     - 0.26 C at -40 C, 0.26 C at 125 C
     - 1.24 C
     - tt
     - transistors
   * - conversion_corners
     - at most 5.0 C
     - 0.18 / 1.09 / 0.57 C
     - 3.91 C (ss_cold)
     - tt / ss_cold / ff_hot
     - transistors
   * - ota1_phase_margin
     - at least 60 deg
     - 90.0 / 98.7 / 87.0 deg
     - 27.0 deg (ff_hot)
     - tt / ss_cold / ff_hot
     - transistors
   * - ota1_cm_phase_margin
     - at least 45 deg
     - 89.5 / 89.3 / 90.4 deg
     - 44.3 deg (ss_cold)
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
     - 7.6 / 11.5 / 5.1 us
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
     - 290.3 ns
     - 290.3 ns
     - ss, -40 C, 1.28 V and ff, -40 C, 1.95 V, 5 % derate
     - logic, routed
   * - controller_hold_slack
     - at least 0 ns
     - 0.28 ns
     - 0.28 ns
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
     - 0.038 / 0.038 / 0.038 C (missed)
     - -0.018 C
     - tt / ss_cold / ff_hot
     - estimate from .noise

Curves
------

The curves are drawn by ``doc/plots.py``. The first two come from ``make datasheet-plots``,
which ran the ``accuracy`` bench with 20 mismatch samples at each corner on version d6194df
(model fed by schematic blocks and the extracted front end). Its worst error at each corner
is the same as in the CI run on 8a677d5. Each line is one sample, trimmed at 30 C by
``tsense/trim.py``.

.. image:: accuracy.png

.. image:: trim_transfer.png

The third comes from ``make ksweep`` (doc/k_sweep.rst): the model's test-mode result against K
with OTA1's offset at -1.326 mV, beside the share of that offset left by the chop alone.

.. image:: k_sweep.png

Open rows
---------

These rows are not met and stay listed in ``signoff/pending``:

- At ss_cold the conversion reads 10.1 LSB below W·μ of its own static front end, against
  3 LSB (row loop_error_lsb). Both halves of the array now step in opposite directions, so the
  top plates' common mode no longer moves, but OTA1 still settles too slowly there and leaves
  about -1.3 fC in every sample. The model leaves that loss out in every bench, so at ss_cold
  it reads 2988 against the transistors' 2978 (0.83 C against the 0.3 C of model_agreement),
  and the accuracy figures there lack about -0.4 C at -40 C before the trim. A faster OTA1 is
  the planned fix.
- The falling trim range is 1.75 to 2.2 C from code 16 against 2.5 C. It covers the widest
  30 C error of the mismatch samples (0.51 C).

The resolution at N = 512 is estimated at 0.038 C rms against the 0.02 C stretch goal. The
kT/C of the arrays alone gives 0.018 to 0.025 C.

Layout
------

The front end is the only drawn block. Its layout is made by ``layout/frontend.tcl`` in Magic,
with Q1 and Q2 as common-centroid PNP arrays and the six unit sources in a row with dummies.

.. image:: frontend_layout.png
