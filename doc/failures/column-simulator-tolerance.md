# Linearity and offset read simulator noise at the default tolerance

With the sign-off tolerance alone (reltol 1e-4) the linearity bench read 0.203% at tt after the phase table was changed, and the dark bench 0.27 mV of offset sigma (schematic). With a 0.2 ns step the photodiode level after acc falls wandered by about 1 mV from row to row, and an endpoint row happened to carry the largest excursion. The three column transients now set reltol 1e-5, vntol 1e-7 and abstol 1e-14, and give 0.056% at tt and 0.089 mV of sigma. Each run takes about half as long again.

## The step ceiling and the remaining noise at reltol 1e-5

With the drawn core the whole sign-off run took 38.8 minutes on 8 cores (`.ci/run` on a clean clone), most of it in the four column transients, whose `.tran 0.2n` also set a 0.2 ns ceiling on the step. Lifting the ceiling to 1 ns at reltol 1e-5 cut the run to 9.6 minutes, but moved the dark level after a dark row at tt from -0.239 to +0.030 mV and the memory figure from -0.001 to -0.126 mV, and the nonlinearity at ff_cold from 0.146% to 0.133%: at reltol 1e-5 the held levels still carried 0.1 to 0.3 mV of simulator noise at either step. The memory bench at tt (extracted core) with reltol 1e-6 gave a dark level of -0.081 mV and memory 0.025 mV at a 0.2 ns ceiling, and -0.059 mV and 0.018 mV at 1 ns, so the two steps agree within about 0.02 mV there. The column transients now run at reltol 1e-6 with a 1 ns ceiling; the 1 ns run of the memory bench took a third of the time of the 0.2 ns one.

At reltol 1e-6 the whole run of signoff/lepca.toml took 12.4 minutes on 8 cores, and the column offset sigma over 30 samples at tt read 0.026 mV against 0.077 mV at reltol 1e-5: most of the former figure was simulator noise (signoff run of signoff/lepca.toml on the extracted core). The offset bench lists offset_mv as printed in mV, because a sigma this far below the 1 mV limit looks to signoff like a figure without its prefix.
