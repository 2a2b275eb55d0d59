# Read noise and settling against the bitline

Written by `make records` (lepca/records.py) at tt (1.8 V, 27 C). The model sweep is from lepca/model.py on the block runs (benches/model) on the extracted lepca_core, with lepca_cds and lepca_buffer from their schematics. The transistor points run the same block runs, the noise estimate and the readout bench with the bitline MIM of bench_bitline resized. The runs are in build/records/make, emptied at the start of each `make records`.

The bench's bitline is a MIM of 18.15 x 18.15 um, 0.670 pF at 2 fF/um^2 on sides 0.15 um longer than drawn. In the model the bitline moves C_in by its own change. The settling time is the model's transfer step (0.6 V at vo to 0.1%) and the readout bench's settle_ns, the slower of the rising step and the fall after a bright row.

## Model

| Cb (pF) | C_in (pF) | noise gain | read noise, CDS (e-) | read noise, no CDS (e-) | settling (ns) |
|---|---|---|---|---|---|
| 0.200 | 0.383 | 20.0 | 118.3 | 344.9 | 140 |
| 0.258 | 0.441 | 22.9 | 120.8 | 377.5 | 160 |
| 0.334 | 0.517 | 26.6 | 124.2 | 419.3 | 185 |
| 0.431 | 0.614 | 31.4 | 128.8 | 472.9 | 218 |
| 0.557 | 0.739 | 37.7 | 135.0 | 541.8 | 260 |
| 0.719 | 0.902 | 45.7 | 143.1 | 630.3 | 314 |
| 0.928 | 1.111 | 56.1 | 153.7 | 744.4 | 385 |
| 1.199 | 1.382 | 69.5 | 167.1 | 891.6 | 476 |
| 1.549 | 1.731 | 86.8 | 184.0 | 1081.6 | 593 |
| 2.000 | 2.183 | 109.2 | 204.7 | 1327.3 | 744 |

## Transistors

A copy of benches/lib/bench_pixel.spice with the bitline MIM resized is included by the block runs and the noise estimate in place of the library's. C_in moved is the block runs' change against the nominal bitline, which must follow the drawn MIM within 2%. "Model" is the model on its own block runs and "model sweep" the nominal model with C_in moved by the drawn change.

| Cb (pF) | MIM side (um) | MIM moved (fF) | C_in moved (fF) | model (e-) | model sweep (e-) | estimate (e-) | model against estimate (%) |
|---|---|---|---|---|---|---|---|
| 0.300 | 12.1 | -369.8 | -364.0 | 122.6 | 122.7 | 119.5 | +2.6 |
| 0.670 | 18.15 | +0.0 | +0.0 | 140.7 | 140.7 | 137.7 | +2.2 |
| 1.500 | 27.24 | +830.2 | +817.9 | 181.5 | 181.7 | 178.8 | +1.5 |

At the 100 kHz capacitance probe of the block runs, bl swings 0.9847 V for the 1 V on vbl, because the servo holds bl to vref and vref itself moves 15.3 mV (vo's swing reaches it through C_R and the 10 Ohm reference). The block runs take C_in at 1 V, so the bitline's part of C_in reads 1.5% low, and C_in moves by that much less than the drawn MIM.

The readout bench is the flattened deck of `signoff sim signoff/lepca.toml readout --corner tt` (spec/readout/tt/run.sp) with the line of bench_bitline resized, run by ngspice in a folder of its own with the run's .spiceinit, and `python3 -m lepca.post readout` on its waveforms. The nominal bitline is the signoff run itself. The last column is the bench's error on the rising step at the model's settling time, against the drifting final value as settle_rising_ns takes it. The band is 0.6 mV. The model has two poles and slewing, so a slower tail of the step is not in it.

| Cb (pF) | model (ns) | model sweep (ns) | settle_ns (ns) | rising (ns) | falling (ns) | bench error at the model's time (mV) |
|---|---|---|---|---|---|---|
| 0.300 | 176 | 174 | 265 | 265 | 15 | +0.92 |
| 0.670 | 298 | 298 | 257 | 257 | 16 | +0.09 |
| 1.500 | 571 | 577 | 550 | 550 | 16 | -0.45 |

## Not run

- Between the three transistor points the curve is the model's alone.
- The readout bench was run at tt, 1.8 V and 27 C only (its variant at 85 C and 1.62 V was run for the nominal bitline only, by signoff, and is not used here).
- Other corners and mismatch samples were not run.
