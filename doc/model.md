# Column model

The model (lepca/model.py) gives the column's gain error, settling time and the noise of each row phase from small-signal equations. Its parameters come from block runs at the same corner, made by the `model` bench (lepca/modelbench.py, decks in benches/model/). The same bench runs the transistor noise estimate of lepca/noise.py in its own folder and prints `noise_agreement_pct`, the distance between the two read-noise figures. Every model figure is an estimate.

## Equations

- Feedback factor with the access switch open, beta = Cf / (Cf + C_in), where C_in is everything else on bl (bitline, OTA input, reset switch). In transfer, C_pd is added. The noise gain is 1/beta, about 43 at tt.
- Amplifier: A(f) = A_dc / ((1 + jf/p1)(1 + jf/p2)) with p1 = GBW / A_dc. Input-referred voltage noise S_v = S_white + K / f^alpha. Input current noise S_i, the current that the amplifier pushes into its held inverting input (mostly the tail node's noise through the input pair's gate capacitance), taken as the measured spectrum.
- Gain error 1/(beta A_dc(vo)). The transfer curve solves vo - vo_reset = Q/Cf / (1 + 1/(beta A_dc(vo))), and its endpoint INL is taken over 0 to 75,000 e-.
- Settling of the 0.6 V step to 0.1%: slewing at the measured slew rate until SR / (2 pi beta GBW) is left, then the two closed-loop poles of 1 + beta A(s) = 0, with acc closed.
- Samples: the voltage held across C_R or C_S has the density (S_v + S_i / (2 pi f (Cf + C_in))^2) |A/(1 + beta A)|^2 |H|^2 + 4kT R_gate |H|^2, where H is the sampling gate and hold capacitor's low-pass. CDS combines the two samples 650 ns apart with the same correlation as the estimate (lepca.measure.cds_density).
- Reset: with rst closed, vo = A(v_n - v_bl) and the switch's noise current flows between vo and bl. The charge frozen on bl, C_in v_bl + Cf (v_bl - vo), is common to both samples and cancels with CDS.
- Transfer: the photodiode voltage is bl's noise inside the loop plus the access switch's own noise, low-passed by R_acc C_pd. The charge left counts twice, once in this row's signal sample and once with the next frame.
- Read: the read switch charges the follower's gate through C_R, and the follower adds its own white noise. Both pass the follower's bandwidth. Each row is read twice.

Every density is integrated on one fixed logarithmic sweep, 1 Hz to 100 THz at 40 points a decade, flat below it and falling as 1/f^2 above it. On an RC test the integral returns kT/C within 0.1% for R from 1 Ohm to 10 GOhm at 1 pF (tests/test_model.py). With a noiseless single-pole amplifier and no CDS, the frozen reset charge is 334 e- for a slow amplifier, the bitline's kT(Cb + Cf) at 27 C, and falls to 57 e- (kT Cf) for a fast one.

## Block runs

| Deck | Circuit | Parameters |
|---|---|---|
| ota.spice | core, bitline, pixel and sample-and-hold, loop opened at vfb, vo held by a DC-only servo | A(f), S_v, S_i, C_in, Cf, R_reset, A_dc(vo) from 0.5 to 1.3 V, slew rate, in each phase's state |
| pixel.spice | bench pixel with bl on a source | C_pd, R_acc |
| hold.spice | sample-and-hold with vo on a source | R_gate, C_H |
| read.spice | sample-and-hold and buffer in the reset read, C_R's top plate on a source | R_select, C_gate at sfg |
| follower.spice | buffer with its gate on a source | follower gain, bandwidth, white input noise |

GBW is taken where |A| equals the noise gain, the loop's crossover, because the read noise depends on the loop near that frequency. The second pole comes from the phase where |A| reaches 1. At the slow corners that phase is within a few degrees of -90, so the second pole lands far out (4 to 15 GHz) and only the reset-phase figures feel it.

## Agreement with the transistors

From the model bench in `signoff run signoff/lepca.toml` at the five corners, with the extracted core and the schematic sample-and-hold and buffer. Figures in e- rms.

| Figure | tt | ss_cold | ss_hot | ff_cold | ss_cold_lowcap |
|---|---|---|---|---|---|
| noise_agreement_pct | 2.2 | 3.3 | 1.7 | 3.3 | 1.8 |
| read noise, model | 140.7 | 133.2 | 163.3 | 121.6 | 115.5 |
| read noise, estimate | 137.7 | 128.9 | 160.6 | 117.7 | 113.4 |
| OTA after CDS, model | 120.5 | 111.4 | 138.1 | 105.5 | 98.0 |
| OTA after CDS, estimate | 119.0 | 109.4 | 137.5 | 103.0 | 97.8 |
| photodiode, model | 71.5 | 71.6 | 85.2 | 59.9 | 60.3 |
| photodiode, estimate | 67.5 | 66.3 | 80.2 | 55.9 | 56.2 |
| buffer, model | 12.2 | 14.0 | 17.8 | 8.8 | 10.2 |
| buffer, estimate | 15.1 | 16.5 | 21.2 | 11.3 | 12.2 |
| reset sample, model | 99.3 | 93.1 | 150.1 | 86.9 | 80.6 |
| reset sample, estimate | 93.0 | 89.0 | 107.6 | 80.4 | 77.5 |
| frozen at reset, model | 591 | 542 | 659 | 502 | 514 |
| switch share | 394 | 363 | 433 | 338 | 344 |
| amplifier share | 441 | 402 | 497 | 371 | 381 |
| read noise without CDS, model | 604 | 554 | 682 | 513 | 523 |

| Model figure | tt | ss_cold | ss_hot | ff_cold | ss_cold_lowcap |
|---|---|---|---|---|---|
| noise gain | 43.3 | 40.0 | 41.3 | 45.4 | 44.9 |
| GBW (MHz) | 162 | 165 | 131 | 199 | 208 |
| A_dc at vref (dB) | 93.3 | 98.4 | 96.6 | 86.4 | 98.4 |
| white noise (nV/rtHz) | 4.84 | 4.02 | 5.57 | 4.25 | 3.98 |
| noise at 1 kHz (nV/rtHz) | 80.2 | 76.5 | 80.5 | 79.8 | 76.5 |
| gain error at vref (%) | 0.094 | 0.048 | 0.062 | 0.218 | 0.054 |
| gain error change over vo (%) | 0.031 | 0.020 | 0.052 | 0.133 | 0.023 |
| INL from A_dc(vo) (%) | 0.004 | 0.001 | 0.003 | 0.017 | 0.009 |
| settling (ns) | 298 | 272 | 353 | 251 | 241 |

The terms that differ by more than a few percent, and why:

- Single samples (model 4 to 40% high, most at ss_hot). The estimate puts a noiseless 10 GOhm DC path across Cf, which sets the loop's noise gain to near 1 below about 800 Hz, where the OTA's 1/f noise is largest. The model has no DC path, as the switched circuit has none. After CDS the low frequencies cancel in both, and the two agree within 2.5%.
- Photodiode (model 6 to 8% high). The model takes the access switch's channel noise as 4kT/R_on, which gives kT/C_pd. The transistor estimate finds 480 uV rms at tt against 510 uV for kT/C_pd, so the kit's channel-noise model in deep triode gives less than 4kT/R_on.
- Buffer (model 14 to 22% low). The block runs hold C_R's top plate on a source, so the bottom-plate switch (about 6% of the output density at 10 MHz in the estimate's read phase) is left out, as are the follower's 1/f noise and any excess of the read switch's channel noise over 4kT/R_on. The buffer is about 1% of the total variance, so this moves the total by less than 0.5%.
- Frozen at reset. The model gives the whole charge frozen on bl, C_in v_bl + Cf(v_bl - vo). The estimate's `noise_frozen_e` is only vo's noise in reset referred through Cf. The two are different quantities, and both cancel with CDS. The switch share is kT(C_in + Cf) scaled by how far the loop, at about 160 MHz, holds bl against the switch's corner with Cf, which lies at tens of GHz (R_rst 100 to 400 Ohm), so our amplifier is slow for the switch. The amplifier share is its own noise frozen on C_in at the unity-gain bandwidth. With the current probe on bl, the reset run also picks up the reset switch's channel noise, so the reset amplifier takes the input current measured with rst open, and the switch is counted once.
- C_in. The open-loop run takes C_in from the current into bl for a 1 V swing of the bl source, but vref moves by about 1.5% of that through its 10 Ohm source and C_R, so C_in reads about 1.5% low (doc/runs/model_bitline.md). This moves the noise gain by about 1.5% and is left as it is.
- Settling (model 298 ns at tt against 257 ns in the readout bench at tt). The model settles a 0.6 V step from rest through the loop's two poles, while the readout bench's step follows the photodiode's charge through the access switch and is judged against a drifting final value. The difference has not been traced further. The model's figure gives the order of the settling time and gates nothing.
- INL (model 0.004% at tt against 0.112% in the linearity bench). The model's INL comes only from A_dc(vo). The transistor INL is set by the sampling gates' channel charge and the follower, which the model does not hold.

## The compensation fault

The planted fault cc_halved (tests/faults/cc_halved.patch) draws Cc at half its area. On a patched copy at tt, the model bench's block runs give GBW 318 MHz against 162 MHz, and the model's read noise rises from 140.7 to 169.3 e- (the estimate from 137.7 to 168.5 e-), while its settling falls from 298 to 146 ns. The fault is caught by pm_reset at every corner (21.6 deg worst at ss_cold_lowcap).

## Records

`make records` (lepca/records.py) runs the model's sweeps at tt with transistor points beside them: read noise against the OTA's bandwidth with and without CDS (doc/runs/model_bandwidth.md, doc/plots/noise_bandwidth.png), against Cb and with settling against Cb (doc/runs/model_bitline.md), against Cf (doc/runs/model_feedback.md), and the transfer curve with the gain error and INL from A_dc(vo) (doc/runs/model_transfer.md).
