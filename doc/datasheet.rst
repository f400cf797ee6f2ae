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
N = 128 and 514 us at N = 512. DONE rises on the clock after the last sample, and D is held
until the next DONE. Each sample is taken while CLK is high and integrated while it is low.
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

RESULTS TABLE

Curves
------

CURVES

Layout
------

The front end is the only drawn block. Its layout is made by ``layout/frontend.tcl`` in Magic,
with Q1 and Q2 as common-centroid PNP arrays and the six unit sources in a row with dummies.

.. image:: frontend_layout.png
