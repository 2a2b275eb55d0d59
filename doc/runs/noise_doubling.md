# Noise estimate against the DC path across Cf

Written by `make noise-doubling` (lepca/doubling.py), which runs the noise bench
with the 10 GOhm DC path and with 20 GOhm, on the schematic.

| corner | 10 GOhm (e-) | 20 GOhm (e-) | change (%) | below 2% |
|---|---|---|---|---|
| tt | 150.47 | 150.33 | 0.10 | met |
| ss_cold | 133.52 | 133.71 | 0.14 | met |
| ss_hot | 184.41 | 184.17 | 0.13 | met |
| ff_cold | 124.39 | 124.34 | 0.04 | met |
