K sweep of the test-mode offset
===============================

OTA1 is chopped once, after sample K, so its offset charge carries the weight S(K) =
K·N − K(K − 1)/2 before the chop and W − S(K) after it. The offset cancels where
S(K) = W/2, at K = 37.6 for N = 128 and K = 150.1 for N = 512. K was swept in test mode on the
real-number model to compare its residue with that condition.

The sweep ran with ``make ksweep`` (configuration ``sweeps/ksweep.toml``, bench ``ksweep``) on
version f9e94e0 at tt, 1.8 V, 27 C and code 16, with the array's 0.2 pF units under a Cint1 of
3.2 pF. The model takes its parameters from block runs
of the schematic bias, OTA and comparator cells and the extracted front end. OTA1's offset is set to -1.326 mV,
the value that the ``chop`` bench read back from the virtual grounds on version 67e41b8 when it
injects 300 nA behind OTA1's input chopper (-1.328 mV on f9e94e0), and every other offset is
zero.

The "from the condition" column is the chopped share of the offset charge alone,
(2·S(K) − W)·C_half·Vos1 / (2·C_VBE·VBE1), where C_half is every capacitor that a half of the
array resets to VCMI in phase 1 (alpha + 1 units and the top-plate parasitic) and C_VBE is the
VBE unit. The model also carries the step of U1 when the chop flips the virtual-ground offset,
finite OTA gains and the second integrator. It follows the condition within 2.2 LSB at
N = 128 and 8.1 LSB at N = 512 (0.04 C), and both cross zero between the same two values of K.
The gap was 1.3 and 3.9 LSB on the single-sided array. A test-mode sample moves U1 by one unit's
VBE over Cint1 (a 0.2 pF unit over 3.2 pF), half as much as a 0.4 pF unit did, while the step
of U1 at the chop stays twice OTA1's offset, so that step weighs twice as much in test mode.
In normal mode, where both halves step, it weighs as before.

.. image:: k_sweep.png

.. include:: k_sweep_table.rst

Transistors against the model
-----------------------------

The ``chop`` bench converts the whole circuit in test mode at K = 20 and K = 60 with the
injected offset (run C on version f9e94e0, schematic blocks and the extracted front end).

.. list-table::
   :header-rows: 1

   * - K
     - Transistors, D - W/2
     - Model
     - Ideal loop of the chop bench
   * - 20
     - +56
     - +54
     - +52
   * - 60
     - -52
     - -53
     - -53

With the N-half VBE unit 0.5 % larger and no offset, the model gives D - W/2 = 0, 0 and 0 LSB
at K = 20, 38 and 60 (design review, finding F3). The two units start each test-mode sample on
the same node by a fixed pattern with equal weights in D, so their mismatch cancels within the
conversion. On transistors, the chop bench's pair on a copy of integ1 whose N-half unit is
0.5 % larger (``make unit-mismatch`` on version 43e8cb3) reads +56 and -52 LSB at K = 20 and
60, the same as the product netlist.
