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
OTA or the summing nodes. In the second phase Cf closes the loop, Cs switches to VREFP or VREFN by the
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

The figures below come from `signoff sim` runs on 2026-12-21, one bench at one corner, with the
circuit of commit bf8376e except where a row says otherwise. Converter and core figures are
simulated with the extracted core (capacitance only) and the bias and phase generators as
schematics; nothing comes from the model, which is not built yet. The convert and residue runs
were made with the bias generator's R3 at 49 kΩ, before the mend for ss at 1.62 V and 105 °C
moved IOTA and VCMI by about 1.3 % at the three corners; the start-up, loop, standby and
comparator figures were made after it. The CI run of the same commit is the reference, and
signoff/pending lists every row that is not met. The locked limits are in
signoff/bohrix.limits.toml and signoff/bohrix_core.limits.toml.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| DC error against the endpoint line (convert.dc_error_lsb) ¹ | ≤ 3 LSB | 1.89 | 1.46 | 1.40 | met |
| same, two mismatch samples at tt ¹ | ≤ 3 LSB | 2.00, 2.37 | | | met |
| radix estimate (convert.radix) ¹ | 1.84 to 1.96 | 1.8960 | 1.8955 | 1.8951 | met |
| radix against the measured residue gain (convert.radix_error_pct) ¹ | ±0.1 % | 0.188 (samples 0.177, 0.178) | 0.250 | 0.110 | unmet, in signoff/pending |
| wake 1 µs and 0.5 µs after PD release ¹ | ±2 LSB | −1, 1 | −2, −2 | −2, −1 | met |
| analog active power (convert.power_mw) ¹ | ≤ 1.0 mW at tt | 0.475 | 0.377 | 0.587 | met |
| untrimmed offset and gain error, reported ¹ | | −6.0 LSB, −0.23 % | −4.5 LSB, −0.20 % | −5.0 LSB, −0.34 % | |
| core residue gain (residue.gain, locked core row) ¹ | 1.84 to 1.96 | 1.8954 | 1.8912 | 1.8941 | met |
| residue bend (residue.bend_mv, project row) ¹ | ≤ 0.6 mV | 0.93 | 0.95 | 0.96 | unmet, in signoff/pending |
| bit-0 against bit-1 chord (residue.chord_mismatch_pct, project row) ¹ | ±0.1 % | −0.025 | 0.070 | −0.004 | met |
| first decisions of the wrong sign (residue.wrong_decisions, project row) ¹ | 0 | 0 | 0 | 0 | met |
| comparator offset, 30 samples at tt (comparator.offset_mv) | ±15 mV at 3σ | −5.9 to +5.8 | | | met |
| comparator decision at 1 mV (comparator.decision_ns, project row) | ≤ 5 ns | 1.23 | 2.01 | 0.89 | met |
| power-down current (standby.pd_current_ua) | ≤ 5 µA | 0.95 | 0.85 | 1.27 | met |
| OTA loop phase margin (loop.phase_margin_deg) | ≥ 60° | 84.0 | 90.5 | 81.3 | met |
| CMFB loop phase margin (loop.cm_phase_margin_deg) | ≥ 45° | 88.8 | 89.6 | 89.4 | met |
| VCMI buffer phase margin (loop.vcmi_phase_margin_deg) | ≥ 45° | 90.0 | 90.1 | 90.0 | met |
| bias reference loop phase margin (startup.bias_phase_margin_deg) | ≥ 45° | 72.5 | 74.9 | 71.3 | met |
| bias start-up (startup.start_us) | ≤ 1 µs | 0.31 | 0.42 | 0.26 | met |
| sampling switch on-resistance (tgate.ron_max_ohm, project row) | ≤ 2 kΩ | 593 | 1762 | 293 | met |
| core area (bohrix_core.area_um2) | | 90,813 µm² (556 × 163 µm) | | | |

¹ From the CI run of commit c5f48d7 on a clean clone (2026-12-21), after the bias mend. signoff labels these rows "on the schematic" because the
bias and phase generators in the bench stay schematics; the core in them is the extracted
netlist (1,789 capacitors in the run's cells.spice).

On the schematic core the residue bench gives a bend of 0.15, 0.19 and 0.33 mV at tt, ss and ff
and a gain of 1.897, 1.897 and 1.895, and the convert bench at tt gave 0.60 LSB of DC error
with the first cut of the comparator's switches. The extracted core loses that margin because
its summing nodes carry about 110 fF of wiring (doc/failures.md). The redundancy split
(OTA and comparator offsets at every corner) is in doc/design_review.rst, and the crossed
corners are in doc/results/crossed.md. The logic rows (testbench, reset, back-to-back STARTs,
PD abort) print 0 failures. SNDR, INL, the solver example, the model's radix and the logic's
OpenROAD flow have no figure yet, because the model and the flow are not built.

The crossed-corner record holds the short benches at nine crossings. The start-up, loop,
standby, switch and comparator benches there ran after the bias mend and meet their rows. The
residue bench at the crossings ran before it: at ss, 1.62 V and 105 °C the unmended bias left
the core at a gain of 1.80, which is how the fault was found, and the other crossings give bends
of 0.64 to 1.59 mV. The residue bench after the mend and the convert bench at the worst
crossing have not been run.

The plots doc/img/residue.png and doc/img/wake.png were drawn by `scripts/plots.gp` from a
convert run of the first converter on 2026-12-20 (schematic, before the comparator's switches),
and doc/img/core_layout.png by scripts/core_layout_png.py from the GDS of this commit.

## Run time

One convert run at tt on the extracted core took 68 minutes of CPU (71 minutes of wall time
on a loaded machine), against 32 minutes for the schematic core, so the convert bench's
time-out is now 110 minutes. The residue bench takes about 8.5 minutes of CPU on the
schematic core and 17 on the extracted one. CI runs both sign-off configurations at once. The
clean-clone run of `bash .ci/run` for commit c5f48d7 took 79 minutes of wall time and 424
CPU-minutes on 8 cores, past the 60-minute target; its only failing items outside the pending
list were the radix-accuracy rows and the core configuration's listing of the undrawn bias and
phase generators, both handled in later commits that were not rerun through the whole of CI.
