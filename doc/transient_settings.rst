Transient settings of the whole-circuit conversions
===================================================

The sign-off's whole-circuit conversions (``benches/convert.sp``: N = 128 clocks of 1 MHz, K = 38,
trim code 16, the controller in Icarus through d_cosim) take most of its CPU time. This note
compares cheaper transient settings with a tight reference. It adopts one setting: a 50 ns
largest step, with ngspice's truncation tolerance left as it is.

Runs
----

Every figure here comes from scratch copies of the convert deck that
``signoff sim signoff/tsense.toml convert --corner CORNER`` writes at version 2fe2cca. The blocks
are schematics and the front end is extracted from its layout, which is the sign-off's default.
The copies ran under ngspice-45 with signoff's start-up file (one thread, ``ng_nomodcheck``,
``ngbehavior=hsa``), one conversion per run, at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
high R and C) and ff_hot (ff, 1.98 V, 125 C, low R and C). Each copy differs from the deck only in
the lines named below, plus ``rusage all`` and a ``wrdata`` of the accepted time points after
``run``. Code, power and final residues come from the deck's own measures. The peaks come from
``tsense.postproc.loop_checks`` on its wave file, and the decisions are y read 50 ns before the
falling CLK edge of the following sample. The default tt run is the same, figure for figure, as
a run of the unmodified deck (``build/signoff/tsense.sim.convert/spec/convert/tt``).
Every run repeats its figures exactly when run again.

Reference
   ``.options reltol=1e-4``, everything else default. ngspice sets trtol to 1 when the deck holds
   XSPICE devices, so the reference keeps trtol = 1 and the 5 ns largest step of ``.tran 5n``.

Settings
   (a) default. (b) ``set xtrtol=7`` in ``.control`` before ``run``. (c) the same with
   ``.tran 5n 133.5u 0 50n``. (d) and (e) ``xtrtol=3`` without and with the 50 ns step.
   (f) ``xtrtol=2`` with the 50 ns step. (g) ``.tran 5n 133.5u 0 50n`` alone. Gear integration
   was dropped after ten samples, because it took more points than trapezoidal at both trtol
   values (690 and 386 points per period against 534 and 293). So was ``.options bypass=1``:
   it changed the iterations by 4 % and the CPU time by less than the machine's noise.

Where the time goes
-------------------

These numbers come from the first ten samples of the default deck at tt. There are 534 accepted points per
clock period: 175 in the 50 ns after the rising CLK edge, 178 in the 50 ns after the falling edge,
and 180 in the two quiet stretches, where the 5 ns largest step of ``.tran 5n`` sets the pace.
Of 9718 time points, 2118 were rejected, all for truncation error. ``itl4 = 30`` gave the
same counts, so Newton failures caused none of them. Device evaluation (matrix load) is 70 % of
the transient time.

Within each edge, the points pile up on the clock generator's phase edges. Each phase edge has
a 10 to 90 % time of about 200 ps and takes 20 to 36 points within 1 ns of it. After the rising
CLK edge these are P2E at 4.9 ns, P2 together with the comparator strobe at 8.6 ns, P1E at 12.9 ns
and P1 at 15.9 ns. The falling edge has the same phases in the other order, plus the d_cosim
output S at 0.7 ns. The comparator's regeneration takes 26 points in the 0.6 ns after the strobe,
and the smallest step is 2.2 ps. The points come from the edges of the clock generator and of the
switches that it drives, not from one block. The d_cosim breakpoints fall into the cluster after
the falling edge. The integrators' settling does not set the step: 20 ns after each phase edge,
the step is back at 5 ns.

With ``xtrtol = 7``, each edge takes about 50 points instead of 175. The 50 ns step cuts the quiet
stretches from 180 points per period to about 20.

Comparison
----------

The columns give the code (and its difference from the reference), the analog power, the
largest magnitudes of U1 and U2 during the samples, U1 and U2 at 132.48 us, the difference of D + residue
from the reference's (``postproc.corrected_code``, in LSB), the first sample whose decision y
differs from the reference's, and the wrong decisions. A decision is wrong where y lies on the
wrong side of the comparator's decision line by more than 10 mV. The line is fitted to the
reference's 127 decisions, none of which lies more than 10 mV on its wrong side: U1 + 0.85 U2 - 1 mV at tt, U1 + 0.85 U2 at ss_cold and
U1 + 0.65 U2 - 1 mV at ff_hot. The last columns give the transient iterations and CPU seconds
(user + system). These runs went up to four at a time beside the other workers' runs, so their
CPU seconds can be up to 40 % off: two ten-sample copies that computed the same thing took 69 and
39 s. The iterations do not depend on the load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting
     - Code
     - Power, uW
     - U1 / U2 peak, mV
     - U1 / U2 final, mV
     - D + residue
     - First y differing
     - Wrong decisions
     - Iterations
     - CPU s
   * - tt
     - reference (reltol = 1e-4)
     - 3802 (+0)
     - 274.04 (+0.00 %)
     - 131 / 54
     - -4 / +29
     - +0.00
     - none
     - 0
     - 588 k
     - 834
   * - tt
     - (a) default
     - 3802 (+0)
     - 274.07 (+0.01 %)
     - 131 / 53
     - -4 / +33
     - +0.06
     - none
     - 0
     - 326 k
     - 354
   * - tt
     - (g) tmax 50 ns
     - 3803 (+1)
     - 274.07 (+0.01 %)
     - 131 / 58
     - -4 / -43
     - +0.05
     - 109
     - 0
     - 281 k
     - 306
   * - tt
     - (f) xtrtol = 2, tmax 50 ns
     - 3803 (+1)
     - 274.09 (+0.02 %)
     - 131 / 57
     - -4 / -41
     - +0.08
     - 109
     - 0
     - 217 k
     - 227
   * - tt
     - (d) xtrtol = 3
     - 3803 (+1)
     - 274.16 (+0.04 %)
     - 131 / 59
     - -3 / -29
     - +0.23
     - 52
     - 0
     - 241 k
     - 282
   * - tt
     - (e) xtrtol = 3, tmax 50 ns
     - 3803 (+1)
     - 274.15 (+0.04 %)
     - 131 / 51
     - -3 / -24
     - +0.30
     - 57
     - 0
     - 178 k
     - 192
   * - tt
     - (b) xtrtol = 7
     - 3802 (+0)
     - 274.21 (+0.06 %)
     - 193 / 213
     - -6 / -49
     - -1.05
     - 4
     - 22
     - 169 k
     - 178
   * - tt
     - (c) xtrtol = 7, tmax 50 ns
     - 3804 (+2)
     - 274.21 (+0.06 %)
     - 263 / 254
     - -2 / -55
     - +0.89
     - 3
     - 24
     - 105 k
     - 141
   * - ss_cold
     - reference (reltol = 1e-4)
     - 2981 (+0)
     - 140.75 (+0.00 %)
     - 154 / 76
     - +37 / -52
     - +0.00
     - none
     - 0
     - 604 k
     - 878
   * - ss_cold
     - (a) default
     - 2981 (+0)
     - 140.75 (+0.00 %)
     - 153 / 77
     - +37 / -55
     - -0.04
     - 86
     - 0
     - 351 k
     - 389
   * - ss_cold
     - (g) tmax 50 ns
     - 2981 (+0)
     - 140.75 (-0.00 %)
     - 157 / 79
     - +38 / -19
     - +0.44
     - 58
     - 0
     - 298 k
     - 314
   * - ss_cold
     - (f) xtrtol = 2, tmax 50 ns
     - 2980 (-1)
     - 140.75 (-0.00 %)
     - 154 / 95
     - +36 / -26
     - -0.66
     - 33
     - 0
     - 228 k
     - 252
   * - ss_cold
     - (d) xtrtol = 3
     - 2982 (+1)
     - 140.76 (+0.00 %)
     - 241 / 229
     - -121 / -57
     - -0.12
     - 2
     - 25
     - 234 k
     - 265
   * - ss_cold
     - (e) xtrtol = 3, tmax 50 ns
     - 2980 (-1)
     - 140.75 (+0.00 %)
     - 302 / 479
     - +38 / +33
     - +0.14
     - 2
     - 31
     - 170 k
     - 188
   * - ss_cold
     - (b) xtrtol = 7
     - 2988 (+7)
     - 140.78 (+0.02 %)
     - 504 / 1231
     - +198 / -725
     - -0.90
     - 3
     - 29
     - 161 k
     - 173
   * - ss_cold
     - (c) xtrtol = 7, tmax 50 ns
     - 2987 (+6)
     - 140.74 (-0.01 %)
     - 552 / 1510
     - +208 / -293
     - +3.92
     - 3
     - 30
     - 100 k
     - 108
   * - ff_hot
     - reference (reltol = 1e-4)
     - 4989 (+0)
     - 632.44 (+0.00 %)
     - 120 / 74
     - +61 / +21
     - +0.00
     - none
     - 0
     - 574 k
     - 839
   * - ff_hot
     - (a) default
     - 4989 (+0)
     - 632.49 (+0.01 %)
     - 107 / 77
     - +61 / +25
     - +0.05
     - 101
     - 0
     - 331 k
     - 373
   * - ff_hot
     - (g) tmax 50 ns
     - 4989 (+0)
     - 632.49 (+0.01 %)
     - 120 / 76
     - +61 / +23
     - +0.03
     - none
     - 0
     - 288 k
     - 305
   * - ff_hot
     - (f) xtrtol = 2, tmax 50 ns
     - 4989 (+0)
     - 632.64 (+0.03 %)
     - 114 / 72
     - +61 / +30
     - +0.13
     - 79
     - 0
     - 216 k
     - 240
   * - ff_hot
     - (d) xtrtol = 3
     - 4989 (+0)
     - 632.88 (+0.07 %)
     - 108 / 74
     - +61 / +37
     - +0.21
     - 76
     - 0
     - 236 k
     - 260
   * - ff_hot
     - (e) xtrtol = 3, tmax 50 ns
     - 4989 (+0)
     - 632.87 (+0.07 %)
     - 108 / 74
     - +62 / +40
     - +0.26
     - 76
     - 0
     - 172 k
     - 181
   * - ff_hot
     - (b) xtrtol = 7
     - 4990 (+1)
     - 633.13 (+0.11 %)
     - 179 / 183
     - -105 / +36
     - +0.10
     - 9
     - 14
     - 171 k
     - 180
   * - ff_hot
     - (c) xtrtol = 7, tmax 50 ns
     - 4990 (+1)
     - 633.12 (+0.11 %)
     - 180 / 200
     - -105 / +43
     - +0.19
     - 5
     - 16
     - 106 k
     - 122

The settings that loosen the truncation tolerance break the comparator, not the integrators.
Up to the first differing decision, U1 and U2 of every run stay within 0.5 mV and 10 mV of the
reference at every sample. With ``xtrtol = 7``, a single step of about 1 ns (0.8 to 1.4 ns)
covers the strobe and the whole regeneration. The latch then lands on either side: y is wrong
for inputs up to 120 mV from the decision line, 14 to 30 times per conversion, the first as early
as sample 3.
At ss_cold, U2 then reaches 1.2 to 1.5 V and the code moves by 6 to 7 LSB. This explains the
earlier ss_cold record (U2 peak 1.23 V, code 6 LSB off, 687 CPU-s): it was this error, not the
circuit. ``xtrtol = 3`` steps 190 to 610 ps across the strobe. It passes at tt and ff_hot and
fails at ss_cold with 25 and 31 wrong decisions. ``xtrtol = 2`` steps 90 to 250 ps across it and
made no wrong decision at any corner. The default and the 50 ns setting step 20 to 35 ps across
it, and the reference 6 to 11 ps.

The runs without wrong decisions first differ from the reference at a near tie. The input of that
decision lay within 9 mV of the line in both runs, and the few millivolts by which U2 drifts
between runs decided it. After that sample, the run and the reference follow different, equally valid
bitstreams. So their final residues differ by up to 70 mV, and D + residue is the figure to
compare.

Decision
--------

The criteria are: a code within 1 LSB of the reference, power within 0.5 %, peaks within 25 mV of
the reference's, D + residue within 1 LSB, and no wrong decision. Setting (g), the 50 ns largest
step with trtol left at ngspice's 1, passes at all three corners. It is adopted. Its largest
differences are a code 1 LSB above the reference at tt (a tie decision at sample 109; D + residue
is 0.05 LSB off), a U2 peak 4 mV higher, and D + residue 0.44 LSB off at ss_cold. There the first
difference is at sample 58, and the common-mode charge loss probably makes D + residue depend on
the bitstream. It steps across the strobe exactly as the default does.

Setting (f) also passes at the three corners, for 1.5 times fewer iterations than the default.
Two more ss_cold conversions compared it with their own references, at trim codes 0 and 31 in
place of 16. It gave the same codes (2996 and 2967), no wrong decision, peaks within 14 mV and
D + residue 0.91 and 0.44 LSB off. Still, (f) is not adopted, because it has no margin. At
ss_cold it steps up to 250 ps across the strobe, and ``xtrtol = 3`` there already decided
wrongly after steps of 211, 217 and 257 ps. Its U2 peak at ss_cold is also 20 mV above the
reference's. Five conversions are too few to show that it holds for the sign-off's eighteen, at
other temperatures and supplies. Settings (b) to (e) produce wrong decisions and are rejected.

The CPU time of the three settings that pass, from a second copy of each run. Each corner's three
copies ran at the same time, beside the other workers' runs, and repeated the figures above
exactly:

.. list-table::
   :header-rows: 1

   * - Corner
     - (a) default
     - (g) tmax 50 ns
     - (f) xtrtol = 2, tmax 50 ns
   * - tt
     - 368 s
     - 322 s (-12 %)
     - 249 s (-32 %)
   * - ss_cold
     - 397 s
     - 338 s (-15 %)
     - 260 s (-35 %)
   * - ff_hot
     - 367 s
     - 327 s (-11 %)
     - 233 s (-37 %)

Over the sign-off's eighteen conversions, (g) saves about 15 CPU minutes of about 110.
(f) would save about 38.

The deck line is the fourth argument of ``.tran`` alone:
``.tran 5n 133.5u 0 50n`` in place of ``.tran 5n 133.5u``. TSTEP stays 5 ns, so ``linearize``
and the wave file keep their 5 ns grid. ``set xtrtol`` must not be added. ``rusage all`` must
not be added to the benches either: ``tsense.measure.parse_figures`` stops at its line
``Stack = 0 bytes.``.

ss_cold on the two-sided array
------------------------------

The ss_cold comparison was repeated after the charge loss in integ1 was removed (0.2 pF units,
both halves stepping). The reference, (a) and (f) are scratch copies of run C's convert deck at
ss_cold (version f9e94e0), which differ only in ``benches/transient.spice`` and, for (f),
``set xtrtol=2`` before ``run``; they ran side by side, kept outside the project. Setting (g) is
run C's own conversion. Decisions are y read 50 ns before the falling CLK edge of the following
sample against U1 + 0.85 U2 2 ns before that sample begins; the decision of sample 128 selects
no sample and is left out.

.. list-table::
   :header-rows: 1

   * - Setting
     - Code
     - D + residue
     - Power
     - U1 / U2 peak
     - First differing decision (its input)
     - Wrong side by more than 10 mV
     - User CPU
   * - Reference
     - 2989
     - 2988.33
     - 140.865 uW
     - 241.1 / 79.5 mV
     - -
     - 0
     - 822 s
   * - (a) default
     - 2988 (-1)
     - -0.18 LSB
     - -0.002 %
     - -0.6 / +2.0 mV
     - sample 42 (+6.8 mV)
     - 0
     - 444 s
   * - (g) tmax 50 ns, adopted
     - 2989 (0)
     - +0.13 LSB
     - +0.001 %
     - -0.3 / -12.4 mV
     - sample 122 (+2.3 mV)
     - 0
     - 369 s a conversion in run C
   * - (f) xtrtol = 2, tmax 50 ns
     - 2989 (0)
     - +0.13 LSB
     - +0.004 %
     - -0.2 / -12.5 mV
     - sample 103 (+4.1 mV)
     - 0 (sample 95 at +10.1 mV, see below)
     - 293 s

Setting (g) meets every criterion at ss_cold on the two-sided array, with the code of the
reference and D + residue 0.13 LSB off; its U2 peak is 12.4 mV below the reference's, within
the 25 mV. Setting (f) reads one decision 10.1 mV on the far side of U1 + 0.85 U2, at sample
95, which every run decided the same way (the reference at +5.1 mV, (g) at +9.3 mV, (a) at
-4.1 mV), so the line as read here is some millivolts off and that decision is not counted as
wrong. (f) meets the criteria here as well. It stays rejected for the reason above, that its
steps across the strobe leave no margin; this comparison did not measure those steps. The CPU
times of the three scratch runs come from one run each beside the other two and are not
comparable with run C's.
