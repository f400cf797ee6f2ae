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

OTAs
----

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

Benches
-------

Second conversion of a deck read code 0
   The supply and aggressor benches first ran their conversions as separate analyses with
   ``alterparam`` and ``reset`` between them. Ngspice cannot restart an Icarus co-simulation
   after a reset ("This VVP simulation has already run"), so the controller was dead in every
   conversion after the first. Those benches now run their conversions one after another in
   one transient, and change the supply or K between them.

Supply deck stopped after 30 minutes
   The three conversions of the supply bench run for about 45 CPU minutes, longer than
   sign-off's default run limit. The comparing benches now set their own ``minutes``.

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

Open against the plan's budgets
-------------------------------

These miss a budget of the plan but no row of the specification, and stay open:

- The bias cell draws 13.5 uA of its own at tt against about 10 uA.
- VCMO's source impedance is 29 kOhm at ss_cold against 20 kOhm, and VCMO leaves 0.8 to 1.0 V
  at two crossings (0.70 V at ff_hot with 1.62 V, 1.08 V at ss_cold with 1.98 V).
- OTA1's GBW at ss_cold is 6.7 MHz against 10 MHz, and its offset sigma is 1.25 mV against
  0.7 mV.
- OTA2's gain at ff_hot is 53.7 dB at +/- 0.5 V output, above its own 50 dB.
- One conversion costs 628 s of CPU at ss_cold against 4 minutes.
