# bohrix datasheet

bohrix is a 12-bit analog-to-digital converter hard macro for SKY130. It converts a 1.2 Vpp
differential input about 0.9 V at up to 250 kS/s from a 4.25 MHz clock and a 1.8 V supply. The
converter is cyclic. One MDAC with a gain near 1.9 resolves one raw bit per clock cycle, and
16 raw bits are weighed and rounded to a 12-bit offset-binary code. Because the radix is below
2, every decision has redundancy, so a comparator offset of a few percent of full scale costs
no accuracy. The radix itself is never trimmed. After power-on, and on request, the macro
measures it by β-expansion self-estimation and weighs the bits with what it measured.

The macro was designed for the multiplexed resistive-bridge channels of a sensor chip, which
powers it down between bursts. Its analog blocks draw about 1 µA in power-down, and it is back
to full accuracy 0.5 µs after PD is released, as long as the temperature and supply have not
moved since the last calibration (see Radix tracking under Known limits).

```
              VINP VINN   VREFP VREFN VCM
                 |    |      |     |    |
   +-------------v----v------v-----v----v-----------------+
   |  TG sampling --> Ch ----> OTA (folded cascode, SC    |
   |                 Cs/Cf      CMFB) ---> StrongARM      |   analog core
   |  bias (PD, start-up)       phase generator           |   (AVDD, AVSS)
   +------------------------^------------------------|----+
                            | SAMPLE CALSHORT FORCE  | comp
                            | FBIT                   v
   +------------------------+-----------------------------+
   |  sequencer, radix table (16 x 128 words), search,    |   logic
   |  RADIX register, encoder                             |   (DVDD, DVSS)
   +------------------------------------------------------+
     CLK RST_N PD START CAL      DOUT DONE BUSY RAW RADIX CALFAIL
```

## Operation

A conversion takes 17 clock cycles. In cycle 0 the input is sampled onto the hold capacitor
Ch. In each of cycles 1 to 16 the OTA holds the last residue, the comparator decides its sign,
and the MDAC forms the next residue

    V(L+1) = β·V(L) − (β − 1)·(2·b(L) − 1)·Vref,    Vref = 0.6 V

with β set by the ratio Cs:Cf = 0.9:1 and the OTA's finite gain. The logic then weighs the raw
bits b(1) to b(16) with the table column k nearest the measured radix,

    x = Σ b(L)·(β(k) − 1)/β(k)^L,    β(k) = 1.84·1.0005^k,    k = 0 to 127,

and DOUT is x rounded to 12 bits and limited to 0 to 4095. The transfer of one step is shown
below for the extracted core at tt, with the ideal lines for β = 1.9. Its points are every step
of the model bench's step deck in the run of commit 92e0b52, drawn by `make plots`.

![Residue transfer](img/residue_transfer.png)

Self-estimation shorts the input to VCM and converts twice, with the first bit forced to 0 and
then to 1. Both raw codes stand for the same input, so the column where their weighted
difference e(k) changes sign is the radix. A binary search over the 128 columns finds it in
seven halvings and keeps the member of the last bracket with the smaller |e(k)|. Four searches
are summed into RADIX, and the reported estimate is 1.84·1.0005^(RADIX/4). If e(0) and e(127)
have the same sign, the search has no root. CALFAIL is then set and RADIX keeps its old value.

## Pins

| pin | direction | description |
|---|---|---|
| AVDD, AVSS | supply | analog supply, 1.62 V to 1.98 V |
| DVDD, DVSS | supply | logic supply; must stay on in power-down, because RADIX is held there |
| VINP, VINN | input | analog input, 0.9 V ± 0.3 V each, 1.2 Vpp differential full scale |
| VREFP, VREFN, VCM | input | references, 1.2 V, 0.6 V and 0.9 V, each decoupled by 21 pF inside the macro |
| CLK | input | 4.25 MHz, 50 % duty cycle |
| RST_N | input | asynchronous reset of the logic, active low, released synchronously |
| PD | input | high powers the analog blocks down and aborts a conversion or a calibration |
| START | input | a rising edge starts a conversion |
| CAL | input | a rising edge requests a calibration |
| DOUT[11:0] | output | offset-binary code, held until the next conversion ends |
| DONE | output | high for one CLK cycle when DOUT is new |
| BUSY | output | high during a conversion or a calibration, and until the first calibration has loaded RADIX |
| RAW[15:0] | output | raw bits of the last conversion, first bit in RAW[15] |
| RADIX[8:0] | output | sum of the four search results; the radix is 1.84·1.0005^(RADIX/4) |
| CALFAIL | output | high when the last calibration found no root and kept RADIX |

PD, START and CAL are synchronised to CLK inside the macro and can change at any time. Every
output changes on a rising CLK edge.

## Timing

| parameter | value | note |
|---|---|---|
| clock | 4.25 MHz | 235.3 ns period |
| conversion | 17 cycles | 250 kS/s |
| START to sampling | 2 to 3 cycles | two-stage synchroniser, then the edge is seen |
| sampling to DONE | 18 cycles | 16 bit cycles and one cycle of encoding |
| START repeat | every 17 cycles | a START seen in the last cycle of a conversion starts the next one directly |
| calibration, from CAL | 184 cycles, 43.2 µs | four searches of 45 cycles, plus the synchroniser |
| power-on calibration, from PD low after reset | 191 cycles, 44.9 µs | includes the 8-cycle wake wait |
| wake from PD | 0.5 µs | a conversion started then is within 2 LSB of the settled code |

The cycle counts follow from the RTL (each search is two 17-cycle conversions and 11 cycles of
search) and were read from an Icarus run of the logic alone, with a START edge a quarter cycle
after a rising CLK edge, in a scratch testbench that is not kept. BUSY stays high after reset
until the power-on calibration has loaded RADIX, and a START is ignored while PD is high or BUSY
is high, except one seen in the last cycle of a conversion. A CAL that arrives while PD is high
is remembered and served eight cycles after PD falls. PD during a calibration aborts it, keeps
RADIX, and leaves the request pending for the next wake. PD during a conversion aborts it
without DONE, and DOUT and RAW keep the last result.

The plot below shows two 5 µs power-downs from the convert bench at tt on the extracted core
(the run of commit 732d20b, drawn by `make plots`). The conversion started 0.5 µs after the
second release gives the settled code.

![Wake from power-down](img/wake.png)

## Performance

Every figure in this table comes from the clean-clone CI run of commit b85d362, which ran
`signoff run` on signoff/bohrix.toml and signoff/bohrix_core.toml with the stock ngspice. The
source column says what was simulated. "Extracted" is Magic's extraction of the drawn core
(capacitance only) with the bias and phase generators as schematics, "schematic" is a block's
xschem netlist, "model" is the real-number model with its parameters from block simulations of
the extracted core at the same corner, and "RTL" and "flow" are the logic in Icarus and in the
OpenROAD flow. Limits in parentheses are stretch goals, which gate nothing.

| parameter | source | limit | tt | ss | ff |
|---|---|---|---|---|---|
| SNDR, −0.5 dBFS at 124.45 kHz | model, ideal sampling | ≥ 58 dB (62) | 64.96 dB | 63.24 dB | 63.08 dB |
| INL, untrimmed | model | ±3 LSB | −0.41 LSB | 1.67 LSB | −0.78 LSB |
| input-referred noise, estimate from .noise | model | | 205 µV | 162 µV | 253 µV |
| DC error against the endpoint line, five levels | extracted | ≤ 3 LSB | 0.80 LSB | 0.84 LSB | 0.89 LSB |
| same, two mismatch samples at tt | extracted | ≤ 3 LSB | 0.82 and 0.34 LSB | | |
| offset, untrimmed | extracted | | −1.5 LSB | −0.5 LSB | −2.0 LSB |
| gain error, untrimmed | extracted | | −0.15 % | −0.15 % | −0.23 % |
| radix estimate | extracted | 1.84 to 1.96 | 1.8970 | 1.8960 | 1.8960 |
| radix estimate against the measured residue gain | extracted | ±0.1 % | −0.021 % | +0.010 % | +0.026 % |
| same, two mismatch samples at tt | extracted | ±0.1 % | +0.007 and −0.001 % | | |
| radix estimate of the model | model | 1.84 to 1.96 | 1.8970 | 1.8951 | 1.8953 |
| model radix against the transistors' | model, extracted | ±0.1 % | 0.000 % | 0.050 % | 0.037 % |
| solver's worked example (01110, 10001) | model | 1.722 | 1.7221 | | |
| code 1 µs after PD release, from the settled code | extracted | ±2 LSB | −1 LSB | 0 LSB | 0 LSB |
| code 0.5 µs after PD release | extracted | (±2 LSB) | 0 LSB | 0 LSB | 0 LSB |
| analog active power | extracted | ≤ 1.0 mW at tt | 0.503 mW | | |
| analog power-down current | extracted | ≤ 5 µA | 0.95 µA | 0.85 µA | 1.27 µA |
| first-residue gain of the core | extracted | 1.84 to 1.96 | 1.8973 | 1.8971 | 1.8954 |
| comparator offset, 30 samples at tt | schematic | ±15 mV at 3σ | −5.9 to +5.8 mV | | |
| OTA loop phase margin | schematic | ≥ 60° | 84.3° | 90.9° | 81.4° |
| CMFB loop phase margin | schematic | ≥ 45° | 89.4° | 90.3° | 89.9° |
| VCMI buffer phase margin | schematic | ≥ 45° | 90.0° | 90.1° | 90.0° |
| bias reference loop phase margin | schematic | ≥ 45° | 72.5° | 74.9° | 71.3° |
| bias start-up | schematic | ≤ 1 µs | 0.31 µs | 0.42 µs | 0.26 µs |
| logic testbench and reset test, failures and unknown outputs | RTL | 0 | 0 and 0 | | |
| routed logic, violations | flow | 0 | 0 | | |
| setup and hold slack at the slow corner, 5 % derate | flow | ≥ 0 | 0.245 ns and 0.333 ns | | |
| setup and hold slack at the fast corner, 5 % derate | flow | ≥ 0 | 1.711 ns and 0.128 ns | | |

The project adds rows of its own to these, and they are met in the same run.

| parameter | source | limit | tt | ss | ff |
|---|---|---|---|---|---|
| residue bend from the chord of its held values | extracted | ≤ 0.6 mV | 0.081 mV | 0.293 mV | 0.101 mV |
| bit-0 against bit-1 chord | extracted | ±0.1 % | −0.006 % | −0.004 % | −0.003 % |
| first decisions of the wrong sign | extracted | 0 | 0 | 0 | 0 |
| sampling switch on-resistance, 0.6 V to 1.2 V | schematic | ≤ 2 kΩ | 593 Ω | 1762 Ω | 293 Ω |
| comparator decision at 1 mV | schematic | ≤ 5 ns | 1.23 ns | 2.01 ns | 0.89 ns |
| comparator's isolation switches open before CMPCLK rises, NMOS and PMOS | schematic | ≥ 0 ns | 0.27, 0.32 ns | 0.42, 0.48 ns | 0.20, 0.24 ns |
| START every 17 cycles, PD abort | RTL | 0 failures | 0 and 0 | | |

The slow flow corner is the library's ss at 100 °C and 1.60 V, and the fast one is ff at −40 °C
and 1.95 V. The nine crossings of the supply, temperature and passive ranges that the three
corners do not reach are run by `make crossed` outside CI, and doc/results/crossed.md holds
their record (commits fdb1f2a and 1d8b005). There the residue bend reaches 0.62 mV at ff with
high passives against the 0.6 mV row, and the converter at ss, 1.62 V and 105 °C meets every row
it reads (DC error 0.96 LSB, radix estimate −0.017 % from the residue gain).

## Operating conditions

| parameter | min | typical | max |
|---|---|---|---|
| AVDD, DVDD | 1.62 V | 1.8 V | 1.98 V |
| junction temperature | −40 °C | 27 °C | 105 °C |
| clock frequency | | 4.25 MHz | 4.25 MHz |
| input common mode | | 0.9 V | |
| input, each side | 0.6 V | | 1.2 V |
| reference source impedance (as simulated) | | 100 Ω | |
| signal source (as simulated) | | 1 kΩ and 5 pF each side | |

The corners simulated are tt (1.8 V, 27 °C, typical passives), ss (1.62 V, −40 °C, high
resistance and capacitance) and ff (1.98 V, 105 °C, low resistance and capacitance).

## Power and area

The figures come from the CI run of commit b85d362, as the results above.

| item | value | source |
|---|---|---|
| analog active power at tt | 0.503 mW | extracted core, convert bench |
| analog power-down current | 0.95 µA at tt, 1.27 µA at ff (105 °C) | extracted core, standby bench |
| logic leakage, which stays in power-down | 25 µW at the slow corner (100 °C) | OpenROAD flow |
| analog core area | 87,111 µm² (536 × 163 µm) | layout |
| logic area | 115,406 µm² die (340 × 340 µm), 5,933 cells without fill and tap cells | OpenROAD flow |

![Analog core layout](img/core_layout.png)

![Logic layout](img/logic_layout.png)

## Linearity and spectrum

The model is a real-number description of the MDAC and the comparator that runs around the
macro's own logic. Its gains, offsets, settling and noise come from block simulations of the
extracted core at the same corner. The curves below are from the model at tt in the run of
commit 92e0b52, whose SNDR and INL equal those of the CI run above, and were drawn by `make
plots`. The core's layout picture is drawn from the GDS of commit 5aeba46, whose devices and
layout script later commits left alone, and the logic's from the flow's GDS in the CI run of
commit d7c8905.

![INL](img/inl.png)

![Output spectrum](img/spectrum.png)

## Known limits

**Input beyond full scale.** In the model, inputs of 1.1 to 1.5 times full scale of either sign
give exactly 4095 or 0 at all three corners, with no code folding back (`model` bench of the CI
run of commit b85d362, four conversions at each of ten levels, noise on). The logic clamps the
weighted sum, so the codes saturate as long as the residues stay monotonic. This was not shown
on transistors, because no transistor bench drives the input past full scale, and beyond ±0.6 V
the model extrapolates its cubic fits and limits the OTA outputs to ±1.2 V, a hand estimate of
their swing.

**Noise.** ngspice's devices are silent in a transient, so the noise figures are estimates.
Each step's noise comes from .noise of the core in its sample, hold and amplify configurations,
and the model draws seeded Gaussian noise of that size. The comparator's own noise was not
simulated and is set to zero in the model.

**Sampling near Nyquist.** The model samples its input ideally, so its SNDR leaves out the
input switch's distortion at 124.45 kHz. That distortion is largest at ss, where the switch's
on-resistance is highest (the project rows above), and there the converter's SNDR near Nyquist
lies below the model's figure and below the 62 dB goal. No bench of the macro drives the
transistor front end with a sine near Nyquist.

**Radix tracking.** The radix is measured at power-on and on CAL only. The accuracy figures
hold for a RADIX calibrated at the present temperature and supply. The radix moves with both,
and codes decoded with a RADIX held from −40 °C to 105 °C miss the ±3 LSB DC accuracy limit, so
the host must raise CAL whenever the temperature or supply may have moved since the last
calibration, for example at every wake from PD (a CAL raised while PD is high is served at the
wake). No bench of the macro holds a RADIX across a change of temperature or supply.
Background tracking is not built.

**The model's calibration spread.** With noise on, the model's four searches can land on
different columns (60, 61, 62 and 61 at tt), and their sum sets RADIX. On transistors the
searches agree. The model's radix agrees with the transistors' within 0.05 %.

**Codes on a rounding edge.** The +0.33 V level of the convert bench gives a weighted sum of
3171.50, so equivalent netlists and solver settings move its code between 3171 and 3172. The
DC error figures carry about ±0.5 LSB of this scatter.

**Calibration requests.** A CAL that arrives while PD is high waits for the wake. A START that
arrives while BUSY is high is ignored without any flag, unless it is seen in the last cycle of
a conversion, so the host must wait for BUSY to fall or time its START to that cycle.
A CAL during a calibration is served directly after it, and BUSY stays high through both.

**Logic power.** The logic's switching power was not simulated with the converter's own
activity. The flow's vectorless power report gives 0.33 mW at the slow corner and 0.45 mW at the
fast one, but it toggles every input at a default rate, and most of the logic is the radix
table, whose column changes only during a calibration. The flow bench on commit f36eb74 and the
CI run of commit d7c8905, on nearly the same RTL, gave 0.08 mW and 0.33 mW at the slow corner,
so the figure is not quoted as a result. The leakage, 25 µW at the slow corner (100 °C) in both
runs, does not depend on activity, and it stays while PD is high, because DVDD must stay on to
keep RADIX.
