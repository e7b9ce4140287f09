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

Every figure below comes from the CI run of `make test` on a clean clone of commit a59fb18
(signoff run of signoff/bohrix.toml, 2026-12-20); the run of commit b225bcc, which added the
pending rows, gave the same figures. They are simulated from the schematic netlists with
estimated wire loads; none comes from an extracted layout or from the model, neither of which
exists yet. The locked limits are in signoff/bohrix.limits.toml.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| DC error against the endpoint line (convert.dc_error_lsb) | ≤ 3 LSB | 3.217 | 1.41 | 1.20 | unmet at tt |
| same, two mismatch samples at tt | ≤ 3 LSB | 3.20, 3.22 | | | unmet |
| radix estimate (convert.radix) | 1.84 to 1.96 | 1.9247 | 1.9201 | 1.9261 | met |
| radix against the measured residue gain (convert.radix_error_pct) | ±0.1 % | −0.0008 | 0.036 | −0.066 | met |
| wake 1 µs after PD release (convert.wake_error_lsb) | ±2 LSB | 0 | 0 | −1 | met |
| wake 0.5 µs after PD release, stretch | ±2 LSB | 0 | 1 | −1 | met |
| analog active power (convert.power_mw) | ≤ 1.0 mW at tt | 0.452 | 0.360 | 0.559 | met |
| untrimmed offset, reported | | −0.5 LSB | 0.5 | 0.5 | |
| untrimmed gain error, reported | | 2.78 % | 2.25 % | 3.05 % | |
| power-down current (standby.pd_current_ua) | ≤ 5 µA | 0.95 | 0.85 | 1.27 | met |
| comparator offset, 30 samples (comparator.offset_mv) | ±15 mV at 3σ | −7.8 | | | met |
| OTA loop phase margin (loop.phase_margin_deg) | ≥ 60° | 84.0 | 90.5 | 81.3 | met |
| CMFB loop phase margin (loop.cm_phase_margin_deg) | ≥ 45° | 88.8 | 89.6 | 89.4 | met |
| bias start-up (startup.start_us) | ≤ 1 µs | 0.17 | 0.24 | 0.21 | met |
| sampling switch on-resistance (tgate.ron_max_ohm, project row) | ≤ 2 kΩ | 593 | 1762 | 293 | met |
| logic testbench failures and reset unknowns | 0 | 0, 0 | | | met |
| back-to-back STARTs and PD abort (project rows) | 0 | 0, 0 | | | met |

SNDR, INL, the solver example, the model's radix and the logic's OpenROAD flow have no figure
yet: the model and the flow are not built. signoff/pending lists every open row with its reason.
The plots in doc/img were drawn by `scripts/plots.gp` from a `signoff sim` convert run at tt
on 2026-12-20 with reltol = 3e-4 and the default solver (DC error 2.40 LSB in that run):
doc/img/residue.png shows the residue steps of two conversions and doc/img/wake.png the two
power-downs and their wake conversions.

## Run time

One convert run at tt took 29.7 minutes of CPU with reltol = 3e-4 and the default solver, and
about 27 minutes with KLU in the CI runs, where the five convert runs (tt, ss, ff and two
mismatch samples) ran side by side. The whole CI run (`bash .ci/run` on a clean clone) took
32 minutes of wall time and 155 CPU-minutes on 8 cores for commit a59fb18, and 30.6 minutes and
148 CPU-minutes for commit b225bcc, which ended `41 passed, 0 failed` with SIGNOFF OPEN.
