# Read noise against the OTA's bandwidth

A small record in the layout that lepca/records.py writes.

| kT (C_in + Cf) (e-) | kT Cf (e-) |
|---|---|
| 375.0 | 57.0 |

## Model

| GBW (MHz) | read noise, CDS (e-) | read noise, no CDS (e-) | frozen reset charge (e-) | switch share (e-) | amplifier share (e-) |
|---|---|---|---|---|---|
| 0.003 | 90.0 | 380.0 | 374.0 | 370.0 | 54.5 |
| 1 | 110.0 | 500.0 | 490.0 | 375.0 | 315.4 |
| 160 | 140.0 | 700.0 | 690.0 | 390.0 | 569.2 |
| 1000 | 150.0 | 720.0 | 710.0 | 570.0 | 423.3 |

## Transistors

| Cc factor | GBW (MHz) | model (e-) | model sweep (e-) | estimate (e-) | model against estimate (%) |
|---|---|---|---|---|---|
| 1 | 161.8 | 140.7 | 140.7 | 137.7 | +2.2 |
| 4 | 42.0 | 125.0 | 126.0 | 120.0 | +4.2 |
