# Noise estimate against the DC path across Cf

Written by `make noise-doubling` (lepca/doubling.py), which runs the noise bench
with the 10 GOhm DC path and with 20 GOhm, on the schematic.

| corner | 10 GOhm (e-) | 20 GOhm (e-) | change (%) | below 2% |
|---|---|---|---|---|
| tt | 155.38 | 155.25 | 0.09 | met |
| ss_cold | 140.60 | 140.78 | 0.13 | met |
| ss_hot | 191.93 | 191.70 | 0.12 | met |
| ff_cold | 126.89 | 126.84 | 0.04 | met |
