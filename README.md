# bohrix

bohrix is a 12-bit non-binary cyclic ADC hard macro for SKY130. It converts at 250 kS/s from a
4.25 MHz clock and a 1.8 V supply, 17 clock cycles a conversion. One fully differential
folded-cascode OTA, one StrongARM comparator and three MIM capacitors per side resolve one bit
per cycle with a radix near 1.9. At power-on the converter measures its own radix by
β-expansion self-estimation (San et al., "A 12-bit 1.25 MS/s Area-Efficient Radix-Value
Self-Estimated Non-Binary Cyclic ADC with Relaxed Requirements on Analog Components", IEICE
Trans. Fundamentals, 2017, section 2.4), so the 0.9:1 capacitor ratio is drawn as a plain area
ratio and the OTA needs only moderate gain.

```
            VINP/VINN        VREFP VREFN VCM
                |                 |     |
          +-----v-----------------v-----v-------------------------+
          |  sampling TG --> Ch --+                               |
          |                       |   Cs/Cf      +------------+   |
          |                 +-----v------+       |            |   |
          |     VCMI ------>|  OTA (FD,  |--+--->| comparator |---+--> comp
          |                 |  SC CMFB)  |  |    | (StrongARM)|   |
          |                 +------------+  |    +-----+------+   |
          |                   ^   residue   |          | valid    |
          |   bohrix_bias ----+  (hold/amp) +--> Cs reference     |
          |   (IOTA, VCMI)                       select (P2.valid)|
          |   bohrix_phases: P1, P2, P1E, P2E, CMPCLK, TRK, SIN,  |
          |   SHO                                                 |
          +------------------------^------------------------------+
                                   | SAMPLE CALSHORT FORCE FBIT
          +------------------------+------------------------------+
          | bohrix_logic: sequencer, 16 x 128-word radix table,   |
          | binary search, RADIX register, encoder                |
          +-------------------------------------------------------+
             CLK RST_N PD START CAL   DOUT DONE BUSY RAW RADIX CALFAIL
```

## How it converts

A conversion takes 17 cycles of the 4.25 MHz clock. In cycle 0 the hold capacitor Ch samples
the input on its bottom plate. In each of cycles 1 to 16 the OTA first holds the last residue by
flipping Ch around itself while Cs and Cf sample its output. The comparator tracks the OTA
outputs through small switches of its own onto two 0.3 pF capacitors. These switches open just
after the hold phase ends, and the comparator fires behind them, so its kick never reaches the
OTA or the summing nodes. While Ch samples the input, switches short the two summing nodes
and the two outputs, so the first hold keeps little of what the previous conversion left
there. In the second phase Cf closes the loop, Cs switches to VREFP or VREFN by the
decision, and Ch samples the new residue, V(L+1) = β·V(L) − (β − 1)·(2·b(L) − 1)·Vref. The
logic weighs the 16 raw bits with the column of its radix table nearest the estimated radix and
rounds to 12 bits.

At power-on, and on a rising CAL, the logic shorts the input to VCM and converts twice with the
first bit forced to 0 and then to 1. A binary search over 128 radix columns (1.84 to 1.96 in
0.05 % steps) finds where the two codes weigh the same, and four searches add up in RADIX. The
reported radix is 1.84·1.0005^(RADIX/4).

| pin | direction | description |
|---|---|---|
| AVDD, AVSS | supply | analog, 1.62 V to 1.98 V |
| DVDD, DVSS | supply | logic, always on |
| VINP, VINN | input | 0.9 V ± 0.3 V each, 1.2 Vpp differential full scale |
| VREFP, VREFN, VCM | input | 1.2 V, 0.6 V and 0.9 V, 21 pF of decoupling each inside |
| CLK | input | 4.25 MHz, 50 % duty |
| RST_N | input | asynchronous logic reset, low active |
| PD | input | high powers the analog blocks down; aborts a conversion or calibration |
| START | input | a rising edge starts a conversion; one seen in the last cycle of a conversion starts the next directly |
| CAL | input | a rising edge requests a calibration, served 8 cycles after PD is seen low |
| DOUT[11:0] | output | offset-binary code |
| DONE | output | high for one CLK cycle when DOUT is new |
| BUSY | output | high during a calibration or a conversion, and until the first calibration has loaded RADIX |
| RAW[15:0] | output | the last raw code, first bit in RAW[15] |
| RADIX[8:0] | output | sum of the four search results |
| CALFAIL | output | high when the last calibration found no root and kept RADIX |

## Blocks

| block | view | file |
|---|---|---|
| bohrix_tgate | xschem | xschem/bohrix_tgate.sch |
| bohrix_ota | xschem | xschem/bohrix_ota.sch |
| bohrix_comparator | xschem | xschem/bohrix_comparator.sch |
| bohrix_bias | xschem | xschem/bohrix_bias.sch |
| bohrix_phases | xschem | xschem/bohrix_phases.sch |
| bohrix_core | SPICE, layout | spice/bohrix_core.spice, drawn by layout/core.tcl in Magic |
| bohrix | SPICE | spice/bohrix.spice |
| bohrix_logic | SystemVerilog | rtl/ (the radix table rtl/bohrix_table.sv is written by scripts/gen_table.tcl) |
| model | SystemVerilog | model/ (real-number MDAC and comparator around rtl/) |

The transistor benches run the logic through ngspice's d_cosim with Icarus Verilog; it enters
the analog through XSPICE bridges with set delays and transistor drivers.

The core is drawn: the OTA, the comparator, the switches, the reference select and the MIM
capacitors, with both input pairs common-centroid and the two halves mirrored about one axis.
The layout script reads every device size from the core's netlist and the leaf schematics.
The core's own configuration signs off on Magic's extraction (capacitance only). The
converter's benches simulate the same extraction with its parallel fingers merged into one
device each by scripts/merge_fingers.tcl (`make merged`), which keeps every capacitor and cuts
the core from 247 to 177 transistors. The bias generator and the phase generator stay
schematics. The picture below is drawn by scripts/core_layout_png.py from the GDS that
`make layout` writes.

![bohrix_core layout](doc/img/core_layout.png)

## The model

The model is a real-number description of the MDAC and its comparator
(model/bohrix_mdac_model.sv) that runs in Icarus around the converter's own logic, so it
calibrates with the same table, search and encoder as the transistors. Each rising CLK edge
either samples the input or captures a residue through the cubic amplify transfer of the
reference bit that the core applies, and the OTA then holds it. Each falling edge is a
comparator decision on the held value. The first hold after sampling starts from the reset
outputs and slews and settles; every later step's settling is inside the fitted transfer,
because the decks read each residue where Ch captures it, at P2E's fall.

The model bench (`make model`, or `signoff sim signoff/bohrix.toml model`) first simulates the
blocks at the bench's corner, on the extracted core with the bias and phase generators as
schematics. benches/model_step.sp samples ten inputs from ±0.58 V down to ±1.5 mV, the small
ones with their first bit forced to the wrong sign inside the redundancy region, and lets each
convert for six steps. scripts/model_params.tcl fits the sample and hold lines, one cubic
transfer for each bit, the comparator threshold from the closest decisions either way, and the
first hold's slew and settling. benches/model_noise.sp runs .noise of the core in its sample,
hold and amplify configurations, and gives the noise of each step; ngspice's transient is
noiseless, so the model draws seeded Gaussian noise of that size, and noise_uv is an estimate
from .noise. The comparator's own noise is not simulated and is set to zero.

scripts/model_run.tcl then wakes and calibrates the model, converts a coherent sine of 4,096
conversions at 124.45 kHz and −0.5 dBFS with noise, for SNDR from a three-parameter sine fit,
and a ramp of 18 conversions an LSB without noise, for INL from the code transition levels
against the line through the first and last transitions. It also solves the worked example
(codes 01110 and 10001) by bisection of e(β) over 1.5 to 2. When calibration finds no root, it
still prints every figure, with calfail = 1.

## Set-up

The project needs the machine's EDA tools: ngspice 45 with d_cosim and Icarus Verilog 13
(ngspice's `ivlng` bridge), xschem, Magic, Tcl, and the sky130A kit under `$PDK_ROOT`. It also needs
**signoff**, the sign-off command installed on this machine, which judges every figure against
the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list, signoff/pending.

    make typical    # the whole converter on transistors at tt: wake, calibrate, five DC levels, two wakes
    make model      # block decks and the real-number model at every corner
    make test       # build from source, the project's tests, signoff run on each configuration

`make core` draws the core and runs `signoff run signoff/bohrix_core.toml` (DRC, LVS,
extraction and the residue bench on the extracted core at every corner). `make corners` runs
the convert bench at every corner and on the mismatch samples and records the result in
doc/results/corners.md. `make crossed` runs the short benches at the crossings of the
specification's ranges that the locked corners do not reach (crossed/bohrix_crossed.toml), and
the convert bench at one of them, and records them in doc/results/crossed.md. `make logic` runs
the logic testbench alone, and `make picture` redraws doc/img/core_layout.png.

## Results

Every figure below comes from the clean-clone CI run of commit dd5000d on 2026-12-22
(`bash .ci/run` with the stock ngspice, `signoff run` on both configurations). Transistor rows
simulate the extracted core, the converter's with merged fingers and the core's own as Magic
extracts it, with the bias and phase generators as schematics; signoff labels them "on the
schematic" for that reason. Model rows come from the model bench at the same corner. The
bohrix_core configuration ends SIGNOFF PASS. The converter's ends SIGNOFF OPEN, through the
rows of the logic's flow in signoff/pending only. The locked limits are in
signoff/bohrix.limits.toml and signoff/bohrix_core.limits.toml.

| row | source | limit | tt | ss | ff |
|---|---|---|---|---|---|
| SNDR near Nyquist (model.sndr_db) | model | ≥ 58 dB (stretch 62) | 64.96 | 63.24 | 63.08 |
| INL, untrimmed (model.inl_lsb) | model | ±3 LSB | −0.41 | 1.67 | −0.78 |
| solver example (model.example_radix) | model | 1.722 | 1.7221 | | |
| input-referred noise (model.noise_uv), estimate from .noise | model | | 205 µV | 162 µV | 253 µV |
| model radix (model.radix) | model | 1.84 to 1.96 | 1.8970 | 1.8951 | 1.8953 |
| model against transistor radix (radix_agreement goals) | both | ±0.1 % | 0.000 | 0.050 | 0.038 |
| DC error against the endpoint line (convert.dc_error_lsb) | extracted | ≤ 3 LSB | 0.80 | 0.84 | 0.89 |
| same, two mismatch samples at tt | extracted | ≤ 3 LSB | 0.82, 0.34 | | |
| radix estimate (convert.radix) | extracted | 1.84 to 1.96 | 1.8970 | 1.8960 | 1.8960 |
| residue gain at capture (convert.residue_gain) | extracted | | 1.8974 | 1.8958 | 1.8955 |
| radix against the residue gain (convert.radix_error_pct) | extracted | ±0.1 % | −0.021 | 0.010 | 0.026 |
| same, two mismatch samples at tt | extracted | ±0.1 % | 0.007, −0.001 | | |
| wake 1 µs and 0.5 µs after PD release | extracted | ±2 LSB | −1, 0 | 0, 0 | 0, 0 |
| analog active power (convert.power_mw) | extracted | ≤ 1.0 mW at tt | 0.503 | | |
| untrimmed offset and gain error, reported | extracted | | −1.5 LSB, −0.15 % | −0.5 LSB, −0.15 % | −2.0 LSB, −0.23 % |
| core residue gain at capture (residue.gain) | extracted | 1.84 to 1.96 | 1.8973 | 1.8971 | 1.8954 |
| residue movement in the last 15 ns before capture (residue.settle_mv) | extracted | | 1.44 mV | 2.43 mV | 1.02 mV |
| residue bend (residue.bend_mv, project row) | extracted | ≤ 0.6 mV | 0.081 | 0.293 | 0.101 |
| bit-0 against bit-1 chord (residue.chord_mismatch_pct, project row) | extracted | ±0.1 % | −0.006 | −0.004 | −0.003 |
| first decisions of the wrong sign (residue.wrong_decisions, project row) | extracted | 0 | 0 | 0 | 0 |
| OTA loop phase margin (loop.phase_margin_deg) | schematic | ≥ 60° | 84.3 | 90.9 | 81.4 |
| CMFB loop phase margin (loop.cm_phase_margin_deg) | schematic | ≥ 45° | 89.4 | 90.3 | 89.9 |
| VCMI buffer phase margin (loop.vcmi_phase_margin_deg) | schematic | ≥ 45° | 90.0 | 90.1 | 90.0 |
| power-down current (standby.pd_current_ua) | extracted | ≤ 5 µA | 0.95 | 0.85 | 1.27 |
| comparator offset, 30 samples at tt (comparator.offset_mv) | schematic | ±15 mV at 3σ | −5.9 to +5.8 | | |
| comparator decision at 1 mV (comparator.decision_ns, project row) | schematic | ≤ 5 ns | 1.23 | 2.01 | 0.89 |
| bias reference loop phase margin (startup.bias_phase_margin_deg) | schematic | ≥ 45° | 72.5 | 74.9 | 71.3 |
| bias start-up (startup.start_us) | schematic | ≤ 1 µs | 0.31 | 0.42 | 0.26 |
| sampling switch on-resistance (tgate.ron_max_ohm, project row) | schematic | ≤ 2 kΩ | 593 | 1762 | 293 |
| core area (bohrix_core.area_um2) | layout | | 87,111 µm² (536 × 163 µm) | | |

The logic rows (testbench, reset, back-to-back STARTs, PD abort) print 0 failures. The three
planted faults are caught in the same run: R3 of the bias reference entered as L = 12 fails the
bias loop's margin, swapped capacitors in the layout fail LVS, and Cf entered at the size of Cs
fails the model's SNDR (28.6 to 29.4 dB). The logic's OpenROAD flow and the logic fault are not
built, and the residue bend at one crossed corner misses its row (signoff/pending).

The radix rows are met since the residue is read where Ch captures it; the three earlier
attempts, read 15 ns before the clock edge, are in doc/failures.md. The model's noise spreads
its four searches over three columns (60, 61, 62 and 61 at tt; 58, 59, 60 and 59 at ss; 58,
60, 60 and 59 at ff), and their sum lands on the transistors' column 61 at tt and 0.75 to one
column below their column 60 at ff and ss. In the model, the typical case with the OTA's offset
as built (3.4 mV) and the comparator's at its 15 mV limit, of opposite signs, gives INL of 0.81
and −0.76 LSB in either order (tests/test_model_cases.tcl).

The crossed corners (`make crossed`, outside CI) were last run on commit 5aeba46, before the
residue was read at capture; doc/results/crossed.md holds them.

The plots doc/img/residue.png and doc/img/wake.png were drawn by `scripts/plots.gp` from a
convert run of the first converter on 2026-12-20 (schematic, before the comparator's switches),
and doc/img/core_layout.png by scripts/core_layout_png.py from the GDS of commit 5aeba46.

## Run time

CPU time is counted with the stock ngspice build that CI runs (FARM_NGSPICE=0). The
clean-clone CI run of commit dd5000d (`env -u HOME CI=true FARM_NGSPICE=0 bash .ci/run` under
`/usr/bin/time` on 2026-12-22, on an 8-core machine with no other work on it) took 28.2 minutes
of wall time and 135.9 CPU-minutes, and ended 206 passed, 0 failed. The same run on commit
911394c, which changed only the documents and the pending list, printed the same figures in
25.4 minutes of wall time and 122.4 CPU-minutes.

Each bench's CPU-minutes, from `signoff sim CONFIG BENCH --corner C -j 1` runs with the stock
build on the same machine on 2026-12-21 and 22: convert, model and standby on commits 8357a7c and
08a0985, the circuit of dd5000d; residue, comparator, loop, startup and tgate, whose decks and
netlists that change left alone, on commit a297296:

| bench | tt | ss | ff |
|---|---|---|---|
| convert | 11.5 | 12.3 | 10.8 |
| convert, two mismatch samples | 22.3 | | |
| model (decks, fit and model) | 3.4 | 3.5 | 3.3 |
| residue (core configuration, Magic's netlist) | 3.4 | 3.5 | 3.1 |
| comparator (30 samples at tt) | 6.0 | 0.2 | 0.2 |
| standby | 0.23 | 0.23 | 0.23 |
| loop, startup, tgate, all three corners | 0.4, 0.6, 0.1 | | |

The project's tests take about 4 CPU-minutes, the model's cases 2.3 of them. A convert run
spends half of its 192,900 time points in the 43 µs power-on calibration, and most of every
clock cycle's points within 10 ns of its two edges. This machine ran the unchanged convert deck
in 14.0 CPU-minutes, where the CI run of the earlier records, on another machine, took about
45; on that scale the convert run at tt would take about 37 CPU-minutes, over its 20-minute
budget, and CI about 280. What was tried, and what each attempt gained, is in doc/failures.md.
