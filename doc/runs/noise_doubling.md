# Noise estimate against the DC path across Cf

Written by `make noise-doubling` (lepca/doubling.py), which runs the noise bench
with the 10 GOhm DC path and with 20 GOhm, on the schematic.

| corner | 10 GOhm (e-) | 20 GOhm (e-) | change (%) | below 2% |
|---|---|---|---|---|
| tt | 134.09 | 134.09 | 0.00 | met |
| ss_cold | 126.25 | 126.25 | 0.00 | met |
| ss_hot | 157.39 | 157.38 | 0.00 | met |
| ff_cold | 113.48 | 113.48 | 0.00 | met |
