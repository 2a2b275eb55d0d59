# Transfer curve and gain error

Written by `make records` (lepca/records.py) at tt (1.8 V, 27 C). The model curve is lepca/model.py on the block runs (benches/model) on the extracted lepca_core, with lepca_cds and lepca_buffer from their schematics. The transistor curve is the linearity bench, `signoff sim signoff/lepca.toml linearity --corner tt`, on the same netlists. The runs are in build/records/make, emptied at the start of each `make records`.

The charge on Cf moves vo by Q/Cf/(1 + 1/(beta A)), where the DC gain A follows vo. A_dc(vo) is measured by the block runs at 9 levels and taken linearly between them. So the model's transfer bends only as far as 1/(beta A) changes along vo, with beta = 0.0231.

## A_dc from the block runs

| vo (V) | A_dc (dB) | 1/(beta A) (%) |
|---|---|---|
| 0.500 | 92.77 | 0.0994 |
| 0.600 | 93.70 | 0.0893 |
| 0.700 | 94.40 | 0.0825 |
| 0.800 | 94.96 | 0.0773 |
| 0.900 | 95.41 | 0.0734 |
| 1.000 | 95.75 | 0.0706 |
| 1.100 | 95.95 | 0.0690 |
| 1.200 | 95.96 | 0.0689 |
| 1.300 | 95.66 | 0.0714 |

## Model

The curve has 151 points from 0 to 75,000 e-, every 500 e-, and is listed every 5,000 e-. The deviation is from the line through the end points, in % of the span.

| charge (e-) | vo (V) | A_dc (dB) | 1/(beta A) (%) | deviation (%) |
|---|---|---|---|---|
| 0 | 0.5500 | 93.25 | 0.0941 | +0.0000 |
| 5,000 | 0.5897 | 93.61 | 0.0903 | -0.0014 |
| 10,000 | 0.6294 | 93.91 | 0.0872 | -0.0024 |
| 15,000 | 0.6690 | 94.19 | 0.0845 | -0.0031 |
| 20,000 | 0.7087 | 94.45 | 0.0820 | -0.0035 |
| 25,000 | 0.7484 | 94.67 | 0.0799 | -0.0036 |
| 30,000 | 0.7881 | 94.89 | 0.0779 | -0.0036 |
| 35,000 | 0.8278 | 95.09 | 0.0762 | -0.0034 |
| 40,000 | 0.8674 | 95.27 | 0.0746 | -0.0030 |
| 45,000 | 0.9071 | 95.43 | 0.0732 | -0.0025 |
| 50,000 | 0.9468 | 95.57 | 0.0721 | -0.0021 |
| 55,000 | 0.9865 | 95.70 | 0.0710 | -0.0015 |
| 60,000 | 1.0262 | 95.80 | 0.0702 | -0.0010 |
| 65,000 | 1.0659 | 95.88 | 0.0695 | -0.0005 |
| 70,000 | 1.1056 | 95.95 | 0.0690 | -0.0000 |
| 75,000 | 1.1452 | 95.95 | 0.0690 | +0.0000 |

Endpoint INL of the model: 0.0036% over the 151 points. The gain error 1/(beta A) spans 0.0690 to 0.0941%.

## Transistors

The linearity bench reads nine rows from 0 to full scale through CDS and the follower. Its deviations are taken from the CDS outputs in linearity.txt, and their INL is the bench's printed inl_pct, 0.1124%.

| charge (e-) | model deviation (%) | bench deviation (%) |
|---|---|---|
| 0 | +0.0000 | +0.0000 |
| 9,375 | -0.0023 | -0.0601 |
| 18,750 | -0.0034 | -0.1026 |
| 28,125 | -0.0036 | -0.1124 |
| 37,500 | -0.0032 | -0.0985 |
| 46,875 | -0.0024 | -0.0680 |
| 56,250 | -0.0013 | -0.0313 |
| 65,625 | -0.0004 | -0.0100 |
| 75,000 | +0.0000 | +0.0000 |

At the nine levels the model's INL is 0.0036% and the bench's 0.1124%, 31 times as much. The model bends the transfer only through A_dc(vo). The transistor curve also carries the channel charge of the sampling gates, which follows the level they sample, and the follower, whose gain follows its gate level. Neither is in the model, so its INL is no estimate of the column's.

## Not run

- Other corners, supplies and temperatures, and mismatch samples, were not run.
- The model leaves out every time-dependent effect: settling, leakage and the memory of the previous row.
