# Design failures

Each entry is a failure met while building bohrix, with its cause and the fix.

## Logic and integration

- **Keywords as names.** `force` and `before` are SystemVerilog keywords, and Icarus reported
  only a syntax error. The forced-bit output is called `forced`, and the testbench uses other
  names.
- **Parameter expressions with a unit suffix.** `{expr}n` in a PWL or pulse source is read by
  ngspice as a separate token and stops the run. Times are written `{(expr) * 1e-9}`.
- **Node names that differ only in case.** ngspice folds case, so a digital node `p1` inside a
  subcircuit is the same net as its port `P1`. XSPICE nodes in the macro carry a `d_` prefix.
- **xschem subcircuit parameters.** Netlisting a top-level schematic with
  `set top_is_subckt 1` writes no parameters on the `.subckt` line. The transmission gate
  therefore has one fixed size, and the core scales it with `m`.

- **FORCE changed inside the amplify phase.** The first whole-converter run never finished a
  calibration: the residue ran to the rail within a few cycles and CALFAIL rose. The logic
  updated FORCE at the rising CLK edge, but the phase generator's P2 ends 2 to 3 ns after that
  edge, so the forced reference was switched in, or out, at the tail of P2. The Cs bottom plates
  swapped references just before the residue was held, and the disturbed summing nodes carried
  the error into the next hold through the OTA's 0.65 pF input capacitance (0.145 V
  differential after a zero input). FORCE and FBIT are now retimed to the falling CLK edge and
  stay still while P2 is high; SAMPLE and CALSHORT were already latched in the phase generator.

- **BUSY low between two calibrations.** A CAL that arrived during a calibration was served
  directly after it, and BUSY fell for one cycle in between. A host that waits for BUSY to fall
  could then send a START, which the synchroniser would deliver after the second calibration
  had begun, so the START would be dropped and no DONE would come (reasoned from the RTL, not
  run). The exact logic bench found the dip, because its
  two-CAL case had to wait for a second result after BUSY had fallen. BUSY now also covers the
  cycle in which a calibration is started, and the bench fails on any BUSY-low cycle before
  both results.

## Bias generator

- **Headroom.** The two-transistor VGS/R reference, with M1 at the current density where its
  VGS barely moves, needed about 1.7 V at the drain of M1, more than 1.62 V. A three-branch loop
  (M1, and M5 with a PMOS diode) fixed it.
- **Second stable state.** The three-branch loop could sit with X and Y near VDD, because M1
  cannot sink the current of a PMOS pushed into triode. Degenerating M5 with 49 kΩ caps the loop
  current, and a forced-latch start now recovers at every corner.
- **Oscillation.** The loop's bandwidth sat far above the 20 MHz poles at Y and at the PMOS gate
  line. 2 pF at X makes that pole dominant.
- **Hot, slow and low supply.** At ss, 1.62 V and 105 °C, M1 needs 1.22 V of VGS, which leaves
  M4 only 0.4 V against a saturation voltage of 0.35 V. M3's drain sat 0.3 V lower, so M3
  out-drove M4, the design point vanished and the loop settled in a high-current state
  (28.7 µA at IOTA, VCMI 0.69 V, start 1.57 µs) that 49 kΩ at M5 no longer capped. The
  startup bench at that crossing found it. R3 is now 120 kΩ, which lifts X to about Y so that
  M3 and M4 see the same drain voltage. A broken-loop sweep then shows one operating point at
  every corner and crossing tried, and IOTA and VCMI move by about 1.3 % at tt, ss and ff. The
  same crossing with low resistors still gives 15.6 µA in a scratch operating point; that
  crossing is not in the crossed set, and wider mirrors did not help.
- **A planted fault that the mend absorbed.** The first short-bench fault shorted C3, which
  cost the reference loop its margin at tt and ff (41.9° and 39.5°). With R3 at 120 kΩ the same
  slip leaves 58° to 66°, so it is no longer a fault of this design. The planted fault is now R3
  entered as L = 12 (35.8° at ff).
- **Slow wake.** X then slewed from 0 to 0.86 V on 2 pF in 0.69 µs. Half of the capacitor now
  returns to PDB, so the PD edge lifts X, and the wake takes about 0.17 µs.
- **Buffer offset.** The VCMI follower had 8.5 mV of systematic offset from the drain-voltage
  difference in its NMOS mirror and a short input pair. A 12/2 lvt mirror, whose diode node sits
  near VCMI, and a 30/1 pair brought it to 0.5 to 2 mV.
- **VCMI mismatch.** VCMI from a separate PMOS mirror and resistor moved by about 10 mV sigma.
  Tapping the reference resistor directly cut it to about 6.5 mV and saved 5 µA.
- **Sampling switch.** The standard pfet has a threshold of 1.0 to 1.15 V at ss and −40 °C and
  barely conducts at mid-range, so the transmission gate uses lvt devices on both sides.

## Benches

- **Redirection in ngspice's control language.** `<` and `>` inside `let` and `if` are file
  redirections and silently wrote files. The benches compare with `lt` and `gt`.
- **Failed measurements.** A `when` measurement on a band that the current never left failed
  with "out of interval". Settling is measured as one crossing of the error's magnitude.
- **VCMI kicks.** The switched-capacitor load puts 1.6 mV spikes a few ns wide on VCMI, so a
  plain 1 mV band never settles. The startup bench samples VCMI just before each phase ends.

## Comparator and phases

- **PMOS leakage in power-down.** The phase generator drew 4.4 µA in power-down at ff and
  105 °C, because pfet_01v8 at L = 0.15 leaks 116 nA/µm there against 0.42 nA/µm at L = 0.2.
  Every PMOS in the comparator, the phases and the core's logic is now at L = 0.2 or longer,
  and the phases draw 0.13 µA in power-down.
- **Measurements in the bisection loop.** `.meas` results were not visible as vectors inside the
  control loop, so each `if` warned, read false, and the bisection ran to one end. The bench
  measures inside the loop, each result preset to −1.
- **`save` lost on `reset`.** A `save` before `reset` was dropped and every node was saved. The
  bench uses `.save` in the netlist.
- **False failure flag.** A check `voutp < 0` flagged good runs, since the low output sits at
  about −10 µV. The check is against −0.5 V.
- **Offset near the target.** An 8/0.5 input pair with latch devices at L = 0.3 gave 11.3 mV at
  3 sigma. A 16/0.5 pair and L = 0.5 in the latch give 7.8 mV.
- **OTA offset deck and the output common mode.** The first OTA offset deck required the output
  common mode within 0.1 V of VCM and refused 4 of 30 samples at ff, whose outputs sat at 1.02
  to 1.04 V. With the CMFB node tied to the output average at DC, the common mode is 0.945 V at
  ff and spreads by 29 to 36 mV (1 sigma) under mismatch. The deck now asks only that both
  outputs stay inside 0.6 V to 1.2 V, and prints the common mode. Whether the switched CMFB
  shows the same shift in operation was not checked.
- **Stale port list.** A comparator bench run against a phase generator whose port list had
  changed stopped with "Too few parameters for subcircuit type bohrix_phases". The bench was
  updated to the TRK and TRKB ports and every run was repeated.
- **Slow bench.** A 4.25 MHz clock and a 50 ps step took 70 s a corner. A 40 ns clock period
  and a 0.2 ns step take about 20 s.
- **VALID too early.** VALID rose only 30 to 80 ps after the losing output fell. Two more
  inverters give 130 to 260 ps, and the core adds two slow inverters before the reference select.
- **SAMPLE changing near P2.** P2 falls 3.5 to 6.4 ns after CLK rises, so a SAMPLE that changes
  just after CLK rises could cut a runt pulse on SIN or SCM. The phase generator latches SAMPLE
  and CALSHORT while P1 is high.
- **A bias that never starts passed the start-up row.** The start-up bench measured settling
  relative to the final current, so an output carrying only leakage "settled" at the PD edge
  and printed 1 ps. A known-answer test with a dead stand-in found it. The bench prints start
  figures only when the final current is at least half the design current.

## OTA

- **Input pair at VCMI = 0.5 V.** A standard pfet_01v8 pair at ss, 1.62 V and −40 °C puts its
  source at 1.61 V and leaves nothing for the tail, so the pair is pfet_01v8_lvt (W 480, L 0.5).
  The lvt device's mismatch is nearly twice as large, and the OTA offset is 1.14 mV sigma over
  60 samples at tt, 3.4 mV at 3 sigma against the 1.5 mV budget. The comparator at 7.8 mV and
  the OTA at 3.2 × 3.4 mV, with 4 mV of charge injection and 5 mV of settling, use 27.8 mV of
  the 31.6 mV redundancy. A larger pair would add to the 0.65 pF of input capacitance that
  already sets the amplify feedback factor. Not fixed; a VCMI near 0.25 V would allow a
  standard pair at about 0.8 mV sigma.
- **CMFB control node in power-down.** The control node's operating voltage is a bias level
  that cannot be held without current. The control node now drives a small NMOS pair that is
  compared with VCM, the refresh capacitors are reset between VCM and VCM, and in power-down the
  outputs, the control node and the refresh capacitors all sit at VCM, their operating charge.
- **Kick at wake.** Without a clamp, the CM pair's source swinging from VDD to its operating
  level coupled about 0.2 V onto the control node at PD release. The outputs and the control node
  stay clamped to VCM until a small timer, charged from the top-source bias line, releases them
  0.35 to 0.7 µs after PD falls.
- **Power.** The OTA draws 208.5 µA at tt (0.375 mW against its 0.35 mW budget). About 20 µA
  are bias-line currents that make the wake fast enough with IBIAS 30 % low.

## Simulation time

- **The phase generator dominated the converter's transient.** An 8 µs window of the whole
  converter took 91 s of CPU with the first phase generator (148 transistors, L = 2 delay chains,
  a matched complement stage on each of 15 outputs) and 27 s with an event-driven stand-in in its
  place. The whole 92 µs convert run took 25 minutes with a behavioural OTA, past the 20-minute
  budget. The generator was redrawn with 81 transistors: one slow ramp node per phase sets both
  the non-overlap and the early lead, the two unused early-phase complements were dropped, and
  each complement comes from one inverter. A 20 µs run of the block alone went from 131.5 s to
  35.6 s.
- **Slow edges from the delay node.** The first lean draft drove its output inverters straight
  from the slow ramp node, giving 1.0 to 1.4 ns edges and 0.86 ns of P1/P1B skew at tt. A small
  squaring inverter before each driver fixed it.
- **Control latch at ss.** At ss and −40 °C the SAMPLE latch never stored a high, because its
  keeper outdrove the lvt pass gate, which passes a high as a source follower. The keeper NMOS
  is now L = 8 and the pass gate 0.84 µm wide.
- **CMPCLK ahead of P1E.** At ff CMPCLK crossed 10 % 49 ps before P1E did. Widening the P1E and
  P2E pull-downs restored the order with 225 ps to spare.
- **Tolerance against time.** With reltol = 1e-4 the whole-converter run at tt did not finish
  within the bench's 45 minutes. reltol = 1e-3 with the KLU solver took 19.5 minutes of CPU but
  moved the DC error from 2.40 to 3.22 LSB, because its 1 mV node tolerance is three LSB at the
  residue. The benches run at reltol = 3e-4: 2.40 LSB in 29.7 minutes of CPU at tt with the default
  solver, and KLU took 10 % less time than the default on an 8 µs window, so it is on too.
  The phase generator's transistors and edges set the step count; the next saving is there.
- **The extracted core doubled the converter's run time.** The convert run took 68 to 72
  minutes of CPU on the extracted core against 32 on the schematic, and the whole CI run 79
  minutes. A scratch residue run with every extracted wiring capacitor deleted took as long as
  the full extracted netlist, so the time goes to the devices: Magic extracts each finger as a
  device, and the OTA's mirrors, drawn as 28, 16 and 8 units of 2.25 to 6.25 µm, gave 136
  devices. The first lean draft drew them as a few wide fingers of different widths (21 µm
  for the NMOS sinks against a 9 µm diode); the model bins differ across those widths, the
  fold-node currents no longer balanced inside the CMFB's range, and the output common mode
  fell to 0.32 V in a scratch residue run. Each mirror family now uses one finger width: 9 µm
  for every VBN device (the VBT and VBPC branches grew from one unit to four, 10.8 µA each),
  12.5 µm for VBT and 25 µm for VBP, and the cascodes have two fingers. The extracted core has
  256 devices instead of 378, and the residue bench at tt took 10.5 minutes instead of 17.3
  (`signoff sim` runs on 2026-12-21). The loop bench at tt gives 84.3° and 68.0 dB of gain
  against 84.0° and 67.2 dB in the CI run of commit ba1d613. The two wider bias branches draw
  16 µA more; the converter's power at tt went from 0.475 to 0.502 mW.

- **The clock edges set the step count.** In a convert run at tt, 510 of the 548 time points
  of a clock cycle lie within 10 ns of the two clock edges, with steps near 30 ps; the rest of
  the cycle runs at the 10 ns maximum step. The 43 µs power-on calibration takes half of the
  run's points and CPU. Scratch copies with an ideal phase generator, an ideal comparator or no
  pin bridges kept 9,300 to 9,600 accepted points a conversion, so no single block sets the
  step. The ideal phase generator saved about a fifth of the CPU, through its 89 transistors and
  a third fewer rejected steps, which bounds what a redrawn generator could give; it was not
  redrawn.
- **Per-finger devices of the extracted core, again.** Device evaluation is about 70 % of the
  stock ngspice build's transient time, and Magic extracts each finger as a device of its own.
  `make merged` extracts the core and merges parallel fingers into one device with `mult` and
  `m`, keeping every capacitor (scripts/merge_fingers.tcl, which is tested against the separate
  fingers' DC current and 1 GHz admittance). The converter's configuration simulates that
  netlist, and the core's own configuration still signs off on Magic's. The core has 177
  transistors instead of 247, and a convert run at tt took 11.5 instead of 14.0 CPU-minutes
  with the stock build (`signoff sim -j 1` runs of commits 8357a7c and a297296 on 2026-12-21),
  with the same time points and codes. The kit divides its mismatch terms by
  sqrt(l·w·mult), so one draw keeps the fingers' spread (9.4 % against 8.8 % over 400 cells in
  the merge's test, 17.2 % without `mult`), but the mismatch samples are new draws: sample 1's
  untrimmed offset moved from −20.5 to +46.0 LSB, and the DC error at ss and ff moved by about
  0.3 LSB, the scatter between equivalent netlists on codes near a rounding edge.
- **XSPICE devices cut trtol to 1.** `.option xtrtol` from 2 to 7 cut the accepted points of the
  convert run at tt from 192,823 to between 152,833 and 95,366 (6.1 CPU-minutes with the merged
  core and xtrtol = 7). Each moved the +0.33 V code from 3172 to 3171, whose weighted sum sits at
  3171.50, and with it dc_error_lsb from 0.80 to 0.34 LSB and both wake figures by one code.
  Against a reference run at reltol = 1e-4, the held residues of decisions 3 to 6 moved by 110
  to 950 µV, against 40 to 244 µV at the bench's setting, so trtol stays at 1. A 40 ns maximum
  step and device bypass moved the same code (bypass also the gain error) and were dropped.
  A run at reltol = 3e-5 moved the 1 µs wake code against reltol = 1e-4, and two equivalent
  netlists at ss differ by one code, so no tolerance tried settles the codes that lie on a
  rounding edge.
- **The convert run against its CPU budget.** Three attempts (xtrtol, merged fingers, maximum
  step and bypass) took one convert run at tt from 14.0 to 11.5 CPU-minutes with the stock
  build on the machine of these runs, which ran the unchanged deck in 14.0 minutes where the
  CI run of the earlier records took about 45. On that earlier scale the run now takes about
  37 minutes against the 20-minute budget; only xtrtol above 1 would meet it there, and it
  fails the reference comparison above.

## MDAC

- **First-residue bend from the comparator's kick.** The first whole converter missed the DC
  row at tt with 3.217 LSB. Its first residue bent up to 1.9 mV below the chord through the
  +0.02 V and +0.55 V residues, with the bend unchanged at reltol = 1e-5 and with the clock
  period doubled. Fed through ideal unity buffers in a scratch copy, the comparator left a bend
  of 0.12 mV, so the kick was the cause. CMPCLK rose 0.4 ns after φ1e fell, the StrongARM's
  kick moved the OTA outputs by 33 mV and the summing nodes by 12 mV, and φ1 opened 1.1 ns
  later, before the hold loop had recovered. The OTA's 0.65 pF input capacitance then carried
  9.8 mV of differential charge into φ2, in proportion to the comparator's overdrive, which
  gave both the bend and 1.5 % of excess residue gain. The comparator now tracks the OTA
  outputs through switches of its own onto matched 0.3 pF MIM capacitors, and it fires only
  after those switches are open, so its kick lands on the held nodes alone.
- **Held nodes that loaded the hold.** The first isolation used minimum lvt switches
  (0.42 µm) that opened on φ1e. At ss and −40 °C they conduct only some tens of kΩ at
  mid-range, so the 0.3 pF held capacitors were still charging when φ1 closed. The hold loop
  supplied that current through its closed-loop output impedance (about 3 kΩ, a hand estimate), and the held value kept
  about 1e-3 of the step from the previous residue. The residue bench showed this as 1.08 mV of
  scatter at ss, with the inputs in alternating order, and a scratch run without the held
  capacitors settled the hold twice as fast. The switches are now 1 µm wide (about 3 ns with
  the held capacitor at ss) and open two gate delays after φ1 falls. At that point Cs, Cf and
  the summing nodes are already isolated, so the larger switch's charge injection lands where
  nothing is kept. CMPCLK waits two more gate delays.
- **Residue scatter on the extracted core.** The residue bench on the extracted core gave 0.93
  mV at tt, 0.95 mV at ss and 0.96 mV at ff against the core's 0.6 mV row in the CI run of
  commit ba1d613; the schematic gives 0.15, 0.19 and 0.33 mV. Most of it is in the held value,
  which scattered by up to 0.4 mV about its line, partly with the conversion before it. In
  scratch copies of the extracted netlist (first layout), an ideal, fast output common-mode
  control in parallel left the held value as it was, so the common-mode loop's slow recovery is
  not the cause, and deleting every wiring capacitor on the MDAC's nets brought the held value
  within 0.1 mV of the schematic's on the two conversions run. The summing nodes' couplings
  differed between the halves: 9.6 fF more to AVSS on sumn, whose track was longer because the
  common-centroid pair puts its gates outside sump's, and 0.11 fF more from the reference-select
  line rn, whose metal4 spine ran over the input pair; a decision line there moves the held
  value with the last decision (0.16 fF and about 0.18 mV by hand in a later draft). Second
  attempt: the router now gives each analog pair of the mirrored row mirror-image tracks on one
  level (or two levels apart where they overlap), puts switched nets below the analog ones and
  the summing nodes on the top two levels, and keeps switched spines 20 µm clear of the input
  pair. A draft without the top-level rule let the Cs bottom plates' stubs cross the
  summing-node tracks (0.37 fF each, with ±0.6 V from the last decision on them) and gave 1.11
  mV at tt. The summing nodes' couplings now match within 0.2 fF except VCM (1.2 fF) and the
  OTA's CMC node (0.3 fF). The residue bench gives 0.60 mV at tt, 0.53 mV at ss and 0.64 mV at
  ff (`signoff run signoff/bohrix_core.toml` on 2026-12-21, with the lean OTA below), still
  above 0.6 at tt and ff. In scratch copies of this layout at tt, the residue's largest distance
  from a straight line through the sampled inputs is 0.43 mV as extracted, 0.18 mV without any
  wiring capacitor, and 0.36 to 0.42 mV with any one group of the summing nodes' small couplings
  deleted (Ch and Cs/Cf plates, outputs, VCM and CMC, clocks and decision lines), so what is
  left is spread over many couplings and over the summing node's 100 fF of wiring, which keeps
  more of the last residue's summing-node voltage (the OTA's 68 dB leaves 0.2 mV there at full
  scale). The next attempt planned then was the placement: Cs, Cf and Ch beside the input pair
  with each OTA half on its own side, so that the summing-node track would shrink from about 230
  µm to a few tens. Third attempt, before moving any device: a fit of the held value against the
  inputs that came before it (tt, ss and ff residue runs above) left 0.06 to 0.09 mV rms once
  the previous conversion's second residue, which the OTA holds in the sample cycle, was a term
  (computed from the recorded first residue as 1.9 V1 ∓ 0.54 V; 0.38 mV per volt at tt, 0.30 at
  ss, 0.46 at ff), and none of the five other terms tried beside the input (its magnitude and
  square, the previous input, first residue and decision) explained as much alone. The summing
  nodes and the outputs keep charge from that cycle into the first hold, and the first hold is
  the only one whose preceding output is not the value it then holds; in every later step the
  same term scales the held value and joins the radix. In a scratch copy of the extracted
  netlist, ideal switches that short sump to sumn and outp to outn while SIN is high brought the
  bend at tt from 0.60 to 0.09 mV, while deleting the summing nodes' couplings to the fold nodes
  (0.46 mV) or every coupling of the outputs (0.31 mV) did not. The core now has those shorts as
  switches on SIN and on SCM (so calibration's samples get them too), beside the input pair on
  either side of the axis. With standard NMOS devices the output short had, by hand, little
  overdrive at ss (0.9 V from a 1.62 V gate), and the bend there stayed at 0.46 mV; the output
  short is lvt. `signoff run signoff/bohrix_core.toml` on commit 5aeba46 now gives a bend of
  0.084, 0.365 and 0.117 mV at tt, ss and ff (SIGNOFF PASS). What is left at ss is part amplify
  (the first residue bends 0.27 mV from the chord of the held values) and part the same memory
  at 0.18 mV per volt.
- **Radix estimate away from the first residues' chord.** radix_accuracy holds the radix estimate
  within 0.1 % of the chord of the +0.02 V and +0.55 V first residues. First attempt (the CI
  run of commit ba1d613): 0.188, 0.250 and 0.110 % at tt, ss and ff, 0.177 and 0.178 % on the
  mismatch samples. Second attempt, the lean OTA and the symmetric layout: 0.060, 0.276 and
  −0.003 %, samples 0.143 and 0.155 % (`signoff sim` runs of commit 3e71c5e). Third attempt,
  the reset above, which removed the held value's scatter: 0.0758, 0.2296 and 0.0888 %,
  samples 0.1034 and 0.0949 % (`signoff run signoff/bohrix.toml` on commit 5aeba46); the run of
  commit 4d62a6a, with standard devices in the output reset, gave 0.073 and 0.076 % on samples
  whose offsets came out at +15.5 and +2.5 LSB instead of −20.5 and −22.5. The estimate is the
  same table column at ss and ff (1.8960) while the chord falls to 1.8917 at ss. A residue run
  at ss with its waveform written out (outside CI) shows why: the amplify phase settles with a
  time constant of about 17 ns after slewing, and the output still moves 2.3 mV in the 19 ns
  between the bench's read, 15 ns before the clock edge, and P2 falling. That error is in
  proportion to the step from the held value, so by hand the chord read there is about 0.2 %
  below the gain of the residue that Ch captures, which the later steps and the estimate use.
  Fourth attempt: the chord is now read where Ch captures the first residue, at P2E's falling
  crossing, in the residue bench and in the convert deck alike, so that the residue gain has one
  definition, the step gain that calibration sees. The residue bench gives 1.8973, 1.8971 and
  1.8954 at tt, ss and ff against 1.8954, 1.8927 and 1.8940 read 15 ns before the clock edge,
  and prints how far the residue still moves in those 15 ns (1.44, 2.43 and 1.02 mV). The
  convert bench gives radix errors of −0.019, −0.011 and +0.026 % at tt, ss and ff, and −0.020
  and +0.001 % on the samples, against residue gains of 1.8973, 1.8962 and 1.8955 (`signoff
  sim` runs of commit a297296 on 2026-12-21, on the extracted core). Both radix rows are met.
  The OTA was left as it is; whether the 2.4 mV of movement at ss costs SNDR or INL is the
  model's to show.

- **Residue bend at ff with high passives.** Among the crossings that `make crossed` runs
  outside CI, ff at 1.98 V and 105 °C with high resistance and capacitance bends the first
  residue most. It gave 1.59 mV against the core's 0.6 mV row before the outputs were shorted
  in the sample cycle, 1.22 mV after (commit 5aeba46, residue read 15 ns before the clock edge)
  and 0.62 mV once the residue was read where Ch captures it (commit 1d8b005). The residue there
  still moves 5.5 mV in the last 15 ns before capture, against 0.7 to 3.5 mV at the other
  crossings, which points to slower settling at that corner; this was not run down, and the
  row stays in signoff/pending with its 0.62 mV.

## Model

- **Keywords as names, again.** A testbench task called `parameter` and a variable called
  `before` stopped Icarus with bare syntax errors ("Invalid module item"). They are
  `read_parameter` and `previous`.
- **Icarus functions take inputs only.** A Gaussian helper that took its seed as an inout
  argument was refused ("Function arguments must be input ports"), and `$dist_normal` must
  update its seed in place. The model calls `$dist_normal` inline on its own seed variables.
- **Function calls set the model's run time.** The first model took 20.0 s of CPU a run, of
  which the logic and testbench alone took 11.5 s: four function calls a step (noise, cubic,
  limit) cost about a microsecond each over 1.3 million steps. Written inline, a run takes
  14.3 s and gives the same codes.
- **A failed power-on calibration converts nothing.** CALFAIL rises, RADIX keeps column 64, and
  BUSY stays high because RADIX was never loaded, so the logic refuses every START. The model
  bench sets the logic's loaded flag after such a calibration and runs its records with the
  reset column, so that its figures still show the failure (a radix of 2.0 gives 31.3 dB and
  −86 LSB).
- **Noise in a ramp histogram is not INL.** In a scratch sum, an ideal 12-bit quantizer with
  0.68 LSB of input noise gave 0.59 to 0.70 LSB of INL from a code-density histogram at 16 to
  18 hits per code, over three seeds. The model's ramp runs with its noise off, and the ideal
  converter with 0.68 LSB of noise then gives 0.164 LSB, as it does without noise.
- **The held value follows the last bit.** The model's step deck found that every hold after
  the first reads the captured residue with a gain of 0.99865 plus ±0.60 mV with the reference
  bit of that residue (tt), and that the first hold after sampling has a gain of 1.0011. A
  single hold line fitted to the captured residues left 0.58 mV rms. The model has one hold
  line, so the fit takes each amplify transfer to the residue as the next hold reads it, and
  the sample line to the charge as the first hold reads it. What is left is 38 to 155 µV rms
  at the three corners.
- **No .noise with KLU.** ngspice stops with "Noise simulation is not (yet) supported with
  'option KLU'". The noise deck selects the sparse solver after the header.
- **Floating nodes in a static phase.** The summing nodes and the CMFB node have no DC path
  when the switches are held. 1e12 H inductors set them at DC without changing any analysed
  frequency.
- **Stock ngspice outside signoff.** A scratch run without signoff's .spiceinit stopped at ss
  with "Fatal: Pclm ... is not positive" in a bias pfet. Scratch runs use the same settings
  (ng_nomodcheck, ngbehavior=hsa).
- **Crossings of small steps.** The 20 % and 60 % crossings failed ("out of interval") on small
  first holds, whose output jumps past them. They are measured only above 0.3 V.
- **Two chords of the first residue.** The step deck's chord of the first residues captured on
  Ch's bottom plates, over the input as the first hold reads it, came out at 1.9017 at tt,
  0.23 % above the residue bench's 1.8973, which reads its input 15 ns before SAMPLE falls and
  its residue at the outputs. The model's own chord, through its sample, hold and amplify
  lines, gives 1.8970, so the model bench prints that one as chord_gain and names the other
  captured_chord_gain. Where the 0.23 % between the two readings comes from was not run down.

## Logic flow

- **The radix table stopped synthesis.** Yosys reads the 128-way case statement of the table
  as a 14,720-bit ROM, and the flow refused it against its 4,096-bit memory ceiling. The
  ceiling is raised to 16,384 bits in flow/config.mk, so the ROM is mapped to gates.
- **FORCE and FBIT against a 2 ns budget.** They were first required to settle 2 ns after CLK
  falls, and after routing they arrived about 2.5 ns after the fall at the slow corner (−0.51
  ns). A scratch ngspice run of the unloaded phase generator put P2's rise 3.5 ns after CLK's
  fall at the earliest (ff, −40 °C), so the budget is now 3 ns, with 0.26 ns of slack left.
- **Routing time.** At 45 % utilisation the first detailed-route pass left 4,081 violations,
  mostly met1 shorts between the table's gates, and the whole flow took about 31 CPU-minutes.
  35 % utilisation with a placement density of 0.5 still took 27. Cell padding (two sites in
  global placement, one in detailed placement), a density of 0.6 and less met1 capacity in
  global routing brought the first pass to 1,556 violations and the flow to 15 CPU-minutes.
- **Empty reports.** The flow's DRC and antenna reports are empty files when clean, so an
  empty file proves nothing. The bench takes the counts from the route log's last violation
  and antenna lines and fails unless the reports agree.
- **A solid layout picture.** The routed GDS has a marker layer over the whole core that the
  kit's colour file draws solid, so the first picture was one magenta square. The picture
  script hides the marker layers.
