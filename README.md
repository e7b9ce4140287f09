# bohrix

bohrix is a 12-bit non-binary cyclic ADC hard macro for SKY130. It converts a 1.2 Vpp
differential input at 250 kS/s from a 4.25 MHz clock and a 1.8 V supply, 17 clock cycles a
conversion. Its analog blocks draw about 0.5 mW while converting and about 1 µA in power-down.
One fully differential folded-cascode OTA, one StrongARM comparator and three MIM capacitors per
side resolve one bit per cycle with a radix near 1.9. At power-on the converter measures its own
radix by β-expansion self-estimation (San et al., "A 12-bit 1.25 MS/s Area-Efficient Radix-Value
Self-Estimated Non-Binary Cyclic ADC with Relaxed Requirements on Analog Components", IEICE
Trans. Fundamentals, 2017, section 2.4), so the 0.9:1 capacitor ratio is drawn as a plain area
ratio and the OTA needs only moderate gain. doc/datasheet.md describes the macro as a user sees
it: pins, timing, results, operating conditions and known limits.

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

## Results

Every figure below comes from the clean-clone CI run of commit b85d362 on 2026-12-22 (`bash
.ci/run` with the stock ngspice, `signoff run` on both configurations). "Extracted" rows
simulate Magic's extraction of the drawn core with the bias and phase generators as schematics,
and signoff labels them "on the schematic" because of those two. Model rows come from the model
bench at the same corner, with its parameters from block decks on the extracted core. The
bohrix_core configuration ends SIGNOFF PASS, and the converter's ends SIGNOFF PASS too. The
locked limits are in signoff/bohrix.limits.toml and signoff/bohrix_core.limits.toml, and the
datasheet lists every row.

| row | source | limit | tt | ss | ff |
|---|---|---|---|---|---|
| SNDR near Nyquist (model.sndr_db) | model, ideal sampling | ≥ 58 dB (stretch 62) | 64.96 dB | 63.24 dB | 63.08 dB |
| INL, untrimmed (model.inl_lsb) | model | ±3 LSB | −0.41 LSB | 1.67 LSB | −0.78 LSB |
| DC error against the endpoint line (convert.dc_error_lsb) | extracted | ≤ 3 LSB | 0.80 LSB | 0.84 LSB | 0.89 LSB |
| same, two mismatch samples at tt | extracted | ≤ 3 LSB | 0.82 and 0.34 LSB | | |
| radix against the residue gain (convert.radix_error_pct) | extracted | ±0.1 % | −0.021 % | +0.010 % | +0.026 % |
| same, two mismatch samples at tt | extracted | ±0.1 % | +0.007 and −0.001 % | | |
| model against transistor radix (radix_agreement goals) | both | ±0.1 % | 0.000 % | 0.050 % | 0.037 % |
| code 1 µs and 0.5 µs after PD release | extracted | ±2 LSB | −1, 0 LSB | 0, 0 LSB | 0, 0 LSB |
| analog active power (convert.power_mw) | extracted | ≤ 1.0 mW at tt | 0.503 mW | | |
| power-down current (standby.pd_current_ua) | extracted | ≤ 5 µA | 0.95 µA | 0.85 µA | 1.27 µA |
| logic bench and reset test (logic.failures, logic.reset_unknowns) | RTL | 0 | 0 and 0 | | |
| routed logic: violations, worst setup and hold slack, 5 % derate (flow) | flow | 0, ≥ 0 | 0; 0.245 ns; 0.128 ns | | |

The planted faults are caught in the same run: R3 of the bias reference entered as L = 12 fails
the bias loop's margin, swapped capacitors in the layout fail LVS, Cf entered at the size of Cs
fails the model's SNDR (28.6 to 29.4 dB), and a radix search that weighs the column above the
middle of its bracket fails the logic bench (19 misses against none in the earlier bench). The
one item left on signoff/pending is a project row outside CI: the residue bend at ff with high
passives, 0.62 mV against 0.6 mV (`make crossed` on commit 1d8b005).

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

The pins and their timing are in doc/datasheet.md.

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
| bohrix_logic, routed | OpenROAD flow | flow/ (config.mk, SDC and the script that runs the stock flow) |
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

## The logic

bohrix_logic is synthesisable SystemVerilog (rtl/). Its testbench
(tests/logic/tb_bohrix_logic.sv, run by scripts/logic_bench.tcl in Icarus) wraps the logic
around the model's MDAC set to an ideal MDAC of a known radix. It recovers radices at eight
columns from 0 to 127, at six radices between them and beyond both ends of the table, and holds
every calibration's RADIX against its own search over the table, fed the codes taken from the
comparator stream, and every DOUT against the rounded sum of RAW's weights. It also fails on any
output that is still unknown after reset.

flow/run.tcl runs the stock OpenROAD flow on the logic for sky130hd at the 235 ns clock, with
the slow and fast Liberty corners, a 0.1 ns hold margin and a 5 % derate in
flow/bohrix_logic.sdc. scripts/flow_bench.tcl runs it as signoff's `flow` bench and reads the
route violations, the derate and each corner's worst slack from the routed database with one
corner loaded at a time. The radix table is mapped to gates, so the block is mostly
combinational: 5,933 cells without fill and tap cells (185 of them flip-flops), 44,538 µm² of
cells at 39.5 % utilisation on a 340 × 340 µm die. The picture below is drawn by
scripts/core_layout_png.py from the flow's GDS in the CI run of commit d7c8905.

![bohrix_logic layout](doc/img/logic_layout.png)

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
(codes 01110 and 10001) by bisection of e(β) over 1.5 to 2. Last, it converts four inputs at
each of 1.1 to 1.5 times full scale of both signs and prints the lowest and highest codes there
and any code that folds back from full scale. When calibration finds no root, it still prints
every figure, with calfail = 1.

## Set-up

The project needs the machine's EDA tools: ngspice 45 with d_cosim and Icarus Verilog 13
(ngspice's `ivlng` bridge), xschem, Magic, Tcl, OpenROAD and Yosys with OpenROAD-flow-scripts
under `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. `make plots` also needs gnuplot
(Debian's gnuplot-nox), and `make picture` KLayout's Python module in `$PYTHON_EXE`. It also
needs **signoff**, the sign-off command installed on this machine, which judges every figure
against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending.

    make typical    # the whole converter on transistors at tt: wake, calibrate, five DC levels, two wakes
    make model      # block decks and the real-number model at every corner
    make logic      # logic testbench with its reset test, then the stock OpenROAD flow
    make test       # build from source, the project's tests, signoff run on each configuration

`make core` draws the core and runs `signoff run signoff/bohrix_core.toml` (DRC, LVS,
extraction and the residue bench on the extracted core at every corner). `make corners` runs
the convert bench at every corner and on the mismatch samples and writes what it printed to
doc/results/corners.md. `make crossed` runs the short benches at the crossings of the
specification's ranges that the locked corners do not reach (crossed/bohrix_crossed.toml), and
the convert bench at one of them, and writes doc/results/crossed.md. `make plots` draws the
datasheet's curves from a model run and a convert run (by default those of `make model` and
`make typical` at tt), and `make picture` draws the two layout pictures. Each target prints
its measured run time when it starts.

## Run time

CPU time is counted with the stock ngspice build that CI runs (FARM_NGSPICE=0). The
clean-clone CI run of commit ad34a50 (`git clone . ../ci-check`, then `time FARM_NGSPICE=0
CI=true bash .ci/run` inside it on 2026-12-22, on an 8-core machine) took 33.2 minutes of wall
time and 152.8 CPU-minutes (user 151.4 plus system 1.3), and ended 274 passed, 0 failed, with
SIGNOFF PASS on both configurations. It differs from commit b85d362, whose run the results
above quote, in documents only; its printed SNDR, noise, offset, gain, wake and radix-agreement
figures equal those quoted (other rows were not compared). The run of b85d362 took 31.0 minutes
and 139.6 CPU-minutes, and the run of commit d7c8905 28.4 minutes and 129.9 CPU-minutes.

Each bench's CPU-minutes, from `signoff sim CONFIG BENCH --corner C -j 1` runs with the stock
build on the same machine on 2026-12-21 and 22: convert, model and standby on commits 8357a7c
and 08a0985; residue, comparator, loop, startup and tgate on commit a297296, whose decks and
netlists later commits left alone; the flow on commit f36eb74 (OpenROAD with two threads):

| bench | tt | ss | ff |
|---|---|---|---|
| convert | 11.5 | 12.3 | 10.8 |
| convert, two mismatch samples | 22.3 | | |
| model (decks, fit and model) | 3.4 | 3.5 | 3.3 |
| residue (core configuration, Magic's netlist) | 3.4 | 3.5 | 3.1 |
| comparator (30 samples at tt) | 6.0 | 0.2 | 0.2 |
| standby | 0.23 | 0.23 | 0.23 |
| loop, startup, tgate, all three corners | 0.4, 0.6, 0.1 | | |
| flow (read once) | 15.1 | | |
| logic (read once) | 0.02 | | |

The project's tests take about 4 CPU-minutes, the model's cases 2.3 of them. A convert run
spends half of its time points in the 43 µs power-on calibration, and most of every clock
cycle's points within 10 ns of its two edges. The flow spends 10.7 of its CPU-minutes in
detailed routing. The earlier attempts at the convert run's budget are in doc/failures.md.
