# cuttemp: temperature-sensor macro for SKY130

cuttemp is a hard temperature-sensor macro for a 1.8 V SKY130 mixed-signal chip. Two substrate
PNPs biased at 1:5 give VBE and ΔVBE, and a second-order incremental converter balances
α·ΔVBE against VBE over N = 128 (or 512) clocks of a 1 MHz clock. The first OTA is chopped
once, at clock K of N, so that its offset cancels in the double sum. The controller returns
D = Σ Σ s(j), and the temperature is a second-order function of μ = D/W with W = N(N+1)/2.
The part is trimmed once, at 30 C.

Every analog block exists as transistors and the loop converts on them at every corner. The
front end, whose matching sets the 1:5 current ratio, is drawn and every bench simulates its
extraction. A real-number SystemVerilog model of the loop, fed by block runs at each corner and
mismatch sample, carries the trim and the accuracy over temperature. The controller goes
through the stock OpenROAD flow. The datasheet is `doc/datasheet.rst`; rows still open are
listed in `signoff/pending`.

## Block diagram

```
 TRIM[4:0]             VBE1 (I), VBE2 (5I)       U1                 U2
 ---> [bias] --VBPF--> [frontend] ---> [integ1: array, chopper, ota1] ---> [integ2: ota2] --+
        |  IB1, IB2, VCMI, VCMO               ^                                             |
        +-------------------------------------+------------------> [comparator: U1 + U2] <-+
 CLK --> [clockgen] -- P1, P2, P1E, P2E --> [swdrive] <-- S, CHOP, RSTI, TESTQ --+      | y
                                                                                 [tsense_ctrl]
                                   K[8:0], TEST, NSEL, START, RST_N --> D[17:0], DONE, KERR
```

| Block | File | Form |
|---|---|---|
| bias | `cells/bias.sch` | cascoded beta multiplier on res_xhigh_po, start-up, VCMI and VCMO followers; the front-end current is a core copy times (53 + code)/(65 - code), counts of equal units |
| frontend | `cells/frontend.sch`, `layout/frontend.tcl` | Q1, Q2 as four pnp_05v5 W3p40 each; six 20/15 um unit sources with LVT cascodes, 1 unit to Q1 and 5 to Q2; drawn as common-centroid arrays with dummies |
| ota1 | `cells/ota1.sch` | folded cascode, 480/2 um LVT PMOS pair with its bodies on the tail, double-sampled SC CMFB, input and output choppers |
| ota2 | `cells/ota2.sch` | the same topology scaled down, no chopper |
| comparator | `cells/comparator.sch` | StrongARM latch with two equal input pairs (U1 + U2), NOR latch |
| clockgen | `cells/clockgen.sch` | non-overlapping phases with early phases and complements; the comparator strobe follows the end of the late phase 2 |
| swdrive | `cells/swdrive.sch` | gates the selection and the VBE units' plates with the phases, buffers TEST, CHOP and reset |
| integ1, integ2 | `spice/integ1.spice`, `spice/integ2.spice` | sampling arrays (15 + 15 units of 0.2 pF in integ1, both halves stepping), switches, Cint (8 units of 0.4 pF a side in integ1), reset |
| tsense_core | `spice/tsense_core.spice` | the macro |
| tsense_ctrl | `rtl/tsense_ctrl.sv` | controller, which also decodes the VBE units' plates; in transistor runs it acts through ngspice's d_cosim with Icarus (`spice/tsense_ctrl.spice`) |
| model | `model/tsense_model.sv`, `model/model_tb.sv` | real-number model of the two integrators and the comparator around the unchanged controller RTL, in Icarus |

The flow script `flow/ctrl_flow.py` takes the controller through OpenROAD-flow-scripts on
sky130hd (`flow/config.mk`, `flow/tsense_ctrl.sdc`), timed at ss, -40 C, 1.28 V and at ff,
-40 C, 1.95 V with a 5 % derate.

## Model and trim

The model integrates, each clock, the charges that the array's plates move in each phase, with
OTA1's offset flipped by CHOP, OTA2's and the comparator's offsets, finite OTA gains and the
top-plate parasitics. Its parameters come from block decks that each bench runs itself at the
corner and sample it is judged at (`tsense/blocks.py`, circuits in `benches/model/`):

- VBE1 and VBE2 of the bias cell and extracted front end at every temperature and code used
  (the accuracy sweep takes 26 of its 34 temperatures from a cubic through 8 runs, checked
  against them: `doc/interpolation.rst`),
- OTA1's and OTA2's offsets and DC gains at -40, 30 and 125 C, with the bias cell, and the
  comparator's trip point at the same temperatures (each drift is taken as quadratic),
- the integrators' capacitors from `spice/integ1.spice` and `spice/integ2.spice`, each unit
  instance with the sample's mismatch, and the top-plate parasitics by an AC run.

Every bench runs the model in the same way, with the whole of each sampled charge reaching
integ1. The `convert` bench runs it beside its whole-circuit conversion at the same corner, K and
code, and the row model_agreement judges the difference. `make transfer CORNER=ss_cold`
measures, outside CI, the share of each charge that integ1 takes in at -40, 30 and 125 C, from
runs of the analog core under the model's own selections. `make unit-mismatch` runs the chop
bench's test-mode pair on a copy of integ1 whose N-half VBE unit is 0.5 % larger.

The model adds noise to every conversion: a white term on integ1's sampled charge, a term held
over one conversion on the same charge (the noise below the conversion rate, mostly the
PNPs' flicker noise), and a white term on integ2's input. `make noise` runs the resolution
bench at tt, ss_cold and ff_hot and writes the three terms of each corner to `tsense/noise.py`,
split so that the model gives the bench's estimate at both N = 128 and N = 512. Each bench run
draws from a seed fixed by the bench, the corner and the sample, so it repeats. The `convert`
bench runs the model without noise, because the transistors beside it are silent in transient.

The trim (`tsense/trim.py`) finds K in test mode for N = 128 and 512 inside a window around
the nominal K, then the bias code whose N = 512 reading at 30 C is nearest 30 C. Each point
of a search is the mean of M conversions, with M set so that the noise of the mean is at most
a third of one step of that search, and nothing a device returns is kept for a later search.
It runs on any device with a `convert(n, k, code, test, temp)` call: the model
(`tsense/model.py`, which converts the M of a point in one Icarus run), a whole-circuit
ngspice run, or a table of measured codes with one record a conversion.

## Ports

| Port | Dir | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply 1.62 to 1.98 V, ground |
| VDDD | supply | controller supply |
| CLK | in | 1 MHz, 50 % duty |
| RST_N | in | asynchronous reset, active low |
| START | in | a rising edge starts a conversion; ignored while one runs; synchronous to CLK, sampled at its rising edge, so change it away from that edge |
| NSEL | in | 0: N = 128, 1: N = 512 |
| K[8:0] | in | chop position for the N in use, loaded at START |
| TEST | in | offset test mode |
| TRIM[4:0] | in | static bias code, 16 nominal |
| D[17:0] | out | result, held until the next DONE |
| DONE | out | high for one clock when D is valid |
| KERR | out | K was outside 1 to N - 1 and was clamped |

The reading is T = A2·μ² + A1·μ + B0 with A2 = 24.67 C, A1 = 661.04 C and B0 = -282.66 C, a
least-squares fit to schematic front-end runs at tt, code 16, -40 to 125 C in 5 C steps, whose
largest residual is 0.017 C. The straight line through the same runs, A = 684.86 C and
B = -288.29 C, leaves 0.249 C; the front-end benches still read with it, because their rows
judge differences of readings. Both are in `tsense/calibration.py`, written by
`make calibration`.

## Results

Every bench simulates the front end from its extracted layout and every other block from its
schematic; the source column says which of the two a figure depends on, and "model" marks a
figure of the real-number model fed by such block runs, with the noise of the resolution
estimate in every conversion. Every figure comes from run C, `.ci/run` on a clean clone of
version f9e94e0 with an empty HOME, whose circuits, benches and model are those of this
version. The ideal-loop sweep comes from the Python ideal loop (`make sweep`). Rows that are
still open are listed in `signoff/pending`.

| Figure | Value | Limit | Corner | Source, bench |
|---|---|---|---|---|
| Untrimmed reading error, -40 / 27 / 125 C | 0.11 / 0.10 / 0.12 C | 1.5 C at the ends | tt | extracted front end, `convert` |
| Untrimmed reading error at the corner's temperature | 0.11 C (ss_cold, -40 C), 0.72 C (ff_hot, 125 C) | 5 C | ss_cold, ff_hot | extracted front end, `convert` |
| Model against transistors, untrimmed, K = 38, code 16 | 0.083 C (model 3802, transistors 3801, tt), 0.082 C (2988 and 2989, ss_cold), 0.084 C (4989 and 4988, ff_hot) | 0.3 C | all | model and extracted front end, `convert` |
| Code against W mu of the static front end | 1.17 LSB (tt), 0.89 LSB (ss_cold), 1.99 LSB (ff_hot) | 3 LSB (own row) | all | extracted front end, `convert` |
| Analog power during conversion, code 16 | 274.2 uW | 300 uW | tt, 27 C | extracted front end, `convert` |
| Supply sensitivity, VDDA 1.62 to 1.98 V at 30 C | 0.17 C (tt), 0.083 C (ss_cold), 0.083 C (ff_hot); codes 3839 / 3837 / 3837, 3833 / 3834 / 3834, 3844 / 3843 / 3843 | 0.5 C | tt, ss_cold, ff_hot | extracted front end, `supply` |
| Digital aggressor, 50 mVpp at 3.3 MHz through 10 ohm | 0.083 C (code 3802 against 3801 quiet) | 0.3 C | tt | extracted front end, `aggressor` |
| Bias started before the first sample, conversions that had not | 0 of 18 | 0 (own rows) | all | extracted front end, `convert`, `supply`, `aggressor`, `chop` |
| Front-end 1:5 ratio error, 3 sigma of 30 samples | -0.36 / +0.39 % (tt), -0.52 / +0.57 % (ss_cold), -0.24 / +0.23 % (ff_hot) | 1.0 % | tt, ss_cold, ff_hot | extracted layout, `ratio` in `signoff/frontend.toml` |
| Front-end DRC, LVS, area | 0 errors; netgen matches 12 MOSFETs, two merged groups of four PNPs and 6 ports; 23 742 um2 | 0 errors, match | - | layout, `signoff/frontend.toml` |
| OTA1 phase margin, integrating / holding | 81.4 / 63.4 (tt), 87.7 / 63.3 (ss_cold), 78.9 / 66.2 deg (ff_hot) | 60 deg | all | `ota1_loop` |
| OTA1 loop crossover and GBW | 4.82 and 13.2 MHz (tt), 3.29 and 8.15 MHz (ss_cold), 7.55 and 23.1 MHz (ff_hot) | 10 MHz GBW in the plan (listed) | all | `ota1_loop` |
| OTA1 DC gain over +/- 0.5 V | 78.9 / 77.0 / 75.7 dB | 75 dB (own row) | tt / ss_cold / ff_hot | `ota1_loop` |
| OTA2 phase margin, integrating / holding | 67.2 / 63.1 (tt), 67.6 / 62.6 (ss_cold), 68.0 / 64.6 deg (ff_hot) | 60 deg | all | `ota2_loop` |
| OTA1 / OTA2 offset, sigma of 30 samples | 0.45 / 0.46 / 0.43 mV and 0.53 / 0.56 / 0.51 mV | 0.7 / 1.0 mV (own rows) | tt / ss_cold / ff_hot | `ota_offset` |
| Comparator trip point, sigma of 30 samples | 5.8 / 6.1 / 5.6 mV | 10 mV (own row) | all | `comparator_offset` |
| Bias start-up, longest of five starts (1 us, 1 ms and 10 ms ramps, zero-current state, solver's point) | 7.7 / 11.5 / 5.3 us nominal; 7.9 / 12.2 / 5.4 us over 30 samples | 20 us | tt / ss_cold / ff_hot | `startup` |
| Bias start-up, reference supply current and worst deviation of the final state, 30 samples | 84 to 96 uA, 48 to 57 uA, 172 to 189 uA; 0.0012 / 0.0032 / 0.0005 % | 20 uA, 0.1 % (own rows) | tt / ss_cold / ff_hot | `startup` |
| Largest trim step, rise to code 0, fall to code 31, at 30 C | 0.19 / 0.19 / 0.18 C, 2.70 / 2.82 / 2.54 C, 2.01 / 2.21 / 1.75 C | 0.2 C, 2.5 C, 2.5 C (own rows, fall listed) | all | extracted front end, `frontend` |
| 30 C reading at code 16 over 30 samples, against the corner's nominal | -0.50 to +0.51 C | 2.0 C (own row) | all | extracted front end, `frontend_mismatch` |
| Leakage of the open array switches out of VBE1 and VBE2 | 0.003 / 0.001 / 0.70 nA | 10 nA (own row) | tt / ss_cold / ff_hot | extracted front end, `leakage` |
| Test mode, known OTA1 offset, K = 20 to 60 against the ideal loop; offset flip | 3 LSB (D - W/2 = +56 and -52 against the model's +52 and -53); -1.000 | 4 LSB; -1.5 to -0.5 (own rows) | tt | `chop` and the ideal loop |
| Inaccuracy after the trim at 30 C, -40 to 125 C, worst of 20 samples, second-order reading | 0.50 C (tt), 0.89 C (ss_cold), 0.55 C (ff_hot) | 3.0 C (stretch 1.5 C) | all | model with noise, `accuracy` |
| The same without mismatch | 0.14 / 0.28 / 0.27 C | 3.0 C (own row) | tt / ss_cold / ff_hot | model with noise, `accuracy` |
| Test-mode residue after the K trim, mean +/- 3 sigma of 30 samples | -1.21 to +1.21 LSB (tt), -1.24 to +1.32 LSB (ss_cold), -2.01 to +1.99 LSB (ff_hot) | 4 LSB | all | model with noise, `offset` |
| Conversions a trim and its time at 1 MHz, 20 samples | 353 to 931 (156 to 444 ms), 360 to 935 (160 to 451 ms), 346 to 900 (149 to 422 ms) | - | tt / ss_cold / ff_hot | model with noise, `accuracy` |
| Resolution at N = 512, estimate from .noise | 0.030 / 0.031 / 0.030 C rms | 0.02 C (stretch, missed) | tt / ss_cold / ff_hot | estimate from .noise of the schematic blocks and extracted front end, `resolution` |
| Controller against its reference, unknown outputs after reset | 0 and 0 | 0 | - | logic, `ctrl` |
| Controller setup and hold slack with 5 % derate, route violations | 290.2 ns, 0.27 ns, 0 | 0 ns, 0 ns, 0 | ss -40 C 1.28 V and ff -40 C 1.95 V | logic, `ctrl_flow` |
| Largest abs(D - mu W) of the ideal loop, N = 128 | 1.18 LSB | - | - | Python ideal loop, `make sweep` |

In reset the integrators short their outputs and tie their inputs to VCMI, so no differential
loop exists there (peak loop gain -18.4 dB or less for OTA1 and -40.0 dB or less for OTA2); the
common-mode margins in reset are 90.9 and 89.0 deg or more.

The whole-circuit conversions take a 50 ns largest step and keep ngspice's trtol of 1. The
choice was made against a reference at reltol = 1e-4 at tt, ss_cold and ff_hot, and a looser
trtol made the comparator decide wrongly in simulation (`doc/transient_settings.rst`). The
comparison was made on the single-sided array and repeated at ss_cold on the two-sided one:
run C's conversion there reads 2989, the code of a scratch reference at reltol = 1e-4, with
D + residue 0.13 LSB off.

## CPU time

Run C, `.ci/run` on a clean clone of version f9e94e0 with an empty HOME on this project's
8-core machine, took 1392 s of wall time and 170.5 CPU minutes (10 230 s of user and system
time, children included, by GNU time). `make signoff` took 1370 s and 10 164 s of it. The
budget is 30 minutes and 200 CPU minutes on 8 cores, so by the same count a two-core machine
needs about 85 minutes, within the 7200 s of a landing. Run D, the same on version 9bae1d3,
which changed documents and plots alone, gave the same figure in every row in 1522 s and
188.8 CPU minutes: its conversions took 410 to 420 s each against 360 to 390 s in run C, so
the margin to the 200 CPU minutes depends on the machine's speed on the day. Run E, the same
on version 20a0c3b (the last change to code: a tidier runner for the supply bench's
conversions and the trim's conversion count, no change of behaviour), gave the same figure in
every row in 1413 s of wall time and 172.1 CPU minutes, SIGNOFF PASS for frontend and SIGNOFF
OPEN for tsense with trim_range_down alone failing, as listed. Run F, the same on version
394f509 (documents and the pending list only changed since run E), took 1239 s of wall time
and 153.4 CPU minutes (9207 s of user and system time by GNU time over the whole `.ci/run`),
with the same verdicts and trim_range_down alone failing.

The table gives each bench's CPU time in run C, all corners and samples together, from the CI's
CPU record (`.ci/cpu_record.py`), which attributes all but 358 s (3.5 %) of GNU time's total
for `make signoff`. A whole-circuit conversion takes 360 to 390 s. The supply bench runs its
three conversions one after the other, so that the first jobs of the sign-off, the three
corners of supply and the five conversions of convert, hold one ngspice run a core; with the
three side by side a CI run on 4bd8d5b put 14 runs on 8 cores, each conversion took 515 to
530 s, and the run took 2003 s and 225 CPU minutes (doc/design_notes.rst, "Sign-off over its
budget after the start-up bench and the noisy trim").

| Configuration | Bench | Runs | CPU (s) |
|---|---|---|---|
| tsense | supply (9 conversions) | 3 | 3353 |
| tsense | convert (5 conversions and the model beside each) | 5 | 1844 |
| tsense | accuracy | 63 | 875 |
| tsense | aggressor (2 conversions) | 1 | 774 |
| tsense | chop (2 conversions) | 1 | 719 |
| tsense | startup | 93 | 487 |
| tsense | comparator_offset | 90 | 394 |
| tsense | offset | 90 | 276 |
| tsense | ctrl_flow | 1 | 178 |
| tsense | ota1_loop | 3 | 163 |
| tsense | ota2_loop | 3 | 139 |
| tsense | ota_offset | 90 | 129 |
| tsense | fault bias_startup_gate_grounded | 93 | 101 |
| tsense | frontend_mismatch | 90 | 70 |
| tsense | frontend | 3 | 45 |
| tsense | fault integ1_delta_unit_missing | 3 | 40 |
| tsense | resolution | 3 | 20 |
| tsense | ratio | 30 | 17 |
| tsense | leakage | 3 | 6 |
| tsense | fault ctrl_chop_late, resistor, ctrl | - | 2 |
| frontend | ratio | 90 | 49 |
| frontend | fault frontend_cascode_to_vbe1 | 90 | 54 |
| frontend | fault frontend_pnp_to_vbe1 | - | 5 |
| - | signoff itself, DRC, extraction, LVS and the rest | - | 64 |
| - | not attributed | - | 358 |

The accuracy and offset benches run the model's trim with M conversions a point (Model and
trim); the K search at N = 512 takes most of it, about 90 model conversions of 512 samples a
point, run in one Icarus process.

## Tools and set-up

The project needs the `signoff` command, which judges every figure against the locked limits
of the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that
every failure is listed in `signoff/pending`. It also needs ngspice 45 with XSPICE and d_cosim,
Icarus Verilog, xschem, Magic, Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`,
GNU make, GNU time (`/usr/bin/time`), Python 3 with pytest, and the sky130A PDK under
`$PDK_ROOT`. The layout picture needs the klayout Python module and the datasheet curves need
matplotlib.

- `make convert` runs one whole-circuit conversion at tt (27, -40 and 125 C) and prints the
  code, the reading (`reading_c`) and its error against the die temperature, and the model's
  code beside it (`code_model`, `model_diff_c`).
- `make test` builds everything and runs the tests. CI (`.ci/run`) runs it and then
  `signoff run` on each configuration in `signoff/`. `make signoff SIGNOFF_CONFIGS=signoff/frontend.toml`
  signs off one configuration.
- CI prints the wall and CPU time (user and system, children included) of each `signoff run`
  and of the whole CI, and where the sign-off's CPU time went: `.ci/cpu_record.py watch
  build/cpu.csv` samples `/proc` every 0.2 s during `make signoff`, and `.ci/cpu_record.py report
  build/cpu.csv` sums the CPU seconds of its processes by configuration and bench, from the run
  folder each works in (`--rst` for an RST table). A process that lives less than the interval,
  and the CPU a process spends after its last sample, are not attributed; the report gives that
  share against GNU time's total: 8 to 9 % in two runs of `signoff/frontend.toml` alone, whose
  ngspice runs take about a second each.

Other targets: `make cells` (xschem netlists into `build/cells`), `make layout` (the front end's
GDS from `layout/frontend.tcl`), `make rtl`, `make ctrl` (controller bench), `make sweep`
(ideal-loop quantization sweep), `make calibration` (front-end fit), `make noise` (the model's
noise from the resolution bench at three corners), `make plots` (the layout
picture, `doc/frontend_layout.png`), `make crossings` (the crossings of the specification's
ranges, outside CI, recorded in `doc/crossings.rst`), `make ksweep` (the model's test-mode offset
against K, `doc/k_sweep.rst`), `make transfer CORNER=tt` (the first integrator's charge-transfer
efficiencies from a run of the analog core, outside CI) and `make datasheet-plots` (20 accuracy
samples of the model at each corner and the datasheet curves drawn from them).

## Notes for users

- The bias resistor's temperature coefficient is lost in ngspice. Every bench that includes
  the bias cell sets `.param xhigh_temp = 27` and, in `.control` before its first analysis,
  `alterparam xhigh_temp = $temp` and `reset`. The cell then scales each res_xhigh_po length by
  the card's own tc1 = -1.47e-3 - 5e-7·rs and tc2 = 2.7e-6 about 25 C, and `resistor` checks
  R(T) against the card. This is the coefficient simulated in every figure here.
- The comparing benches (supply, aggressor) also print `shift_corrected_c`, the shift of the
  readings corrected by the final U1 and U2, as a diagnostic of quantization.
- Both halves of the first integrator's array step in opposite directions in every
  normal-mode sample, so the top plates' common mode does not move and no charge is lost into
  VBE1 and VBE2. In test mode the two VBE units start each sample on the same node, VSSA or
  VBE1 by the fixed pattern 0, 1, 1, 0, so their mismatch cancels within the conversion and
  the K found in test mode cancels only OTA1's offset.
- At 30 C the reading rises 2.5 to 2.8 C from code 16 to code 0 and falls 1.75 to 2.2 C to
  code 31 (schematic bias cell, extracted front end; `frontend` and `frontend_mismatch` in
  run C). The fall is short of the 2.5 C planned, but covers the widest spread of 30 mismatch
  samples (0.51 C).
- Design failures met on the way are in `doc/design_notes.rst`, the design review in
  `doc/design_review.rst`.
