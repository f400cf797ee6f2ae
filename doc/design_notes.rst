Design notes
============

Each note is a failure met while building the first cut, with its cause and the fix. Figures
come from schematic runs at tt unless a note names another corner.

Bias and front end
------------------

Unit source headroom at ss_cold
   With standard-threshold cascodes the cascode gate would have had to sit below ground at
   ss_cold, 1.62 V, because |VGS| of pfet_01v8 reaches about 1.5 V there. The cascodes are now
   pfet_01v8_lvt, and the trim DAC was moved off VBPF behind an NMOS follower.

Bias current moved 4.5 % over the supply range
   Drain-induced barrier lowering in the weak-inversion NMOS of the beta multiplier and in the
   DAC sinks. NMOS cascodes on a shared gate brought it to 0.46 % from 1.62 to 1.98 V.

Start-up took 28 us
   The follower's 0.5 uA pull-down slewed the 12 pF of unit-source gates. A 2 uA pull-down and
   a smaller reference branch bring it to 7.6 us at tt.

Unit current measured at the wrong temperature
   ``option temp`` in the front-end bench also overwrites ``$temp``, so the corner temperature
   was lost after the 30 C step. The bench now saves it first.

VCMI and VCMO source impedance of 30 and 74 kOhm
   The followers were too narrow. Wider followers at 2.5 and 3 uA, with VCMO's follower and
   replica bodies tied to VDDA, give 14 and 19 kOhm at tt. VCMO still reaches 29 kOhm at
   ss_cold (open).

Glitch at 45 C in the front-end fit
   The default simulator tolerances left an operating-point error of a few microvolts, which
   the fit read as curvature. The fit, ratio and front-end decks now set tight tolerances.

Choice of alpha
   The flattest VBE1 + alpha dVBE over -40 to 125 C gives alpha = 11 with a 1.3 C residual of
   the reading line, because the resistor's coefficient makes the bias current rise faster
   than PTAT. The fit now picks the integer with the straightest reading line, which is 14.

Trim steps uneven with a linear DAC
   A current that grows linearly with the code gives reading steps that differ by 2.6 times
   across the range, because the reading follows ln(I). The DAC now sets the front-end current
   to a core copy times (53 + code)/(65 - code), a ratio of two counts of equal 1/4 um units,
   which is close to exponential. The step grows from 3.4 % of the current at code 0 to 4.2 % at
   code 31 to make up for high injection in Q2, which flattens the reading at high current.

Falling trim range short of 2.5 C
   From code 16 to code 31 the reading falls 2.01 C (tt), 2.21 C (ss_cold) and 1.75 C (ff_hot)
   at 30 C. A sweep of the unit current showed the ff_hot reading bottoming out 2.23 C below
   code 16 near 26 uA, and the ss_cold units running out of gate drive at 13.9 uA (2.53 C). Three
   DAC forms were tried (binary sinks, equal units on a linear code, the ratio of counts with
   its counts searched against the measured reading curves), so no DAC of this front end reaches
   2.5 C at every corner. The widest 30 C error over 30 mismatch samples needs 0.51 C of fall
   (ff_hot), which the range covers. The row stays listed.

DAC ratio tilted over temperature
   The DAC diodes sat at their gate voltage (0.53 V) and the sinks at 0.26 V, which moved the
   ratio about 5 % over temperature. A cascode on the diode side holds both at one drain voltage.

Start-up waited on VBCF
   The DAC reference copy had an LVT cascode gated by VBCF, which comes up only after the DAC
   has pulled its node down, so start-up took 39 us. The copy has no cascode now (7.5 us at tt).

Wider copy landed in another model bin
   A 6.51 um copy of a 4 um device tracked it with a ratio that moved from 1.35 to 1.52 over
   temperature, so the bias current rose 8 % faster with temperature and the fit picked alpha =
   13. The copy is two instances of the 4 um device now, and 14 is the straightest alpha again.

Trim sweep read the wrong code
   The code sweep started after the reading-change section had left ``step`` at 1, so it read
   code n + 1 and wrapped at 31. The deck resets ``step`` and ``code`` before each section.

Front-end layout
----------------

Ratio row judged on the schematic
   With the bias cell listed in the front end's configuration without a layout, sign-off judged
   the ratio row on the schematic. The bias netlist is now included as a plain subcircuit, so
   the row simulates the extracted front end.

Schematic-only fault not caught
   A cascode wired to the wrong PNP in the schematic alone left the extracted layout, which the
   ratio row simulates, unchanged, so only LVS could see it. The planted fault changes the
   schematic and the layout table together, as a layout drawn from a wrong schematic would.

VBE1 to VBE2 coupling of 55 fF
   Every row of the first layout carried every bus, with VBE1 beside VBE2. Buses are drawn only
   where a row uses them, with VDDA between VBE1 and VBE2, which leaves 14 fF.

Q2 units at the ends of the T without dummies
   The units above and below the centre row had no dummy on their outer side. A dummy row above
   and below fixed it and raised the area from 16 092 to 23 742 um2.

OTAs
----

OTA1 offset sigma of 1.48 mV
   The input pair dominated, not the current sources: the 80/2 um pair gave about 1.27 mV and
   the sinks about 0.6 mV. The pair is 480/2 um, the sinks L = 12 um and the top sources
   L = 8 um, which gives 0.57 mV (30 samples, tt).

Hold-phase margin with the real loads
   With the bias cell and a copy of integ1 around it, OTA1's hold margin fell to 55.9 deg at tt,
   because the larger pair loads the folding node. NMOS cascodes of 16/1 um, 7 uA in the top
   sources and PMOS cascodes of 24/2 um bring it to 60.1 deg.

Slow CMFB start-up after the resize
   The CMFB drove about 25 pF of sink gates through 0.15 pF switched capacitors, so U1's common
   mode sat at 1.8 V for 15 us and a conversion read 3.5 C off at -40 C. The CMFB now drives one
   sink finger in five (one in four in OTA2), and the rest sit on the stiffer bias line.

OTA2 offset of 2.66 mV
   The 20/2 um pair dominated. A 320/2 um pair, twice the tail current and L = 12 um sinks give
   0.54 mV. The bias diode length balances gain at ff_hot (54.7 dB) against hold margin at
   ss_cold (62.6 deg).

Comparator trip point sigma of 12 mV
   The 2/0.3 um input pairs are 8/0.5 um now, which gives 4.8 mV.

Standard-threshold input pair out of headroom
   A pfet_01v8 pair needs about 1.1 V of gate-source voltage at ss_cold, which leaves no room
   at 1.62 V. The pairs are pfet_01v8_lvt with the body on VDDA.

OTA1 gain first 69 dB
   The top current sources were in triode and the L = 1 um pair had a high output
   conductance. Wider and longer mirrors, L = 2 um pair and cascodes, and a narrower cascode
   bias diode give 77.6 dB or more over +/- 0.5 V at every corner.

Gain short at ff_hot
   At twice the bias current the pair ran out of drain headroom and the sinks and cascodes left
   saturation at the low output edge. Body on VDDA, wider sinks and cascodes fixed it.

False operating points in the loop benches with mismatch
   Several servo loops around three OTA instances made ngspice converge to wrong points. The
   benches raise itl1 and change settings with alter instead of reset, so each operating point
   starts from the previous one.

CMFB switches leaked at ff_hot
   LVT switches on the CMFB node leaked enough to pull it off. They are standard threshold now.

Integrators and comparator
--------------------------

Conversion at ss_cold read 110 C low
   Standard-threshold transmission gates passing the VBE nodes (0.8 to 0.87 V) reach 31 to
   220 kOhm at ss_cold and 1.62 V, so the 5.6 pF halves never settled. Every switch on the VBE
   and U1 nodes is now LVT (2.5 to 3.4 kOhm there). Off, with 55 mV across at ff_hot, such a
   gate leaks 33 pA, well inside the 10 nA that the reading allows.

Comparator decisions stuck to the previous one
   The SR latch was made of NAND gates driven straight from the StrongARM outputs, so the
   latch state loaded the two outputs differently and biased the next decision by several
   millivolts. Equal inverters now buffer both outputs into a NOR latch, and 0.3 mV is resolved
   in both directions.

Reset took OTA1's inputs to the output common mode
   Shorting each Cint puts the virtual grounds at VCMO (0.9 V), where the LVT input pair's tail
   leaves saturation at ss_cold. Reset now shorts the two outputs together and ties both
   inputs to VCMI, which empties Cint and keeps the input pair at its working point.

Loop lost charge at ss_cold
   The whole circuit read 12 LSB below W mu from its own front end at ss_cold. A settling
   bench with the real arrays and switch drivers showed two causes. The comparator was strobed
   0.5 ns after the rising CLK edge, 4 ns before the top plates opened, so its kickback on U1
   reached Cint1 through a virtual ground that OTA1 could not restore in time (0.35 mV left at
   tt). The strobe now waits for the late phase 2 to end. OTA1 also settled with a time constant
   of about 105 ns at ss_cold, where its GBW was 6.7 MHz. The resized OTA1 reaches 7.65 MHz
   there. The loss fell to 10.0 LSB after the strobe change and to 9.1 LSB with the new OTA1,
   which still misses the 3 LSB row (listed).

Loop loss at ss_cold: the top plates' common mode
   The steps of U1 in a whole-circuit run at ss_cold, grouped by the selection, show the
   delta-VBE charge 0.37 % short against the VBE charge, 121 uV of delta-VBE. A scratch copy of the
   settling bench that writes its waves (kept outside the project) shows why. The arrays sit on one half only, so every sample moves
   the top plates' common mode by 12 to 18 mV. At each phase 1 that charge lands on VCMI, whose
   follower ran at 1.5 uA there and recovered with a time constant of 0.37 us. In phase 2 the
   virtual grounds' common mode drifts as the slow common-mode loop of OTA1 (0.2 MHz at ss_cold)
   restores the outputs. Either motion drives a current through the arrays into VBE1 and VBE2,
   whose emitter resistance turns it into 30 to 170 uV at the end of the phase. The VCMI
   follower now runs at five times the current, and a capacitor filters its divider. That took
   the loss from 9.1 to 8.1 LSB, and the input-pair body change below took it to 7.1 LSB. The row
   stays listed. A common-mode loop fast enough to settle in phase 2 needs about ten times the
   crossover. The other way out is sampling whose common-mode charge is zero, with
   common-mode units on both halves, which changes the arrays and the switch logic.

Common-mode-free sampling
   The two halves of integ1's array now step in opposite directions in every normal-mode
   sample, so the top plates' common mode does not move (design review, G2). Every phase-1
   connection is fixed and only phase 2 follows s:

   .. list-table::
      :header-rows: 1

      * - s
        - P half, phase 1 to phase 2
        - N half, phase 1 to phase 2
        - Differential charge
      * - 0
        - delta-VBE bank, VBE1 to VBE2
        - delta-VBE bank, VBE2 to VBE1
        - +2 alpha Cs delta-VBE
      * - 1
        - VBE unit, VBE1 to VSSA
        - VBE unit, VSSA to VBE1
        - -2 Cs VBE

   The P bank takes the N bank's enables with its destinations swapped (its VBE1 switch on
   E3, its VBE2 switch on E4), so TP and TB left swdrive, integ1 and tsense_core. E3 and E4
   now drive both banks, and their gates and inverters are twice as wide. The controller
   decodes the VBE units: in normal mode vbe_p1 = 1 and vbe_n1 = 0, and in phase 2
   vbe_p2 = !s and vbe_n2 = s in both modes.

   In test mode both units start each sample on the same node, VSSA for sample j when
   bit 0 xor bit 1 of j - 1 is 0 and VBE1 otherwise, which gives the pattern 0, 1, 1, 0.
   Pattern 0 takes +VBE from the P unit and -VBE from the N unit, pattern 1 the other way
   round, so a unit mismatch adds the same charge to a sample whatever s is, with opposite
   signs for the two patterns. The weights N - j + 1 of each group of four samples are equal
   on both patterns, so the term cancels exactly at N = 128 and 512, and the K found in test
   mode cancels only OTA1's offset. The delta-VBE banks never step in test mode. In normal
   mode the two units act in series, so their mismatch is a gain on VBE that the trim removes.

   The differential step of U1 doubles for the same units. The first cut doubled Cint1 to
   16 units (6.4 pF) a side and kept the units at 0.4 pF, for their matching and kT/C. That
   loaded OTA1 with twice the capacitance, its loop crossover stayed at 2.52 MHz at ss_cold,
   and the conversion lost 10.1 LSB there (next notes). The units are now 0.2 pF (9.9 um
   square) under Cint1 of 8 units of 0.4 pF (3.2 pF), so U1 steps as on the single-sided
   array and OTA1 carries half the load. ``ota1_loop`` on version 43e8cb3
   (schematic): loop crossover 3.29 / 4.82 / 7.55 MHz, integrating margin
   87.7 / 81.4 / 78.9 deg and hold margin 63.3 / 63.4 / 66.2 deg at ss_cold / tt / ff_hot,
   OTA1's own GBW 8.15 MHz at ss_cold. U1 peaks at 0.18 V (tt), 0.24 V (ss_cold) and
   0.16 V (ff_hot) in ``convert``, against 0.5 V. The price is the units' kT/C, twice in
   power, and their matching, whose sigma grows by the square root of two (Noise in the
   datasheet, and the accuracy rows).

Charge transfer of the two-sided array
   ``make transfer CORNER=...`` drives the analog core with the model's own selections at
   -40, 30 and 125 C, three runs side by side, and fits the steps of U1 to the charges of the
   static front end on the netlist's capacitors. The core deck first released the reset in the
   middle of phase 2, and U1's steps then took ten samples to settle (1.04 times the charge in
   sample 2 at tt). It now releases it at the start of phase 1, as the controller does, and the
   fit starts at sample 12 because a smaller reset transient is left. Efficiencies (delta-VBE /
   VBE charge; ``make transfer`` on the 0.2 pF units, version 43e8cb3, schematic blocks
   and extracted front end):

   .. list-table::
      :header-rows: 1

      * - Corner
        - -40 C
        - 30 C
        - 125 C
      * - tt
        - 1.0008 / 1.0005
        - 1.0006 / 1.0006
        - 1.0005 / 1.0008
      * - ss_cold
        - 1.0005 / 1.0004
        - 1.0006 / 1.0005
        - 1.0004 / 1.0007
      * - ff_hot
        - 1.0008 / 1.0005
        - 1.0007 / 1.0004
        - 1.0001 / 1.0008

   Every figure lies within 0.1 % of 1 (the worst 0.083 %, tt at -40 C). Both charges carry
   a common excess of 0.04 to 0.08 %, a gain of the fit against the capacitors as measured
   rather than a loss, and their ratio, which is what moves mu, lies within 0.07 % of 1.
   With full-size units over the doubled Cint1 the same run read 0.9962 / 1.0024 at ss_cold
   and -40 C, a ratio of 0.9938, and 1.0011 to 1.0012 for the VBE charge at 125 C.

Loop loss at ss_cold after common-mode-free sampling
   The conversion at ss_cold read 2978 against W mu = 2988.1 from its own front end (10.1 LSB,
   row loop_error_lsb) and the model 2988 (0.83 C, row model_agreement), while tt and ff_hot
   met both rows. So the top plates' common mode was not the main cause of the loss. The U1
   steps of the conversion, against 2 Cs / Cint1 times the static charges, show the delta-VBE
   charge 0.3 to 0.55 % short and the VBE charge 0.2 % long, before and after the chop alike.
   That is a charge of about -1.3 fC added to every sample, which moves D by -11 LSB. Three
   scratch runs of 40 samples at ss_cold (kept outside the project) located it:

   - With ideal sources in place of VBE1 and VBE2 at the array, the steps of U1 were the same
     to four digits, so the front end's settling is not the cause.
   - With 50 pF from VCMI to VSSA inside integ1, the residue of VBE1 at the end of phase 1
     fell from -110 to -135 uV to -35 to -55 uV, and a whole conversion read 2977. VCMI is
     not the cause either.
   - OTA1's virtual grounds still carry +170 to +270 uV (INP - INN) when phase 2 ends, of
     the same sign for both selections, and the tail decays with about 89 ns against the
     63 ns of the 2.52 MHz loop crossover. The integrating margin of 98.7 deg suggests a
     low-frequency pole-zero pair in OTA1, whose slow tail is what is left on the top plates.

   Four more scratch runs of ``make transfer`` at ss_cold (copies of the project, kept
   outside it) gave the ratio of the two efficiencies at -40 C against 0.9938:

   - integ2 reading U1 through ideal buffers: 0.9948, so integ2's sampling load is a small
     part;
   - the comparator reading U1 through ideal buffers: 0.9934, no part;
   - the top-plate switches as LVT devices (4 / 8 um): 0.9940, and four times as wide as
     regular devices: 0.9943, so the top-plate switches' resistance is no part.

   What was left was OTA1's load. With the units halved and Cint1 back at 8 units of 0.4 pF,
   ``convert`` at ss_cold reads 2989 against W mu = 2989.9 (0.89 LSB) and the model 2988
   (0.08 C), and ``make transfer`` gives efficiencies within 0.1 % of 1 at every corner and
   temperature (previous note). loop_error_lsb and model_agreement hold at every corner.

   The settling bench, whose forced selections alternate every sample, reads VBE1 1.34 mV
   (code 16) and 2.90 mV (code 0) from its static value 2 ns before P2E falls at ss_cold,
   against 107 uV on the single-sided array, and the virtual grounds 1.10 mV apart. The
   conversion's own waves at code 16 show VBE1 within 35 uV of its static value over the last
   50 ns of phase 2. The alternating pattern is not the loop's (mu = 0.5 against 0.46), so
   charge leaves VBE1 on average, twice as much with both halves stepping. This has not been
   checked by a run of its own.

Mismatch samples moved with the bias netlist
   After the VCMI follower and the divider filter were added to the bias cell, the widest 30 C
   error over 30 samples went from -1.12 to +0.86 C to -0.50 to +0.51 C, and the comparator's
   trip-point sigma from 4.7 to 5.8 mV, though the comparator did not change. So the draws moved
   rather than the circuits; a device added to the netlist is taken to shift the draws of the
   devices after it (not checked by a run of its own). Thirty samples fix a sigma to about 13 %
   (one standard error), so these rows are read with that spread in mind.

Conversion moved by supply ripple after OTA1 was resized
   Under the 3.3 MHz square wave the conversion read 3814 against 3802, where the first cut
   moved by 1 LSB. Single conversions with the ripple on one block's supply at a time moved the
   code by at most 2 LSB, and by 7 LSB with the ripple on all of them (tt, a ripple phase other
   than the bench's). At the ripple phase of the bench's second conversion, the same single
   conversion read 3810; with the first cut's OTA1 put back it read 3803, while the first cut's
   comparator, OTA2 or clock generator did not help. OTA1's input pair, six times the first
   cut's area, had its bodies on VDDA. In weak inversion its gate-to-body capacitance is about a
   quarter of the gate capacitance, near 2 pF a side by estimate, so every ripple edge reached
   the virtual grounds. The bodies now sit on TAIL. The single conversion reads 3803 with that
   change alone and 3802 with the VCMI follower change as well, and the aggressor bench in the CI
   run reads 3803 against 3802 (0.083 C).

Comparator shift after its input pairs grew
   With 8/0.5 um input pairs and the old strobe timing the macro read 1.25 C high at 27 C,
   because the larger kickback reached Cint1. With the strobe after phase 2 it reads 0.10 C off.

Test-mode offset step 4 LSB larger than the ideal loop
   The ideal loop charged OTA1's offset on the alpha + 1 units only. A chop run with the 150 fF
   top-plate wire estimate removed moved the K = 20 to 60 step from -132 to -128 LSB against
   -127. The ideal loop now adds 0.5 units of top-plate parasitic and predicts -131 LSB.

VBE unit mismatch seen only in test mode
   Normal mode took -VBE from the N-half unit alone, while test mode took +VBE from one unit
   and -VBE from the other, so the K trim would cancel a mismatch that normal mode lacks. The
   units now exchange roles at the chop. Their mismatch flips with CHOP like OTA1's offset, so
   the K that cancels one cancels the other. A swap every sample was rejected because the
   bitstream near mu = 0.5 alternates in step with it and the normal-mode average is lost.
   With both halves stepping, normal mode uses both units in every VBE sample, and test mode
   exchanges them on a fixed pattern instead (see "Common-mode-free sampling").

Benches
-------

Second conversion of a deck read code 0
   The supply and aggressor benches first ran their conversions as separate analyses with
   ``alterparam`` and ``reset`` between them. Ngspice cannot restart an Icarus co-simulation
   after a reset ("This VVP simulation has already run"), so the controller was dead in every
   conversion after the first. Those benches then ran their conversions one after another in
   one transient. They now write one deck a conversion and run the decks side by side.

Supply deck stopped after 30 minutes
   The three conversions of the supply bench run for about 45 CPU minutes, longer than
   sign-off's default run limit. The comparing benches now set their own ``minutes``, and
   since each conversion became a process of its own, the bench takes one conversion's time.

Sign-off over its budget after the start-up bench and the noisy trim
   The CI run on version 4bd8d5b took 2003 s and 225 CPU minutes against 30 minutes and 200.
   Two things had grown. A conversion now takes about 410 s of CPU alone on this machine: the
   convert bench at tt on the earlier version c1e8f57 and on 4bd8d5b, run side by side, took
   1258 and 1300 s of user time for three conversions each, against 306 to 314 s a conversion
   in the run that set the budget. In the sign-off the first eight jobs are the three corners of
   supply and the five conversions of convert, and supply ran its three conversions side by
   side, which put 14 ngspice runs on 8 cores for 17 minutes; each of the 18 conversions then
   took 515 to 530 s. And the new start-up rows and the averaged trim added about 15 and 16 CPU
   minutes, the start-up's planted fault 7 more. supply now runs its conversions one after the
   other, so the first wave holds one run a core. A start-up sample whose 1 us ramp leaves the
   cell below 20 uA now stops after that ramp and prints the reference figures alone, so the
   rows that need the other starts fail as not measured: the planted fault's 90 samples took 8 s
   of wall time at tt against about 70 s.

Conversions waited forever in a clone whose path has capitals
   A CI run in a clone under a folder named with a capital stopped for half an hour: every
   whole-circuit conversion's ngspice sat in a futex wait with 1 to 4 s of CPU, and its log
   ended with vvp unable to open ``/work/ci-a/build/rtl/tsense_ctrl.vvp``. ngspice lowers the
   case of a ``.model`` line, the quoted ``sim_args`` of d_cosim included, so the controller
   image's absolute path lost its capital, and d_cosim waits without end for a vvp that has
   exited. The decks now name the image ``tsense_ctrl.vvp`` without a path, and the bench links
   the built image into each run folder before ngspice starts, failing at once when the image
   is missing. A chop run from a copy under ``/tmp/CaseCheck`` got past the controller's start.
   A run that still waits is stopped by the bench's time limit in ``signoff/tsense.toml``.

Sign-off too slow to land
   A clean-clone CI run took 6064 s on 8 cores, and 906 CPU minutes on a loaded machine. It ran
   22 whole-circuit conversions: the agreement bench repeated convert's, and the supply bench's
   three ran in a row and set the wall time. Most of the model and mismatch benches' time went
   into operating points at ss_cold that fell back to gmin stepping. convert now runs the model
   beside its one conversion, the benches with several conversions run them side by side, the
   conversions take a 50 ns largest step, and the block decks start next to the corner's
   solution. The CI run on 8a677d5 took 1478 s and 144 CPU minutes.

Agreement row judged a refitted model
   The agreement bench fitted integ1's charge-transfer efficiencies to a run of the analog core
   and judged the refitted model (0.17 C at ss_cold), while the accuracy and offset benches ran
   the model with both at 1 (0.58 C there). The row now judges the model as those benches run
   it, from convert's own conversion, and reads 0.66 C at ss_cold with the 50 ns step. It is
   listed until common-mode-free sampling removes the loss; the efficiency run stays outside CI
   (``make transfer``).

Resistor error printed with its sign
   A negative error met its "at most" bound only by being negative. The bench prints the
   largest magnitude.

Test-mode offset step 5 LSB away from the ideal loop
   With a known OTA1 offset of -1.66 mV, the code moves by -132 LSB from K = 20 to K = 60
   against -127 from the ideal loop. A hand estimate gives about 0.2 pF of top-plate
   parasitics, which charge to the virtual ground every cycle as the units do (15.5 units give
   131 LSB). Not yet checked by simulation, and listed as open.

Differential measure refused
   ``meas ... find v(a,b)`` is not accepted in a control-section measure. Each node is measured
   on its own and the difference is taken with ``let``.

Whole-circuit runs take 10 CPU minutes
   With XSPICE devices in the circuit, ngspice lowers trtol to 1, and each clock edge costs
   about 170 time points. One conversion at ss_cold took 628 s of CPU against the 4 minutes
   budgeted. Looser tolerances (reltol = 2e-3) gave the same code at tt in 17 % less time, but
   the signed-off runs keep the default tolerances.

Wrong comparator decisions with xtrtol = 7
   ``set xtrtol=7`` restores trtol = 7 with XSPICE devices present. It halved a conversion's CPU
   time, but one step of 0.8 to 1.4 ns then covered the comparator's strobe and its whole
   regeneration, and the latch settled on either side. y was wrong for inputs up to 120 mV from
   the decision line, 14 to 30 times per conversion. The integrators stayed within 0.3 mV of the
   reference until then. At ss_cold, U2 reached 1.2 to 1.5 V and the code moved by 6 to 7 LSB.
   The earlier ss_cold record (U2 peak 1.23 V, 6 LSB) was this error, not the circuit.
   xtrtol = 3 still failed at ss_cold. The benches keep trtol at 1 and take only a 50 ns
   largest step (doc/transient_settings.rst).

Settling read at the switching instant
   The settling bench first read VBE1 at the 50 % point of the falling P2E, where the top-plate
   switches already inject their charge into the small VBE1 node through the unit capacitor. It
   reads the nodes 2 ns before the crossing now.

Offset decks
   In a .control ``let``, ``>`` is taken as output redirection, so comparisons use ``gt``.
   Vectors do not survive into the next analysis's plot, so results are carried in ``set``
   variables. A comparator ramp with 1 ns steps gave false decisions, so the trip point is found
   by a binary search over single strobes.

Logic
-----

Reset missed in the controller testbench
   Driving rst_n low at time 0 raced the reset process in Icarus. The testbench now drives it
   high first and low at 1 ns.

Calibration stand-in ignored in one test
   A test replaced ``tsense.calibration`` in ``sys.modules`` only, so it failed whenever another
   test had imported the real module first. It now replaces the package attribute too.

Failure messages read as figures
   Lines such as "N = 128" in a failure message are read by sign-off as figures. The messages
   no longer contain " = ".

Model and trim
--------------

Block operating points took 2000 iterations
   Every ``op`` of a deck holding the bias cell fell back to gmin and source stepping, 2000 to
   4000 iterations and 0.6 to 1 s a point, so the front end's 32 codes took 36 s and one
   model sample over three minutes. A ``.nodeset`` of the bias and OTA nodes, taken from a tt
   operating point at 30 C, lets Newton start next to the working state: 24 iterations a point,
   and 2.3 s for the 32 codes. The codes are changed with ``alter`` on the trim sources, so only
   a new temperature needs a ``reset``.

Model 7 LSB above the transistors at ss_cold
   The agreement bench at ss_cold first read 2981 from the transistor conversion and 2988 from
   the model (0.58 C against 0.3 C). At tt (3802 and 3802) and ff_hot (4989 and 4989) they
   agreed to the LSB. The model integrated the charges of the static front end on the
   netlist's capacitors, while the circuit loses part of the delta-VBE charge at ss_cold (row
   loop_error_lsb): the top plates' common-mode steps drive current into VBE1 and VBE2. An
   alternating forced pattern had shown no loss (within 0.06 %), but the analog core without
   the controller, driven with the first 36 selections of the model's own conversion, takes in
   98.79 % of the delta-VBE charge and 99.09 % of the VBE charge there, 0.30 % apart. The
   agreement bench now runs that core deck at its corner and gives the model both
   efficiencies: 2983 against 2981 at ss_cold (0.17 C), 3802 against 3802 at tt and 4987
   against 4989 at ff_hot (0.17 C), from the agreement bench at each corner (``signoff sim``
   on version 47dc547).
   The accuracy and offset benches cannot afford a transient a temperature, so their model
   takes both efficiencies as 1 and leaves out this loss (5 LSB or -0.41 C at -40 C at ss_cold
   before the trim). That made the agreement row judge a model that no other row used, so the
   refit was taken out again (see "Agreement row judged a refitted model").

Bias cell at a point that a supply ramp never reaches
   One accuracy sample at ss_cold read 13.8 C high at -40 C. Its front-end deck gave VBE1 =
   0.744 V there against 0.801 V at -35 C, with 2.6 uA from the supply against 49 uA. The
   operating point had converged, with or without the ``.nodeset``, to a state where the beta
   multiplier has not started. A transient from a supply ramp starts the same sample at
   0.810 V, as the start-up bench expects. The block decks now check the supply current after
   every ``op`` and solve a point below 10 uA again from a 2 us supply ramp (ngspice's
   ``optran``); the benches print the number of such points as ``bias_restarts``.

   The point is not a state of the circuit. It is sample 12 of the accuracy bench at ss_cold,
   and the front-end deck of that time, whose ``.nodeset`` still held PB at 0.62 V (see "Bias
   decks fell back to gmin stepping at ss_cold"), lands on it again at -40 C and code 16 with
   2.59 uA and VBE1 = 0.7435 V. There the resistor node NR sits at 2.4e9 V. The body of
   res_xhigh_po is modelled as rbody (1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2)) with bp2 =
   -0.1228, which passes through zero near 240 V across R1 and is negative beyond it. R1 then
   carries about 2.8 mA (0.226 V across its 80 ohm head), which the solver's gmin of 1e-12 S
   across M2's source junction returns at 2.4e9 V, and M2 is cut off. With the core open, the
   start-up's own loop (MS2 into PB, M3 into N1, MS3 back to SU) holds N1 at its threshold,
   0.508 V with SU at 0.57 V, and that gives the 2.6 uA. With ``option gmin=1e-13`` the same
   deck converges to the started point (49.4 uA), and so does the deck of today, which leaves
   PB out of the nodeset, in all 20 samples. A transient begun at the point stops at 83 ns with
   a time step too small at M2's body node, so no transient can show the cell leaving it. A
   change of the start-up would not remove a solution that rests on the resistor model far
   outside its range, so the start-up is left as it is.

   Held to physical voltages, the cell has one operating point. With the loop broken by a
   source on PB, swept from ground to the supply in 10 mV steps, the current that the source
   delivers was counted for zero crossings (scratch decks on the sign-off header and
   netlist of each of the 30 samples at tt, ss_cold and ff_hot, reltol = 1e-4, not part of
   CI). Every sample crosses once, at the started point. Above it, and until the start-up
   turns on, the loop's own gain keeps at least 153, 89.5 and 248 nA (tt, ss_cold, ff_hot)
   pulling PB down, about half the peak of that current, so no mismatch sample comes near a
   second crossing.

   Three checks now keep a bench from running on a bias that has not started:

   * The block decks solve such a point again, as above.
   * The start-up bench takes the supply current and VBE1 50 to 60 us after a 1 us ramp as
     the started state, and requires at least 20 uA there. The final values after 1 ms and
     10 ms ramps, from the zero-current state held at full supply, and from a plain ``op`` at
     full supply must lie within 0.1 % of it. A cell at the point above would miss by 95 % in
     current and 8 % in VBE1. Every sample and corner gives less than 0.0032 %, the largest
     being ss_cold sample 3, and the reference current is 47.7 uA or more (ss_cold sample 24).
     The start-up time, now the longest of the five starts, is 12.2 us at most (ss_cold
     sample 6). The slow ramps take a 2 and 20 us largest step, which the step control
     shortens where the start-up moves the nodes. Two runs of ``signoff sim
     signoff/tsense.toml startup -j 2`` took 7.1 and 8.2 CPU minutes for the 93 simulations.
   * Every whole-circuit conversion reads its supply current from the transient between 0.05
     and 0.45 us, before the first CLK edge, and counts it as not started below 20 uA. A
     started cell draws at least 47.7 uA for the bias cell and front end alone at ss_cold.
     ``signoff sim signoff/tsense.toml convert --corner tt`` gave 196.7, 121.0 and 343.6 uA at
     27, -40 and 125 C. The other benches and corners were not run with the check.

   With the start-up pull-down's gate on VSSA (the planted fault), neither the ramps nor the
   held state start the cell, which stays at 0.45 to 1.5 uA, while a plain ``op`` still finds
   the started point. The reference row alone, run on a patched copy, failed in all 90
   samples. The deviation row (11 000 % and more) and the start-up time (39 to 60 us) fail too.

OTA2 gain read from a DC step came out negative
   The gain was first taken from a 1 mV step in series with the input under a feedback of 0.01.
   In 12 of 30 samples at tt OTA2's output moved by 102 mV, more than the 100 mV that any gain
   allows, because its offset changed by 23 uV between -60 and +42 mV of output. That is more
   than 1/A, so the step cannot resolve the gain. The gain now comes from a 1 Hz small signal
   in unity feedback, which falls short of the input by 1/(1 + A) at the operating point. The
   shortfall itself is printed, because six printed digits of A/(1 + A) resolve A only to 1 %.

Comparator decks simulated the bias cell in every strobe
   The trip-point search ran the whole bias cell and front end through 14 transients at each
   of three temperatures, 100 s a sample. The comparator's inputs now sit at the VCMO that the
   OTA deck reports at each temperature, which leaves the comparator alone in the transients
   (5 s a sample).

Noise runs redid gmin stepping
   Each ``.noise`` started its own operating point with gmin stepping, about 2 minutes a
   corner. The resolution bench finds each phase's operating point once and passes it to the
   noise runs as ``.nodeset``.

Poly resistors silent in .noise
   The body of res_xhigh_po is a voltage-dependent expression that makes no noise, so only its
   two end resistors did. In the resolution deck each body is paralleled by a resistor of its
   own value and a noiseless conductance of -1/R, which adds its thermal noise without moving
   the operating point.

Bias decks fell back to gmin stepping at ss_cold
   The block decks' ``.nodeset`` held the beta multiplier's PMOS gate PB at its tt value,
   0.62 V. It sits a |VGS| below VDDA, 0.38 V at ss_cold, so Newton started with that PMOS
   nearly off and every operating point at ss_cold went through gmin stepping (about 2000
   iterations): an accuracy sample cost 38 s there against 12 s at tt. PB is left out of the
   fixed nodesets now (front end, comparator offset, front-end mismatch and ratio decks), and
   Newton converges in under 40 iterations at all three corners. The OTA decks still failed at
   -40 and 125 C at ss_cold with any subset of fixed values, so their starting point is fitted
   to the operating points at the three corners and -40, 30 and 125 C as a function of the
   supply and xhigh_temp (``benches/model/otas_start.cir``, ``make startpoint``).

OTA offsets off by 12 uV when Newton starts close
   ``ota_offset.sp`` and ``otas.cir`` solved at ngspice's default reltol of 1e-3. The offsets
   are differences of two outputs near 0.9 V, and Newton stops once its steps fall below
   about 1 mV there. After gmin stepping the last Newton steps had converged far below that,
   which is why the old figures were right, but from the fitted starting point Newton stopped
   early: OTA2's offset of tt sample 2 read 0.72342 mV against 0.73501 mV. Both decks now solve
   at reltol = 1e-6, vntol = 1 nV, and give the gmin-stepped values to six digits from either
   start.

Front-end points printed to 1 uV
   ``echo`` prints six digits, so the front-end deck handed the model VBE1 and VBE2 rounded to
   1 uV, up to 0.004 C on the reading. The deck now prints whole microvolts and their fraction.
   Across seven accuracy samples at tt and ss_cold this moved 5 of 238 codes by one LSB
   (0.083 C at N = 128) and no worst error.

Accuracy sweep bends at ss_cold and code 31
   The accuracy bench simulates the front end at 8 of the 34 temperatures of its sweep and
   reads the others from a local cubic, within 0.004 C of the runs at every temperature where
   the curve is smooth (``doc/interpolation.rst``). At ss_cold the highest code bends near
   45 C, where the units run out of headroom, and the cubic missed the reading by 0.055 C. The
   bench now predicts each inner run from the cubic through the others; where one misses by
   more than 0.006 C on the reading (the smooth curves stay under 0.0035 C), it simulates the
   rest of the sweep.

Open against the plan's budgets
-------------------------------

These miss a budget of the plan but no row of the specification, and stay open:

- The bias cell draws 13.5 uA of its own at tt against about 10 uA.
- VCMO's source impedance is 29 kOhm at ss_cold against 20 kOhm, and VCMO leaves 0.8 to 1.0 V
  at two crossings (0.70 V at ff_hot with 1.62 V, 1.08 V at ss_cold with 1.98 V).
- OTA1's GBW at ss_cold is 7.65 MHz against 10 MHz, and it draws 106 uW at tt against 72 uW.
- OTA2's gain at ff_hot is 54.7 dB at +/- 0.5 V output, above its own 50 dB.
- One conversion costs 1133 s of CPU at ss_cold in the CI run against 4 minutes.
