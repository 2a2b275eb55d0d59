# Linearity and offset read simulator noise at the default tolerance

With the sign-off tolerance alone (reltol 1e-4) the linearity bench read 0.203% at tt after the phase table was changed, and the dark bench 0.27 mV of offset sigma (schematic). With a 0.2 ns step the photodiode level after acc falls wandered by about 1 mV from row to row, and an endpoint row happened to carry the largest excursion. The three column transients now set reltol 1e-5, vntol 1e-7 and abstol 1e-14, and give 0.056% at tt and 0.089 mV of sigma. Each run takes about half as long again.
