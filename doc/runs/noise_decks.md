# Noise estimate on plain phase decks

The noise estimate (lepca/noise.py) used to write its circuits from Python strings. They
now live as plain decks under benches/noise/: column.spice holds the column and the
noise reference, one deck per phase holds its levels and its own circuit lines, and
check.spice holds the transient check. Each run includes them from a short wrapper deck.
The DC path and the servo's first current come in as `.param rdc=... ibl_start=...`,
written by the wrapper. The elements reach ngspice in the same order as before. Each
run's deck and log in the run folder now take the phase deck's name (reset_sample,
signal_sample, transfer, read, reset), where they were reset, signal, photodiode, read
and reset_release.

Each figure is from `signoff sim signoff/lepca.toml noise --corner CORNER -j 1`: the
extracted core, with lepca_cds and lepca_buffer from their schematics. The "before" runs
used commit 8d898a2. The one at tt is build/signoff/noise_tt_before, which was already
there; the ones at ss_hot and ff_cold are build/noisedecks/before_ss_hot and
before_ff_cold. The "after" runs are build/noisedecks/after_tt, after_ss_hot and
after_ff_cold. The figures are as the bench prints them, to six significant digits.

The convergence tolerance is 0.5% of an integral (measure.CONVERGED_SHARE), which is
about 0.25% of an rms figure. No figure moved. At all three corners, all 24 printed
figures are the same before and after, and so is every spectrum and the transient
check's waveform file (compared byte for byte).

tt

| Figure | Before (e-) | After (e-) | Change (%) |
|---|---|---|---|
| read_noise_e | 137.675 | 137.675 | 0.00 |
| noise_ota_cds_e | 119.011 | 119.011 | 0.00 |
| noise_photodiode_e | 67.5469 | 67.5469 | 0.00 |
| noise_buffer_e | 15.1056 | 15.1056 | 0.00 |
| noise_frozen_e | 27.641 | 27.641 | 0.00 |
| noise_reset_sample_e | 92.9638 | 92.9638 | 0.00 |
| noise_signal_sample_e | 92.3487 | 92.3487 | 0.00 |

ss_hot

| Figure | Before (e-) | After (e-) | Change (%) |
|---|---|---|---|
| read_noise_e | 160.605 | 160.605 | 0.00 |
| noise_ota_cds_e | 137.532 | 137.532 | 0.00 |
| noise_photodiode_e | 80.176 | 80.176 | 0.00 |
| noise_buffer_e | 21.2358 | 21.2358 | 0.00 |
| noise_frozen_e | 38.8386 | 38.8386 | 0.00 |
| noise_reset_sample_e | 107.606 | 107.606 | 0.00 |
| noise_signal_sample_e | 106.034 | 106.034 | 0.00 |

ff_cold

| Figure | Before (e-) | After (e-) | Change (%) |
|---|---|---|---|
| read_noise_e | 117.734 | 117.734 | 0.00 |
| noise_ota_cds_e | 103.001 | 103.001 | 0.00 |
| noise_photodiode_e | 55.8978 | 55.8978 | 0.00 |
| noise_buffer_e | 11.2881 | 11.2881 | 0.00 |
| noise_frozen_e | 20.4992 | 20.4992 | 0.00 |
| noise_reset_sample_e | 80.3753 | 80.3753 | 0.00 |
| noise_signal_sample_e | 80.3029 | 80.3029 | 0.00 |
