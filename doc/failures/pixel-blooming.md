# A bright pixel leaked into its bitline through the off access switch

The testbench pixel had no clamp, and acc rested at -0.5 V, the p-well level. Under strong light a photodiode keeps falling until something conducts, and the first thing to conduct was the off access switch of that pixel, which then fed its current from bl into every row read on the column. A DC sweep of the off switch at ss and 85 C, with the gate and p-well at -0.5 V and bl at 0.55 V (plain ngspice with the kit's models), gave these currents from bl into the photodiode:

| Photodiode | -0.65 V | -0.70 V | -0.80 V | -0.90 V | -1.0 V |
|---|---|---|---|---|---|
| Current from bl | 82 pA | 0.36 nA | 7.0 nA | 122 nA | 1.55 uA |

The blooming bench, run on a copy of the old pixel at ss_hot (extracted core), shows the result. With a second pixel at 100 times the full-scale photocurrent (2 uA) on the bitline, its switch carried most of the current, vo stayed at the rail in both samples, and the reset read moved by 1.13 V. Both samples sat at the rail, so the CDS difference alone read only 1.68 mV. For that reason the bench's measurement also fails when the reset reads of the two runs differ by more than 10 mV.

A clamp alone cannot fix this with acc at -0.5 V. The off switch must stay about 0.2 V further off than the clamp, so the clamp would have to hold the photodiode above -0.3 V, while a full-scale signal at low MIM capacitance already reaches -0.40 V.

Fix. Two changes together:

- An anti-blooming nfet (W 2 um, L 0.15 um) in the pixel, with its gate on the p-well and its drain on the array ground. It carries 2 uA with the photodiode at -0.98 V (ss, 85 C), -1.04 V (ss, -20 C), -1.00 V (tt) and -0.95 V (ff, 85 C), using the same DC setup. At -0.40 V it passes under 1 pA even at ff and 85 C, and 5.6 pA at -0.45 V.
- acc rests on an off rail at -1.2 V. At the clamped level the off switch's channel then passes under 0.6 pA at tt, ss and ff_cold, and 9 pA at ff and 85 C. In the kit's model the bl side shows no gate-induced drain leakage from -0.5 to -1.4 V, and the current stays at the simulator's gmin floor of about 1 pA per volt.

A static rail at -1.2 V overstressed the switch. The memory bench read access_stress_v = 2.27 V at tt, because closing the reset switch lifts bl towards the previous row's vo for about 20 ns. bl reaches 0.95 V after a full-scale row and 1.07 V after a clamped row at tt, and 1.24 V after a clamped row at ff_cold. The rail therefore sits at -0.5 V from 20 ns before each row until 200 ns into its reset, while the reset loop holds bl and takes any current from a bright pixel, and at -1.2 V from then until the next row. The memory bench's over-range row is now 100 times full scale, so its photodiode is at the clamp when acc rises. access_stress_v now reads 1.80 V at all five corners (memory bench, extracted core), for the bench's pixel, which is lit after its row's reset. The largest pair is still acc high against the p-well, and the off gate now stands at most 1.75 V from bl.

The blooming bench reads the column's dark rows with the bright pixel on its gate rail and compares them with a second run in which the pixel is dark. With the fix it reads at most 0.016 mV (ss_hot) over the five corners against the 0.6 mV limit, with the bright photodiode held at -0.98 to -1.04 V (extracted core). The clamp's junction adds about 1.8 fF to the photodiode (cpd_ff 15.9 to 17.8 fF at tt in the noise bench). This raises the photodiode term of the read noise from 63.1 to 71.5 e- at tt.

The bench pixel's photodiode is a MIM capacitor. At the clamped level the switch sources are forward-biased by about 0.5 V against the p-well, and at ss and 85 C they pass 0.25 uA of the 2 uA into it (0.46 uA with a 1 um clamp). In a photodiode array those electrons would diffuse towards neighbouring pixels. No bench models that path.
