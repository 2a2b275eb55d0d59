# Column model

The model (lepca/model.py) gives the column's gain error, settling time and the noise of each row phase from small-signal equations. Its parameters come from block runs at the same corner, made by the `model` bench (lepca/modelbench.py, decks in benches/model/). The same bench runs the transistor noise estimate of lepca/noise.py in its own folder and prints `noise_agreement_pct`, the distance between the two read-noise figures. Every model figure is an estimate.

## Equations

- Feedback factor with the access switch open, beta = Cf / (Cf + C_in), where C_in is everything else on bl (bitline, OTA input, reset switch). In transfer, C_pd is added. The noise gain is 1/beta, about 46 at tt on the schematic.
- Amplifier: A(f) = A_dc / ((1 + jf/p1)(1 + jf/p2)) with p1 = GBW / A_dc. Input-referred voltage noise S_v = S_white + K / f^alpha. Input current noise S_i, the current that the amplifier pushes into each of its inputs (mostly the tail node's noise through the input pair's gate capacitance), taken as the measured spectrum. The same current goes into both inputs.
- Held reference input. While rst is open, the OTA's reference input sits on its own 2 pF, which with the pair's gate gives C_held (2.17 pF at tt). The current lifts bl by i / (jw (Cf + C_in)) and the held input by i / (jw C_held), and the two partly cancel at vo, so the samples see S_i (1/(Cf + C_in) - 1/C_held)^2 / (2 pi f)^2 at the input, 38% of the bl term alone at tt. With rst closed the held input is on vref through the hold switch, and the reset term takes it as quiet.
- Gain error 1/(beta A_dc(vo)). The transfer curve solves vo - vo_reset = Q/Cf / (1 + 1/(beta A_dc(vo))), and its endpoint INL is taken over 0 to 75,000 e-.
- Settling of the 0.6 V step to 0.1%: slewing at the measured slew rate until SR / (2 pi beta GBW) is left, then the two closed-loop poles of 1 + beta A(s) = 0, with acc closed.
- Samples: the voltage held across C_R or C_S has the density (S_v + S_i (1/(Cf + C_in) - 1/C_held)^2 / (2 pi f)^2) |A/(1 + beta A)|^2 |H|^2 + 4kT R_gate |H|^2, where H is the sampling gate and hold capacitor's low-pass. CDS combines the two samples 650 ns apart with the same correlation as the estimate (lepca.measure.cds_density).
- Reset: with rst closed, vo = A(v_n - v_bl) and the switch's noise current flows between vo and bl. The charge frozen on bl, C_in v_bl + Cf (v_bl - vo), is common to both samples and cancels with CDS.
- Transfer: the photodiode voltage is bl's noise plus the access switch's own noise, 4kT gamma R_acc, low-passed by R_acc C_pd. Inside the loop bl follows S_v and the held input that the current lifts, while the current on bl itself is held down by the loop: S_i |beta A / C_held + 1/C_tot|^2 / |1 + beta A|^2 / (2 pi f)^2, with C_tot including C_pd. The charge left counts twice, once in this row's signal sample and once with the next frame.
- Read: the read switch charges the follower's gate through C_R, and the follower adds its own white noise. Both pass the follower's bandwidth. Each row is read twice.

Every density is integrated on one fixed logarithmic sweep, 1 Hz to 100 THz at 40 points a decade, flat below it and falling as 1/f^2 above it. On an RC test the integral returns kT/C within 0.1% for R from 1 Ohm to 10 GOhm at 1 pF (tests/test_model.py). With a noiseless single-pole amplifier and no CDS, the frozen reset charge is 334 e- for a slow amplifier, the bitline's kT(Cb + Cf) at 27 C, and falls to 57 e- (kT Cf) for a fast one.

## Block runs

| Deck | Circuit | Parameters |
|---|---|---|
| ota.spice | core, bitline, pixel and sample-and-hold, loop opened at vfb, vo held by a DC-only servo, held input on a quiet source | A(f), S_v, S_i, C_in, Cf, R_reset, A_dc(vo) from 0.5 to 1.3 V, slew rate, in each phase's state; C_held and the current into the held input |
| pixel.spice | bench pixel with bl on a source | C_pd, R_acc, gamma |
| hold.spice | sample-and-hold with vo on a source | R_gate, C_H |
| read.spice | sample-and-hold and buffer in the reset read, C_R's top plate on a source | R_select, C_gate at sfg |
| follower.spice | buffer with its gate on a source | follower gain, bandwidth, white input noise |

The held input is put on a quiet source in ota.spice, so S_v is the amplifier's own and the current into it can be read as the one into bl is. The bench prints `input_current_mismatch_pct`, the rms difference of the two currents against their mean at 1 MHz (4.5% at tt, 3.9% at ss_hot), which supports taking them as one. The servo's bl drive is referred to a copy of the reference (1280 Ohm and 1 F) and not to vref, because the current that vbl and vfb drive into bl returns through it, and through vref's 1280 Ohm share it read R_reset as 1.47 kOhm in place of 193 Ohm at tt. The access switch's gamma is its noise density at pd at 100 kHz times |Y|^2 over 4kT Re(Y), 0.77 at tt and 0.80 at ss_hot. With acc at 1.3 V and bl near 0.55 V the switch is close to threshold (R_acc 255 kOhm at tt), and the kit's channel noise there is below that of a resistor of R_acc.

GBW is taken where |A| equals the noise gain, the loop's crossover, because the read noise depends on the loop near that frequency. The second pole comes from the phase where |A| reaches 1. At the slow corners that phase is within a few degrees of -90, so the second pole lands far out (4 to 15 GHz) and only the reset-phase figures feel it.

## Agreement with the transistors

On the column with the held reference input, the bottom-plate pin vbot and acc at 1.3 V, from `signoff sim signoff/lepca.toml model --corner tt --schematic` and the same at ss_hot (schematic core, sample-and-hold and buffer; the other corners were not run). Figures in e- rms.

| Figure | tt | ss_hot |
|---|---|---|
| noise_agreement_pct | 1.3 | 0.7 |
| read noise, model | 123.7 | 145.3 |
| read noise, estimate | 122.1 | 144.4 |
| OTA after CDS, model | 106.0 | 122.8 |
| OTA after CDS, estimate | 103.7 | 120.9 |
| photodiode, model | 62.8 | 76.0 |
| photodiode, estimate | 63.0 | 76.5 |
| buffer, model | 10.9 | 16.2 |
| buffer, estimate | 13.5 | 19.3 |
| reset sample, model | 87.9 | 117.9 |
| reset sample, estimate | 82.4 | 96.1 |
| noise gain | 46.4 | 43.7 |
| GBW (MHz) | 171 | 138 |
| settling (ns) | 304 | 354 |

Two terms moved with the new column, and each was corrected where it arose. With the held input left on its 2 pF in ota.spice and the current taken as bl's alone, the model's OTA term at tt was 116.1 against 103.7 e- (agreement 12.0%), because the held input's noise was folded into S_v and the cancellation of the two currents was lost. With gamma taken as 1, the photodiode term was 71.5 against 63.0 e-.

The five-corner tables below are from `signoff run signoff/lepca.toml` on the column before the held input, with the extracted core and acc up to vdd.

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
- Photodiode (model 6 to 8% high in the five-corner tables). The model then took the access switch's channel noise as 4kT/R_on, which gives kT/C_pd, while the kit gives less. It now takes gamma from the pixel block run, and the term agrees within 1% at tt and ss_hot.
- Buffer (model 14 to 22% low). The block runs hold C_R's top plate on a source, so the bottom-plate switch (about 6% of the output density at 10 MHz in the estimate's read phase) is left out, as are the follower's 1/f noise and any excess of the read switch's channel noise over 4kT/R_on. The buffer is about 1% of the total variance, so this moves the total by less than 0.5%.
- Frozen at reset. The model gives the whole charge frozen on bl, C_in v_bl + Cf(v_bl - vo). The estimate's `noise_frozen_e` is only vo's noise in reset referred through Cf. The two are different quantities, and both cancel with CDS. The switch share is kT(C_in + Cf) scaled by how far the loop, at about 160 MHz, holds bl against the switch's corner with Cf, which lies at tens of GHz (R_rst 100 to 400 Ohm), so our amplifier is slow for the switch. The amplifier share is its own noise frozen on C_in at the unity-gain bandwidth. With the current probe on bl, the reset run also picks up the reset switch's channel noise, so the reset amplifier takes the input current measured with rst open, and the switch is counted once.
- C_in. In the five-corner tables the servo referred bl to vref, which moved by about 1.5% of the bl swing through its 10 Ohm source and C_R, so C_in read about 1.5% low (doc/runs/model_bitline.md). The servo now refers bl to a quiet copy of the reference.
- Settling (model 298 ns at tt against 257 ns in the readout bench at tt). The model settles a 0.6 V step from rest through the loop's two poles, while the readout bench's step follows the photodiode's charge through the access switch and is judged against a drifting final value. The difference has not been traced further. The model's figure gives the order of the settling time and gates nothing.
- INL (model 0.004% at tt against 0.112% in the linearity bench). The model's INL comes only from A_dc(vo). The transistor INL is set by the sampling gates' channel charge and the follower, which the model does not hold.

## The compensation fault

The planted fault cc_halved (tests/faults/cc_halved.patch) draws Cc at half its area. On a patched copy at tt, the model bench's block runs give GBW 318 MHz against 162 MHz, and the model's read noise rises from 140.7 to 169.3 e- (the estimate from 137.7 to 168.5 e-), while its settling falls from 298 to 146 ns. The fault is caught by pm_reset at every corner (21.6 deg worst at ss_cold_lowcap).

## Records

`make records` (lepca/records.py) runs the model's sweeps at tt with transistor points beside them: read noise against the OTA's bandwidth with and without CDS (doc/runs/model_bandwidth.md, doc/plots/noise_bandwidth.png), against Cb and with settling against Cb (doc/runs/model_bitline.md), against Cf (doc/runs/model_feedback.md), and the transfer curve with the gain error and INL from A_dc(vo) (doc/runs/model_transfer.md).

## Row noise

The noise bench (lepca/noise.py) also estimates the row noise, the noise of the sources that every column of a row shares. It is common to the row, so it shows as a streak and is kept out of `read_noise_e`. The sources are vref and vbot at 20 nV/rtHz each and vdd at 100 nV/rtHz, white from 1 kHz to 100 MHz, each taken against vss at its whole-row source (vref_src and vbot_src behind the per-column share of 1280 Ohm and 15.6 pF). One source drives both samples, so its two transfers are combined with their phase: the CDS output density is |H_S(f) exp(j 2 pi f dt) - H_R(f)|^2 S_x(f), where H_R and H_S are the complex transfers to the voltage across C_R and C_S from `.ac` at the servoed bias points of the two sample decks, and dt is 650 ns. The sweep is linear, 10 kHz apart. The result is referred to the input with the read noise's conversion gain. Every figure here is an estimate.

The same runs give the sensitivity to noise between the array's ground (the bitline's far plate, the photodiode and the pixel p-well, on vgnd in benches/noise/column.spice) and the column's vss, and vo per vdd at the two samples' bias points.

| Figure | tt | ss_hot |
|---|---|---|
| row_noise_e (e-, at most 25) | 14.4 | 16.7 |
| vref part (e-) | 0.002 | 0.002 |
| vbot part (e-) | 10.3 | 11.8 |
| vdd part (e-) | 10.0 | 11.9 |
| ground (e- per nV/rtHz) | 13.3 | 13.7 |
| vo per vdd at the reset sample, 10 kHz and 1 MHz (dB) | -12.8, -13.0 | -11.4, -11.8 |
| vo per vdd at the signal sample, 10 kHz and 1 MHz (dB) | -12.8, -13.0 | -11.4, -11.8 |

From `signoff sim signoff/lepca.toml noise --corner tt --schematic` and the same at ss_hot, on the schematic. Notes on reading them:

- vref reaches the samples only through the off hold switch and the 10 GOhm DC path of the held input, because the held input keeps it out from reset to reset.
- vbot sits under both hold capacitors during both samples, so it enters each sample whole, low-passed by its share. Its two transfers are equal, so the CDS difference cancels it below about 1/dt (1.5 MHz) and doubles its variance above.
- vo per vdd is -12.8 dB (0.23) at tt, which is the amplifier's supply rejection at its input, about 5 mV per V, times the noise gain of 46. Its two transfers are nearly equal, so CDS treats it as it treats vbot.
- Ground noise on the bitline's far plate is charge on bl, so vo sees about Cb/Cf (37 at tt) times the ground voltage within the loop's bandwidth.
- Supply noise during the two reads, which passes the follower, is not included.

The readout-phase decks of the estimate give the held input its own noiseless 10 GOhm to vref, as bl has across Cf, because it floats on its 2 pF while rst is open. Leakage through that path puts the held input at 0.519 V in the .op at ss_hot, against 0.545 V in the transient at the samples, and the servo on bl brings vo to the transient's level all the same. With both DC paths doubled (the noise_doubled bench, run directly with `--schematic`), read_noise_e moved from 122.12 to 122.18 e- at tt and from 144.36 to 144.87 e- at ss_hot, and row_noise_e by less than 0.2%.
