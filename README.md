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

The transistor benches run the logic through ngspice's d_cosim with Icarus Verilog; it enters
the analog through XSPICE bridges with set delays and transistor drivers.

The core is drawn: the OTA, the comparator, the switches, the reference select and the MIM
capacitors, with both input pairs common-centroid and the two halves mirrored about one axis.
Every bench that instantiates the core simulates its extracted netlist (capacitance only), and
the bias generator and the phase generator stay schematics. The picture below is drawn by
scripts/core_layout_png.py from the GDS that `make layout` writes.

![bohrix_core layout](doc/img/core_layout.png)

## Set-up

The project needs the machine's EDA tools: ngspice 45 with d_cosim and Icarus Verilog 13
(ngspice's `ivlng` bridge), xschem, Magic, Tcl, and the sky130A kit under `$PDK_ROOT`. It also needs
**signoff**, the sign-off command installed on this machine, which judges every figure against
the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list, signoff/pending.

    make typical    # the whole converter on transistors at tt: wake, calibrate, five DC levels, two wakes
    make test       # build from source, the project's tests, signoff run on each configuration

`make core` draws the core and runs `signoff run signoff/bohrix_core.toml` (DRC, LVS,
extraction and the residue bench on the extracted core at every corner). `make corners` runs
the convert bench at every corner and on the mismatch samples and records the result in
doc/results/corners.md. `make crossed` runs the short benches at the crossings of the
specification's ranges that the locked corners do not reach (crossed/bohrix_crossed.toml), and
the convert bench at one of them, and records them in doc/results/crossed.md. `make logic` runs
the logic testbench alone, and `make picture` redraws doc/img/core_layout.png.

## Results

Converter and core figures are simulated with the extracted core (capacitance only) and the
bias and phase generators as schematics; nothing comes from the model, which is not built yet.
Every row comes from `signoff run signoff/bohrix.toml` and `signoff run signoff/bohrix_core.toml`
on commit 5aeba46 (2026-12-21, the core with its summing-node and output reset), run in the
work tree; the clean-clone CI run of commit 015201e, with the same circuit, printed the same
figures. signoff/pending lists every row that is not
met. The locked limits are in signoff/bohrix.limits.toml and signoff/bohrix_core.limits.toml.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| DC error against the endpoint line (convert.dc_error_lsb) | ≤ 3 LSB | 0.80 | 0.96 | 0.55 | met |
| same, two mismatch samples at tt | ≤ 3 LSB | 0.33, 0.34 | | | met |
| radix estimate (convert.radix) | 1.84 to 1.96 | 1.8970 | 1.8960 | 1.8960 | met |
| radix against the measured residue gain (convert.radix_error_pct) | ±0.1 % | 0.076 (samples 0.103, 0.095) | 0.230 | 0.089 | unmet at ss and on sample 1, in signoff/pending |
| wake 1 µs and 0.5 µs after PD release | ±2 LSB | −1, 0 | 0, 0 | 0, 0 | met |
| analog active power (convert.power_mw) | ≤ 1.0 mW at tt | 0.503 | 0.400 | 0.622 | met |
| untrimmed offset and gain error, reported | | −1.5 LSB, −0.15 % | −1.0 LSB, −0.12 % | −1.5 LSB, −0.26 % | |
| core residue gain (residue.gain, locked core row) | 1.84 to 1.96 | 1.8954 | 1.8927 | 1.8940 | met |
| residue bend (residue.bend_mv, project row) | ≤ 0.6 mV | 0.084 | 0.365 | 0.117 | met |
| bit-0 against bit-1 chord (residue.chord_mismatch_pct, project row) | ±0.1 % | −0.008 | −0.010 | −0.011 | met |
| first decisions of the wrong sign (residue.wrong_decisions, project row) | 0 | 0 | 0 | 0 | met |
| OTA loop phase margin (loop.phase_margin_deg) | ≥ 60° | 84.3 | 90.9 | 81.4 | met |
| CMFB loop phase margin (loop.cm_phase_margin_deg) | ≥ 45° | 89.4 | 90.3 | 89.9 | met |
| VCMI buffer phase margin (loop.vcmi_phase_margin_deg) | ≥ 45° | 90.0 | 90.1 | 90.0 | met |
| power-down current (standby.pd_current_ua) | ≤ 5 µA | 0.95 | 0.85 | 1.27 | met |
| comparator offset, 30 samples at tt (comparator.offset_mv) | ±15 mV at 3σ | −5.9 to +5.8 | | | met |
| comparator decision at 1 mV (comparator.decision_ns, project row) | ≤ 5 ns | 1.23 | 2.01 | 0.89 | met |
| bias reference loop phase margin (startup.bias_phase_margin_deg) | ≥ 45° | 72.5 | 74.9 | 71.3 | met |
| bias start-up (startup.start_us) | ≤ 1 µs | 0.31 | 0.42 | 0.26 | met |
| sampling switch on-resistance (tgate.ron_max_ohm, project row) | ≤ 2 kΩ | 593 | 1762 | 293 | met |
| core area (bohrix_core.area_um2) | | 87,111 µm² (536 × 163 µm) | | | |

`signoff run signoff/bohrix_core.toml` on commit 5aeba46 ends SIGNOFF PASS (DRC, LVS, the
residue rows at every corner and the layout fault); the converter's configuration ends
SIGNOFF OPEN through the rows in signoff/pending.

The loop, standby and start-up benches with the lean OTA ran at the nine crossed corners on
commit 3e71c5e, before the reset (`make crossed`, doc/results/crossed.md): OTA margin 81.4° at
least, CMFB 88.7°, VCMI 89.6°, bias loop 66.3°, start-up 0.68 µs at most, standby 1.27 µA at
most. The residue bench ran there again on commit 5aeba46: core gain 1.8797 to 1.8968, no
wrong decision, and a bend of 0.04 to 0.44 mV at eight crossings but 1.22 mV at ff with high
passives, 1.98 V and 105 °C, where the first residue bows from the chord of its held values as
if the OTA's gain fell at the ends of its swing; that miss stands in signoff/pending. The
convert bench at ss, 1.62 V and 105 °C gave 1.35 LSB of DC error and a radix error of 0.194 %
on commit 3e71c5e; with the reset, the same bench at ff with high passives gave 1.40 LSB
and a radix error of 0.448 % (`signoff sim crossed/bohrix_crossed.toml convert --corner
ff_high_rc`, the circuit of commit 015201e, outside CI and not in doc/results/crossed.md). The switch and comparator benches at
the crossings are from the run before the lean OTA, which they do not use. Earlier, the
start-up bench at ss, 1.62 V and 105 °C found the bias reference latched in a high-current
state, mended with R3 at 120 kΩ (doc/failures.md). signoff labels the converter and core rows
"on the schematic" because the bias and phase generators in their benches stay schematics;
the core in them is the extracted netlist.

Before the reset, the `signoff sim` and `signoff run` runs of commit 3e71c5e gave a DC error
of 0.47, 1.76 and 1.24 LSB at tt, ss and ff (0.40 and 1.40 on the samples), radix errors of
0.060, 0.276 and −0.003 % (0.143 and 0.155 % on the samples) and a residue bend of 0.60, 0.53
and 0.64 mV; the CI run
of commit ba1d613, before the lean OTA and the symmetric layout, gave a bend of 0.93, 0.95 and
0.96 mV. On the schematic core the residue bench gave a bend of 0.15, 0.19 and 0.33 mV before
the reset, and 0.07 mV at tt with it (a scratch run). What the extraction added to the
summing nodes, what was changed, and why the radix row still misses at ss are in
doc/failures.md. The redundancy split (OTA and comparator offsets at every corner) is in
doc/design_review.rst. The logic rows (testbench, reset, back-to-back STARTs, PD abort) print
0 failures. SNDR, INL, the solver example, the model's radix and the logic's OpenROAD flow
have no figure yet, because the model and the flow are not built.

The plots doc/img/residue.png and doc/img/wake.png were drawn by `scripts/plots.gp` from a
convert run of the first converter on 2026-12-20 (schematic, before the comparator's switches),
and doc/img/core_layout.png by scripts/core_layout_png.py from the GDS of commit 5aeba46.

## Run time

With the lean OTA, one convert run at tt on the extracted core took 46.5 minutes of CPU
(`signoff sim` on 2026-12-21, commit 3e71c5e), against 68 minutes before and 32 for the
schematic core; the extracted core has 256 devices instead of 378, and the residue bench at tt
takes 10.5 minutes instead of 17. The convert bench's time-out stays at 110 minutes. CI runs
both sign-off configurations at once. The clean-clone run of `bash .ci/run` for commit c5f48d7,
before the lean OTA, took 79 minutes of wall time and 424 CPU-minutes on 8 cores, past the
60-minute target, and the run for commit ba1d613 about 85 minutes with other runs on the
machine. The clean-clone run for commit 316b9ce, with the lean OTA, took 55.8 minutes of wall
time and 292 CPU-minutes (84 passed, 0 failed, both configurations SIGNOFF OPEN), under the
60-minute target; niced crossed-corner simulations shared the machine for its first 27
minutes.
