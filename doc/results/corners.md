# Convert bench at every corner

Written by scripts/corners.tcl (`make corners`) from `signoff sim signoff/bohrix.toml convert`,
which ran on commit 3dea625 on 2026-12-22 for
15 minutes and exited with status 0.
Figures are from the extracted core, with the bias and phase generator as schematics.

```
convert tt: vdig=1.8, vana=1.8, tsf=5.7178e-05..6.5178e-05, tcap=5.7413e-05..6.5413e-05, pinp=0.91006..1.175, pinn=0.62504..0.89006, vsp=0.91007..1.1751, vsn=0.62505..0.89007, vrp=0.66546..1.1674, vrn=0.66378..1.1675, i_avdd=-0.00027926, i_vrefp=-5.7618e-07, i_vrefn=6.4795e-07, i_vcm=2.2113e-08, dc_error_lsb=0.7971, offset_lsb=-1.499, gain_error_pct=-0.151, radix=1.897, residue_gain=1.8974, radix_error_pct=-0.0212, wake_error_lsb=-1, wake_half_error_lsb=0, power_mw=0.503
convert ss: vdig=1.62, vana=1.62, tsf=5.7178e-05..6.5178e-05, tcap=5.7414e-05..6.5414e-05, pinp=0.90991..1.1748, pinn=0.62481..0.88989, vsp=0.90976..1.1747, vsn=0.62477..0.88973, vrp=0.62281..1.1257, vrn=0.62195..1.1237, i_avdd=-0.00024627, i_vrefp=-7.999e-07, i_vrefn=5.7624e-07, i_vcm=-1.3914e-08, dc_error_lsb=0.8428, offset_lsb=-0.488, gain_error_pct=-0.1507, radix=1.896, residue_gain=1.8958, radix_error_pct=0.0099, wake_error_lsb=0, wake_half_error_lsb=0, power_mw=0.3996
convert ff: vdig=1.98, vana=1.98, tsf=5.7178e-05..6.5178e-05, tcap=5.7413e-05..6.5413e-05, pinp=0.91017..1.1752, pinn=0.62519..0.89017, vsp=0.91019..1.1752, vsn=0.62521..0.89019, vrp=0.71279..1.2168, vrn=0.71364..1.2143, i_avdd=-0.00031403, i_vrefp=-3.3675e-07, i_vrefn=7.4983e-07, i_vcm=6.43e-08, dc_error_lsb=0.8914, offset_lsb=-2.001, gain_error_pct=-0.231, radix=1.896, residue_gain=1.8955, radix_error_pct=0.0262, wake_error_lsb=0, wake_half_error_lsb=0, power_mw=0.6217
convert tt mismatch: vdig=1.8, vana=1.8, tsf=5.7178e-05..6.5178e-05(sigma 4.62e-06), tcap=5.7413e-05..6.5413e-05(sigma 4.62e-06), pinp=0.90997..1.175(sigma 0.153), pinn=0.62497..0.89001(sigma 0.153), vsp=0.90997..1.175(sigma 0.153), vsn=0.62496..0.89001(sigma 0.153), vrp=0.63403..1.1552(sigma 0.291), vrn=0.63785..1.1427(sigma 0.29), i_avdd=-0.00029805..-0.00027571(sigma 1.58e-05), i_vrefp=-6.6551e-07..-6.6265e-07(sigma 2.02e-09), i_vrefn=5.7588e-07..6.1314e-07(sigma 2.63e-08), i_vcm=2.876e-10..5.331e-09(sigma 3.57e-09), dc_error_lsb=0.3354..0.818(sigma 0.341), offset_lsb=-24.499..46(sigma 49.9), gain_error_pct=-0.1508..-0.1243(sigma 0.0187), radix=1.897..1.8979(sigma 0.000671), residue_gain=1.897..1.8978(sigma 0.000554), radix_error_pct=-0.0013..0.0074(sigma 0.00615), wake_error_lsb=0, wake_half_error_lsb=0, power_mw=0.4967..0.5369(sigma 0.0284)
row function_tt, met on the schematic: 0.7971 LSB (at most 3) at tt
row dc_linearity, met on the schematic: 0.8914 LSB (at most 3) at ff; 3 values from 0.7971 to 0.8914
row dc_linearity_mismatch, met on the schematic: 0.818 LSB (at most 3) at tt sample 1; 2 values from 0.3354 to 0.818
row offset_untrimmed, measured on the schematic: -1.499 LSB (no limit) at tt; 3 values from -2.001 to -0.488
row gain_untrimmed, measured on the schematic: -0.151 % (no limit) at tt; 3 values from -0.231 to -0.1507
row radix_accuracy, met on the schematic: 0.0262 % (at least -0.1, at most 0.1) at ff; 3 values from -0.0212 to 0.0262
row radix_accuracy_mismatch, met on the schematic: 0.0074 % (at least -0.1, at most 0.1) at tt sample 1; 2 values from -0.0013 to 0.0074
row wake, met on the schematic: -1 LSB (at least -2, at most 2) at tt; 3 values from -1 to 0
row wake_stretch, met on the schematic: 0 LSB (at least -2, at most 2) at tt; 3 values from 0 to 0
row active_power, met on the schematic: 0.503 mW (at most 1) at tt
row radix_tt, met on the schematic: 1.89697 (at least 1.84, at most 1.96) at tt
row radix_ss, met on the schematic: 1.896022 (at least 1.84, at most 1.96) at ss
row radix_ff, met on the schematic: 1.896022 (at least 1.84, at most 1.96) at ff
Not a sign-off. Schematic of bohrix_bias, bohrix_phases; runs in build/signoff/corners/spec
```
