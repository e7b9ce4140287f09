Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at
the worst corner. Each finding below shows its failing case, how much it hurts, what was changed,
and which test or run now covers it. Findings 10 and 11 come from a second review of the plan
and were checked against the logic built here. Findings 12 to 17 come from a review of the
first whole converter and of its planned repair, and findings 18 to 21 from a review of the
drawn core and of the model's plan. Finding 22 comes from a review of the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An OTA offset Vos enters both the hold and the amplify phase, so the comparator
       threshold seen from the ideal residues moves by (β+1)/(β−1)·Vos = 3.2·Vos. With 5 mV of
       OTA offset the redundancy split was 41 mV against the 31.6 mV that β = 1.9 allows, and a
       behavioural recursion gave 7 to 24 LSB of INL.
     - blocks INL and DC linearity
     - OTA offset 1.5 mV or less at 3 sigma, comparator designed to 12 mV, budget 25.8 mV.
       The 4.2·Vos shift of the residue range is reported as untrimmed offset.
     - ``convert.offset_lsb`` on transistors; ``comparator.offset_mv`` over 30 mismatch samples;
       ``dc_linearity_mismatch``; tests/test_model_cases.tcl runs the model with the OTA offset
       as built (3.4 mV) and the comparator's at its 15 mV limit, of opposite signs in both
       orders (INL 0.81 and −0.76 LSB), and a case beyond the margin that loses codes.
   * - 2
     - Calibration started on a PD edge and summed straight into RADIX. With PD already low at
       reset no calibration ran, a second CAL doubled RADIX, and CAL or PD during a search stored
       a result taken from powered-down analog.
     - blocks DC linearity and radix accuracy
     - Calibration starts on a level (eight cycles after reset release with PD low), BUSY stays
       high until RADIX is first loaded, four searches add in a separate accumulator that is
       copied to RADIX after the fourth, PD aborts a calibration and keeps RADIX, CAL is served
       only after PD is seen low, and a search with no sign change sets CALFAIL.
     - ``logic.failures`` from tests/logic/tb_bohrix_logic.sv: PD low at reset, CAL during PD,
       PD in mid-search, two CALs back to back, an input with no root.
   * - 3
     - Measuring the residue gain as the chord of the +0.33 V and +0.55 V first residues samples
       the OTA where it is most compressed, while calibration averages over the whole range. With
       60/55 dB of gain the estimate sat 0.10 % from that chord.
     - blocks radix accuracy
     - The chord is taken from the +0.02 V and +0.55 V conversions, whose first residues lie near
       −0.5 V and +0.5 V. OTA gain of 63 dB at mid-output and 60 dB at ±0.3 V.
     - ``convert.radix_error_pct`` (scripts/convert_figures.tcl); the loop bench prints the gain
       at mid-output and at ±0.3 V.
   * - 4
     - Wake was measured after 3 µs of power-down. Nodes that PD leaves floating drift to a rail
       over a real 10 ms gap, and a switched-capacitor CMFB that restarts 0.3 V off still has
       80 mV left after six cycles.
     - blocks the wake row, and the bench hid it
     - PD drives every node it turns off to a defined level and holds the CMFB capacitors at
       their operating charge. The convert bench powers down for 5 µs.
     - ``convert.wake_error_lsb`` and ``wake_half_error_lsb`` after 5 µs power-downs; the
       startup bench compares a wake after 5 µs with one from the settled power-down state.
   * - 5
     - ngspice's transient is noiseless, so the four searches agree and the estimate moves in
       whole columns of 0.05 %. With the gain-droop bias the worst case found was 0.076 % of the
       0.1 % row.
     - eats the radix margin
     - The stopping rule is the specification's and stays. The radix budget is written as
       0.025 % + 0.05 % + 0.01 %.
     - ``convert.radix_error_pct``; ``logic.failures`` recovers radices of 1.86, 1.87, 1.88,
       1.90, 1.93 and 1.95 within one column; a model case whose noise makes the four searches
       disagree (columns 59, 61, 62 and 60) and still meets the row.
   * - 6
     - The first noise figure held only the switches' kT/C. With the OTA's noise in both phases
       it is 220 to 280 µV at 105 °C, leaving the 62 dB stretch row 0 to 1 dB.
     - eats the stretch margin
     - Capacitors scaled by 1.5 (Cf 0.75 pF, Cs 0.675 pF, Ch 1.5 pF) with gm near 450 µS.
     - ``model.noise_uv`` (an estimate from .noise) and ``model.sndr_db`` at every corner, and a
       model case with the noise at 105 °C against the 62 dB stretch row. The capacitor sizes
       are in spice/bohrix_core.spice.
   * - 7
     - The comparator's latch drove the Cs references directly. A decision near threshold at ss
       can arrive after φ2 rises, so a Cs bottom plate could swap between VREFP and VREFN inside
       φ2 and short them.
     - eats the settling margin
     - A reference switch closes only while φ2 is high and the comparator's valid output is
       high; valid is delayed by two inverters so that the SR latch has flipped first.
     - ``comparator.decision_ns`` at 1 mV at every corner; the convert bench at ss.
   * - 8
     - CI time left out the comparator's 33 runs and the planted faults' reruns at every corner.
     - eats the CI budget
     - Comparator offset by bisection with alterparam, faults aimed at short benches, the
       layout fault at LVS, ``minutes = 45`` on the convert bench.
     - The CPU time of one convert run and the wall time of the CI run, recorded in the README.
   * - 9
     - The one locked configuration is of kind models, which runs no DRC, LVS or extraction, so a
       drawn core would never be held to them.
     - blocks the drawn-core requirement
     - The core gets its own configuration of kind analog when it is drawn.
     - ``signoff run signoff/bohrix_core.toml`` in CI: DRC, LVS, extraction and the residue
       rows on the extracted core at every corner.
   * - 10
     - START was refused while BUSY was high. A host that raises START every 17 cycles sees its
       second START arrive at the edge that ends cycle 16, so only every second START converts
       (125 kS/s), and waiting for BUSY to fall costs a cycle (236 kS/s).
     - blocks the sample rate
     - A START seen at the edge that ends cycle 16 of a normal conversion starts the next
       conversion's cycle 0 directly.
     - ``logic.back_to_back_failures`` (five STARTs 17 cycles apart give five DONEs 17 cycles
       apart); the convert bench starts its five levels every 17 cycles and its figure script
       fails on a missing DONE or a wider gap.
   * - 11
     - PD during a conversion was undefined. A sequencer that counts on while the analog is off
       marks a corrupt DOUT with DONE at cycle 16, and a START just after the wake is ignored
       because BUSY is still high.
     - corrupts a code after a legal host sequence
     - PD aborts a conversion: the sequencer returns to idle, BUSY falls, no DONE is given, and
       DOUT and RAW keep their values.
     - ``logic.abort_failures`` (PD in cycle 6, released, then START and a correct code).
   * - 12
     - The first residue bent 1.9 mV below the chord of its +0.02 V and +0.55 V residues at
       +0.33 V (3.2 LSB of DC error at tt). CMPCLK rose 0.4 ns after φ1e fell, the kick moved
       the OTA outputs by 33 mV and the summing nodes by 12 mV, and φ1 opened 1.1 ns later, so
       the OTA's 0.65 pF input capacitance carried charge in proportion to the overdrive into φ2.
     - blocks function_tt and DC linearity
     - The comparator tracks the OTA outputs through switches of its own onto held nodes and
       fires only after they open, so its kick never reaches the OTA. Never corrected in the
       decoder.
     - ``residue.bend_mv`` (at most 0.6 mV) and ``residue.gain`` from the core's residue bench at
       every corner, on the extracted core; ``convert.dc_error_lsb`` at every corner and on the
       mismatch samples.
   * - 13
     - The OTA's offset is 3.4 mV at 3 sigma against its 1.5 mV budget, leaving 3.8 mV of the
       31.6 mV redundancy at tt, and the split at ss and ff was not shown.
     - eats the redundancy margin
     - The split is measured at every corner on fixed-seed samples (table below).
     - The split table below; ``dc_linearity_mismatch``.
   * - 14
     - With the comparator isolated, its own kick lands on about 63 fF of input gates, which
       drop by 0.2 to 0.3 V, and 1 fF of imbalance between the two isolated nets costs 3 to 5 mV
       of threshold. A bench that drives the comparator through 200 Ω and 1.4 pF no longer
       measures that circuit.
     - eats the redundancy and settling margins
     - A matched 0.3 pF MIM capacitor on each held node, inside the comparator cell, so the
       comparator bench drives it through its own switches with the phase generator's edges.
     - ``comparator.offset_mv`` over 30 samples and ``comparator.decision_ns`` at 1 mV, through
       the switches.
   * - 15
     - The 10 µm transmission gate as isolation switch injects as much charge as the kick it
       removes, and a half that still conducts when the tail closes brings part of finding 12
       back.
     - may undo finding 12
     - Switches of their own (lvt, 1 µm). They open two gate delays after φ1 falls, when Cs, Cf
       and the summing nodes are already isolated, so their injection lands where nothing is
       kept, and CMPCLK rises two gate delays after that. A first cut of 0.42 µm switches
       opening on φ1e left the held capacitors charging at ss through the end of φ1 (see
       doc/failures.md).
     - ``residue.bend_mv`` at every corner; the edge order printed by the comparator bench.
   * - 16
     - The locked core row passes a broken core: the bent core of finding 12 has residue gains
       of 1.919 to 1.927, both chord inputs take bit 1, so a stuck decision or a dead VREFN path
       goes unseen, and a legal comparator offset can flip the +0.02 V chord input.
     - weakens the core's own sign-off
     - The residue bench forces the first bit through FORCE and FBIT for every input. Project
       rows beside the locked one at every corner: bend at most 0.6 mV, the bit-0 chord within
       0.1 % of the bit-1 chord, and no decision of the wrong sign beyond ±31.6 mV. outp, outn,
       chbp and chbn are labelled in the layout. The bench runs at reltol = 1e-5.
     - ``signoff run signoff/bohrix_core.toml`` at every corner.
   * - 17
     - "Fire the comparator early" names the wrong edge. A kick before φ1e enters the residue
       through Cs and Cf at a gain of 1.9, so a comparator fired 5 ns before φ1e leaves about
       9 mV of residue error.
     - blocks function_tt if that option is taken
     - Not taken. The comparator fires after φ1 has closed and behind its own switches.
     - ``residue.bend_mv`` at every corner.

   * - 18
     - The residue bench read the first residue 15 ns before the clock edge, about 20 ns before
       Ch captures it on P2E's fall. At ss the amplify phase still moved by up to 2.8 mV in
       that time, so residue.gain sat about 0.2 % below the gain that the later steps and the
       estimate use, drove the radix row's miss at ss, and would put a model fed from it two
       to three columns off the transistors.
     - blocks radix accuracy and the model's agreement
     - One definition of the MDAC's gain: the residue is read in the deck at P2E's falling
       crossing, where Ch captures it, in the residue bench, the convert deck (by .meas, no
       longer from the 10 ns grid) and the model's step deck. The residue's movement over the
       last 15 ns before capture is printed. The OTA is unchanged.
     - ``residue.gain`` and ``residue.settle_mv`` at every corner; ``convert.residue_gain``
       beside ``convert.radix``, and ``convert.radix_error_pct`` at every corner and on the
       mismatch samples; the model's ``chord_gain`` and the radix agreement goals.
   * - 19
     - INL taken from single noisy conversions of a ramp counts noise as nonlinearity. An ideal
       12-bit converter with 0.68 LSB of noise gives a median of 3.3 LSB, and a histogram of
       2,048 sine conversions has half a hit per code.
     - gives a wrong figure and fails the INL row
     - INL from code transition levels: a code-density histogram of a ramp at 18 conversions
       per LSB with the model's noise off, against the line through the first and last
       transitions. Noise enters SNDR only.
     - tests/test_model_figures.tcl: an ideal converter with 0.68 LSB of noise gives INL below
       0.2 LSB, a decoding radix 0.1 % off gives about 2 LSB, a worst value picked in both
       orders, missing and garbled records fail.
   * - 20
     - The planned model fault could not move a model row: a radix pushed out of the table only
       raises CALFAIL and keeps RADIX inside 1.84 to 1.96, an unsettled step is only a radix
       change, and a patch to the core's netlist alone never reaches the extracted core that
       the model's decks simulate.
     - the fault goes uncaught
     - The model's decks simulate the extracted core, and the layout script reads its device
       sizes from the core's netlist, so the fault enters Cf at the size of Cs there and
       rebuilds the layout (β near 2.0, no redundancy). The model bench prints every figure
       and calfail when calibration fails.
     - the ``core_cf_at_cs_size`` fault in signoff/bohrix.toml, caught by ``model.sndr_db``
       (28.8 dB at tt in a scratch run of the patched copy).
   * - 21
     - The logic bench accepts RADIX within one column and codes within 2 LSB, so a search or
       an encoder one column off passes it.
     - the logic fault goes uncaught
     - Exact references in the bench: the search's column from a reference search over the
       same table, and DOUT from the rounded weighted sum of RAW.
     - tests/logic/tb_bohrix_logic.sv holds every calibration's RADIX against its own search
       over the table, fed the codes taken from the comparator stream, and every DOUT against
       the rounded sum of RAW's weights, at eight columns from 0 to 127, six radices between them
       and four radices beyond the ends
       (CALFAIL, RADIX kept). The ``logic_search_column_off`` fault (the halving weighs the
       column above the middle) is caught by ``logic.failures``: 19 misses, against 0 in the
       earlier bench. An encoder one column high (81 misses), a halving that stops one step
       early (12) and a bracket moved to one past the middle (13) were run in scratch copies
       with the bench of commit 631c4fa and are caught too.
   * - 22
     - A RADIX held from −40 °C to 105 °C misses ±3 LSB; ideal sampling hides the input
       switch's distortion at ss.
     - misleads the user
     - The datasheet states both.
     - Neither case is a bench here; the datasheet's known limits.

As built, the comparator decides on held copies of the OTA outputs, behind switches that the
phase generator opens after φ1 falls and before CMPCLK rises. Over 30 fixed-seed samples
(seeds 1 to 30) its offset is 5.9 mV at tt, 5.8 mV at ss and 6.0 mV at ff (the larger of
mean ± 3 sigma), inside its 12 mV target. The OTA reaches 3.3 to 3.4 mV against its 1.5 mV
budget, because its input pair must be an lvt device at VCMI = 0.5 V. The OTA offset was read
open loop in the hold phase, with a DC servo on its inputs that holds the outputs equal. The
split of finding 1 at each corner, in mV, as printed by ``tclsh scripts/split.tcl`` on the
schematic netlists:

.. list-table::
   :header-rows: 1

   * - corner
     - OTA 3σ
     - 3.2 × OTA
     - comparator 3σ
     - charge injection
     - settling and kickback
     - sum
     - left of 31.6
   * - tt
     - 3.33
     - 10.66
     - 5.91
     - 4.00
     - 5.00
     - 25.57
     - 6.03
   * - ss
     - 3.27
     - 10.47
     - 5.78
     - 4.00
     - 5.00
     - 25.25
     - 6.35
   * - ff
     - 3.40
     - 10.88
     - 6.01
     - 4.00
     - 5.00
     - 25.89
     - 5.71

Left open by the review: whether the input transmission gates conduct well enough at ss,
1.62 V and −40 °C. The switch bench sweeps the sampling gate from 0.6 V to 1.2 V at every
corner and holds it to 2 kΩ (``tgate.ron_max_ohm``).
