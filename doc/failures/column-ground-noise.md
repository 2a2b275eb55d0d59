# Ground noise above the loop's crossover reached both samples

With the reference hold on agnd and sized for balance, the noise estimate gained its ground term: 20 nV/rtHz, white from 1 kHz to 100 MHz, between the column's vss and the array's ground. The row noise read 29.9 e- at tt against at most 25 e-, and the ground term alone 27.4 e- (noise bench at tt, extracted core, schematic sample-and-hold and buffer).

## Cause

The transfer from the column's vss to either sample was about 0.1 V/V up to 100 kHz, where the loop holds vo against bl and the held input, and rose to 0.9 V/V from 10 MHz on. Above the readout loop's crossover (about 4 MHz) the Miller capacitor ties the driver's gate to vo, so the output stage holds vo against its own source, the column's vss. The CDS weighting passes that band twice over, and 80% of the ground term came from above 10 MHz.

The noise bench first also took vref, vbot, vdd and the bias source against the column's vss rather than the array's ground, unlike every transient bench. That read the whole ground step onto the hold capacitors' bottom plates (31.0 e- at tt) and was corrected before the figures above.

## Fix

- Both sampling gates now see vo through about 5 kOhm of high-resistance poly in lepca_cds (xrs), a pole near 20 MHz with the hold capacitor, so both samples stop following vo's fast movements. The ground term fell to 13.2 e- and the row noise to 16.7 e- at tt, and read noise fell from 139.5 to 132.4 e- at tt, because the OTA's own noise above the pole is filtered as well.
- With the resistor alone, C_R no longer loaded vo at the reset loop's crossover, and the reset margin at ss_cold_lowcap fell from 48.0 to 35.9 deg. A switch on rst (xrs_bypass, W 8) now shorts the resistor during reset, which gave 46.9 deg. Its channel charge at the fall of rst leaves C_R through the resistor long before the reset sample. lepca_cds therefore takes rst.
- The ground step bench still read 0.050 V/V at tt on the extracted core (0.019 V/V on the schematic), because the held input's drawn strays to vss-referenced lines (vss, vbnc, vbn) were about 2 fF more than bl's. A bench-side 4.8 fF from bl to vss turned the figure to -0.065 V/V, and a dummy transistor on bl took it to -0.33 V/V, because the extracted diffusion was far larger than drawn. The hold capacitor made 2.7% larger (l 11.1 to 11.4 um) divides the extra strays down instead: 0.017 V/V at tt, with the bias step at 3.9 mV/uA instead of 1.1 mV/uA.

All runs are `signoff sim signoff/lepca.toml BENCH --corner C` on the extracted core unless named the schematic.
