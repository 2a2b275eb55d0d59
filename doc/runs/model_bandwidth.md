# Read noise against the OTA's bandwidth

Written by `make records` (lepca/records.py) at tt (1.8 V, 27 C). The model sweep is from lepca/model.py on the parameters of the block runs (benches/model) on the extracted lepca_core, with lepca_cds and lepca_buffer from their schematics. The transistor points are the same block runs and the noise estimate (lepca.noise) on copies of that netlist with Cc scaled. The runs are in build/records/make, emptied at the start of each `make records`.

Without CDS the charge frozen on bl when rst opens stays in the sample. A slow amplifier leaves the whole kT/C of bl, the charge of kT (C_in + Cf), where C_in is the bitline with the OTA's input and the reset switch. The block runs give 0.853 pF, the bitline's MIM (0.670 pF) and 183 fF more. A fast amplifier holds bl and leaves about kT Cf, plus its own noise. CDS takes the frozen charge out, so the read noise after CDS follows the sampled noise of the amplifier and the photodiode instead.

At 27 C the two levels are:

| kT (C_in + Cf) (e-) | kT Cf (e-) |
|---|---|
| 375.4 | 57.1 |

## Model

The unity-gain frequency of every phase's amplifier (reset, reset sample, signal sample, transfer) is scaled by one factor and nothing else is changed: DC gain, second pole, slew rate, noise densities and the capacitances keep their block-run values. GBW is the reset-sample amplifier's, 161.8 MHz at the design, and its second pole stays at 684 MHz for every GBW.

| GBW (MHz) | read noise, CDS (e-) | read noise, no CDS (e-) | frozen reset charge (e-) | switch share (e-) | amplifier share (e-) |
|---|---|---|---|---|---|
| 0.003 | 73.1 | 392.4 | 384.7 | 375.4 | 84.0 |
| 0.005096 | 73.1 | 392.6 | 384.8 | 375.4 | 84.7 |
| 0.008657 | 73.1 | 392.9 | 385.0 | 375.4 | 85.5 |
| 0.01471 | 73.1 | 393.2 | 385.2 | 375.4 | 86.3 |
| 0.02498 | 73.1 | 393.6 | 385.4 | 375.4 | 87.2 |
| 0.04243 | 73.1 | 393.9 | 385.6 | 375.4 | 88.2 |
| 0.07208 | 73.1 | 394.3 | 385.9 | 375.4 | 89.3 |
| 0.1225 | 73.1 | 394.8 | 386.2 | 375.4 | 90.6 |
| 0.208 | 73.2 | 395.3 | 386.6 | 375.4 | 92.2 |
| 0.3533 | 73.2 | 396.0 | 387.0 | 375.4 | 94.1 |
| 0.6002 | 73.2 | 396.8 | 387.7 | 375.4 | 96.6 |
| 1.02 | 73.3 | 398.0 | 388.6 | 375.5 | 100.1 |
| 1.732 | 73.5 | 399.5 | 389.9 | 375.6 | 104.9 |
| 2.942 | 74.1 | 401.9 | 392.0 | 375.7 | 111.9 |
| 4.998 | 75.4 | 405.4 | 395.3 | 375.9 | 122.2 |
| 8.49 | 78.3 | 411.0 | 400.5 | 376.3 | 137.3 |
| 14.42 | 83.7 | 420.0 | 409.1 | 376.9 | 159.2 |
| 24.5 | 91.9 | 434.5 | 423.2 | 378.0 | 190.3 |
| 41.62 | 102.5 | 457.8 | 446.1 | 379.8 | 234.0 |
| 70.7 | 114.9 | 495.4 | 483.3 | 383.1 | 294.7 |
| 120.1 | 130.2 | 555.4 | 542.9 | 388.7 | 379.0 |
| 204 | 150.1 | 651.0 | 638.3 | 399.0 | 498.2 |
| 346.5 | 176.8 | 806.1 | 793.3 | 418.5 | 673.9 |
| 588.7 | 212.6 | 1076.2 | 1063.7 | 459.6 | 959.3 |
| 1000 | 259.4 | 1665.0 | 1653.9 | 571.6 | 1552.0 |

At 3 kHz the switch's share of the frozen charge is 375 e-, against 375 e- for kT (C_in + Cf), and the amplifier's share is 84 e-.

## Transistors

Cc is drawn as two MIM halves of 29.6 x 14.8 um between comp and vo (1.78 pF together). In a copy of the run's extracted netlist each half is repeated in parallel, so Cc is scaled by exactly the factor. The block runs and the noise estimate then run on the copy. GBW is the reset-sample amplifier's from those block runs. "Model" is the model on its own block runs, "model sweep" the nominal model above at the same GBW, and "estimate" is lepca.noise on the same netlist, all after CDS.

| Cc factor | GBW (MHz) | model (e-) | model sweep (e-) | estimate (e-) | model against estimate (%) |
|---|---|---|---|---|---|
| 1 | 161.82 | 140.7 | 140.7 | 137.7 | +2.2 |
| 2 | 83.13 | 120.5 | 119.2 | 116.7 | +3.3 |
| 4 | 42.15 | 104.8 | 102.8 | 100.6 | +4.1 |

The nominal point (Cc x1) repeats the model bench: its model and estimate read noise (140.67 and 137.67 e-) are the ones that `signoff sim signoff/lepca.toml model --corner tt --out OUT -j 1` printed in build/records/make/model_tt/spec/model/tt/command.log, within 0.1%.

## Not run

- The transistors were run with Cc x1, x2 and x4 only. The slow limit and every GBW above the design's are the model's alone.
- The noise estimate gives the read noise after CDS. The columns without CDS and the frozen charge have no transistor figure.
- Other corners, supplies and temperatures, and mismatch samples, were not run.
