# Read noise against the feedback capacitor

Written by `make records` (lepca/records.py) at tt (1.8 V, 27 C). The model sweep is from lepca/model.py on the block runs (benches/model) on the extracted lepca_core, with lepca_cds and lepca_buffer from their schematics. The transistor points run the same block runs and the noise estimate on copies of the extracted netlist with the Cf MIM resized. The runs are in build/records/make, emptied at the start of each `make records`.

Cf is a MIM of 2.85 x 2.85 um between bl and vfb (18.0 fF) and the drawn core's stray between the two nets, 20.17 fF in all in the block runs. In the model Cf alone changes, and C_in with the amplifier stay as measured. Charge is referred to the input, so a larger Cf lowers the conversion gain but not the charge of kT/C.

## Model

| Cf (fF) | conversion gain (uV/e-) | noise gain | read noise, CDS (e-) | read noise, no CDS (e-) |
|---|---|---|---|---|
| 10.0 | 16.02 | 86.3 | 117.1 | 600.2 |
| 12.5 | 12.82 | 69.2 | 123.6 | 601.1 |
| 15.0 | 10.68 | 57.8 | 129.6 | 601.9 |
| 17.5 | 9.16 | 49.7 | 135.1 | 602.8 |
| 20.0 | 8.01 | 43.6 | 140.3 | 603.6 |
| 22.5 | 7.12 | 38.9 | 145.3 | 604.4 |
| 25.0 | 6.41 | 35.1 | 150.0 | 605.2 |
| 27.5 | 5.83 | 32.0 | 154.6 | 606.0 |
| 30.0 | 5.34 | 29.4 | 159.1 | 606.8 |
| 32.5 | 4.93 | 27.2 | 163.4 | 607.6 |
| 35.0 | 4.58 | 25.4 | 167.7 | 608.4 |
| 37.5 | 4.27 | 23.7 | 171.8 | 609.2 |
| 40.0 | 4.01 | 22.3 | 175.8 | 610.0 |

## Transistors

The MIM line of Cf in a copy of the extracted netlist is resized. Cf is measured by the block runs (at vfb with the loop open) and by the noise estimate (at vo in the signal sample). "Model" is the model on its own block runs and "model sweep" the nominal model at the block runs' Cf.

| MIM side (um) | Cf, block runs (fF) | Cf, estimate (fF) | model (e-) | model sweep (e-) | estimate (e-) | model against estimate (%) |
|---|---|---|---|---|---|---|
| 2.09 | 12.21 | 12.22 | 123.0 | 122.9 | 119.9 | +2.6 |
| 2.85 | 20.17 | 20.19 | 140.7 | 140.7 | 137.7 | +2.2 |
| 3.97 | 36.12 | 36.14 | 169.4 | 169.5 | 167.2 | +1.4 |

## Not run

- The swing at vo grows as Cf shrinks (75,000 e- on 12 fF is 1 V), so below about 15 fF a full-scale row would take vo from 0.55 V past 1.35 V. Neither the model nor the noise estimate looks at the swing, and no readout or linearity bench was run with another Cf.
- Other corners and mismatch samples were not run.
