# Column model

The model (lepca/model.py) gives the column's gain error, settling time and the noise of each row phase from small-signal equations. Its parameters come from block runs at the same corner, made by the `model` bench (lepca/modelbench.py, decks in benches/model/). The same bench runs the transistor noise estimate of lepca/noise.py in its own folder and prints `noise_agreement_pct`, the distance between the two read-noise figures. Every model figure is an estimate.

## Equations

- Feedback factor with the access switch open, beta = Cf / (Cf + C_in), where C_in is everything else on bl (bitline, OTA input, reset switch). In transfer, C_pd is added. The noise gain is 1/beta, about 43 at tt.
- Amplifier: A(f) = A_dc / ((1 + jf/p1)(1 + jf/p2)) with p1 = GBW / A_dc. Input-referred voltage noise S_v = S_white + K / f^alpha. Input current noise S_i, the current that the amplifier pushes into each of its inputs (mostly the tail node's noise through the input pair's gate capacitance), taken as the measured spectrum. The same current goes into both inputs.
- Held reference input. While rst is open, the OTA's reference input sits on its own 4 pF, which with the pair's gate and the wiring gives C_held (4.5 pF at tt on the extracted core). The current lifts bl by i / (jw (Cf + C_in)) and the held input by i / (jw C_held), and the two partly cancel at vo, so the samples see S_i (1/(Cf + C_in) - 1/C_held)^2 / (2 pi f)^2 at the input. With rst closed the held input is on vref through the hold switch, and the reset term takes it as quiet.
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

The held input is put on a quiet source in ota.spice, so S_v is the amplifier's own and the current into it can be read as the one into bl is. The bench prints `input_current_mismatch_pct`, the rms difference of the two currents against their mean at 1 MHz (see the table below). The servo's bl drive is referred to a copy of the reference (1280 Ohm and 1 F) and not to vref, because the current that vbl and vfb drive into bl returns through it, and through vref's 1280 Ohm share it read R_reset as 1.47 kOhm in place of 193 Ohm at tt. The access switch's gamma is its noise density at pd at 100 kHz times |Y|^2 over 4kT Re(Y), 0.74 to 0.80 over the corners. With acc at 1.3 V and bl near 0.55 V the switch is close to threshold (R_acc 255 kOhm at tt), and the kit's channel noise there is below that of a resistor of R_acc.

GBW is taken where |A| equals the noise gain, the loop's crossover, because the read noise depends on the loop near that frequency. The second pole comes from the phase where |A| reaches 1. At the slow corners that phase is within a few degrees of -90, so the second pole lands far out (4 to 15 GHz) and only the reset-phase figures feel it.

## Agreement with the transistors

From the model bench in a local `signoff run signoff/lepca.toml` on the final column (held reference input on 4 pF, bottom-plate pin vbot, acc at 1.3 V), at the five corners, with the extracted core and the schematic sample-and-hold and buffer. Figures in e- rms.

| Figure | tt | ss_cold | ss_hot | ff_cold | ss_cold_lowcap |
|---|---|---|---|---|---|
| noise_agreement_pct | 0.1 | 2.4 | 1.3 | 0.7 | 0.6 |
| read noise, model | 132.5 | 126.5 | 154.5 | 113.9 | 109.2 |
| read noise, estimate | 132.6 | 123.5 | 156.5 | 114.7 | 108.6 |
| OTA after CDS, model | 116.0 | 109.2 | 133.3 | 101.1 | 95.3 |
| OTA after CDS, estimate | 115.6 | 105.4 | 133.9 | 101.6 | 94.3 |
| photodiode, model | 62.8 | 62.2 | 76.0 | 51.6 | 52.4 |
| photodiode, estimate | 63.1 | 62.1 | 78.2 | 52.0 | 52.6 |
| buffer, model | 12.3 | 14.2 | 18.0 | 8.8 | 10.4 |
| buffer, estimate | 15.2 | 16.6 | 21.4 | 11.3 | 12.3 |
| reset sample, model | 96.0 | 91.5 | 135.3 | 83.9 | 78.6 |
| reset sample, estimate | 91.3 | 86.4 | 105.9 | 80.2 | 75.0 |
| frozen at reset, model | 598 | 576 | 687 | 506 | 540 |
| switch share | 395 | 380 | 447 | 338 | 356 |
| amplifier share | 448 | 433 | 521 | 377 | 406 |
| read noise without CDS, model | 609 | 587 | 704 | 516 | 548 |

| Model figure | tt | ss_cold | ss_hot | ff_cold | ss_cold_lowcap |
|---|---|---|---|---|---|
| noise gain | 43.1 | 40.0 | 41.2 | 45.2 | 44.6 |
| GBW (MHz) | 162 | 170 | 133 | 197 | 215 |
| A_dc at vref (dB) | 93.7 | 99.5 | 95.8 | 91.1 | 99.5 |
| white noise (nV/rtHz) | 4.80 | 3.93 | 5.51 | 4.21 | 3.90 |
| noise at 1 kHz (nV/rtHz) | 80.5 | 76.4 | 80.3 | 80.5 | 76.4 |
| gain error at vref (%) | 0.090 | 0.043 | 0.068 | 0.126 | 0.048 |
| gain error change over vo (%) | 0.031 | 0.015 | 0.046 | 0.072 | 0.017 |
| INL from A_dc(vo) (%) | 0.004 | 0.001 | 0.002 | 0.009 | 0.006 |
| settling (ns) | 297 | 262 | 346 | 254 | 231 |
| held input, C_held (pF) | 4.51 | 5.00 | 5.03 | 4.02 | 4.02 |
| input current mismatch at 1 MHz (%) | 17.6 | 21.2 | 16.8 | 18.5 | 21.4 |
| access switch gamma | 0.77 | 0.76 | 0.80 | 0.74 | 0.76 |

Two terms moved when the reference input became held, and each was corrected where it arose. With the held input left on its capacitor in ota.spice and the current taken as bl's alone, the model's OTA term at tt was 116.1 against 103.7 e- on the schematic (agreement 12.0%), because the held input's noise was folded into S_v and the cancellation of the two currents was lost. With gamma taken as 1, the photodiode term was 71.5 against 63.0 e-. On the extracted core the two input currents differ by 17 to 21% rms at 1 MHz (4.5% on the schematic with the held input on 2 pF), which was not traced further. The model still takes them as one, and the OTA term agrees within 4% at every corner.

The terms that differ by more than a few percent, and why:

- Single samples (model 4 to 40% high, most at ss_hot). The estimate puts a noiseless 10 GOhm DC path across Cf, which sets the loop's noise gain to near 1 below about 800 Hz, where the OTA's 1/f noise is largest. The model has no DC path, as the switched circuit has none. After CDS the low frequencies cancel in both, and the two agree within 4%.
- Photodiode (formerly 6 to 8% high). The model then took the access switch's channel noise as 4kT/R_on, which gives kT/C_pd, while the kit gives less. It now takes gamma from the pixel block run, and the term agrees within 3% at every corner.
- Buffer (model 14 to 22% low). The block runs hold C_R's top plate on a source, so the bottom-plate switch (about 6% of the output density at 10 MHz in the estimate's read phase) is left out, as are the follower's 1/f noise and any excess of the read switch's channel noise over 4kT/R_on. The buffer is about 1% of the total variance, so this moves the total by less than 0.5%.
- Frozen at reset. The model gives the whole charge frozen on bl, C_in v_bl + Cf(v_bl - vo). The estimate's `noise_frozen_e` is only vo's noise in reset referred through Cf. The two are different quantities, and both cancel with CDS. The switch share is kT(C_in + Cf) scaled by how far the loop, at about 160 MHz, holds bl against the switch's corner with Cf, which lies at tens of GHz (R_rst 100 to 400 Ohm), so our amplifier is slow for the switch. The amplifier share is its own noise frozen on C_in at the unity-gain bandwidth. With the current probe on bl, the reset run also picks up the reset switch's channel noise, so the reset amplifier takes the input current measured with rst open, and the switch is counted once.
- C_in. In the five-corner tables the servo referred bl to vref, which moved by about 1.5% of the bl swing through its 10 Ohm source and C_R, so C_in read about 1.5% low (doc/runs/model_bitline.md). The servo now refers bl to a quiet copy of the reference.
- Settling (model 297 ns at tt against 274 ns in the readout bench at tt). The model settles a 0.6 V step from rest through the loop's two poles, while the readout bench's step follows the photodiode's charge through the access switch and is judged against a drifting final value. The difference has not been traced further. The model's figure gives the order of the settling time and gates nothing.
- Bias pin. The estimate's read noise includes `noise_bias_e`, each column's own 1 pA/rtHz on the bias pin through its transfers to both samples, and the model leaves this term out.
- INL (model 0.004% at tt against 0.089% in the linearity bench). The model's INL comes only from A_dc(vo). The transistor INL is set by the sampling gates' channel charge and the follower, which the model does not hold.

## The compensation fault

The planted fault cc_halved (tests/faults/cc_halved.patch) draws Cc at half its area. On a patched copy at tt, the model bench's block runs give GBW 318 MHz against 162 MHz, and the model's read noise rises from 140.7 to 169.3 e- (the estimate from 137.7 to 168.5 e-), while its settling falls from 298 to 146 ns. The fault is caught by pm_reset at every corner (21.6 deg worst at ss_cold_lowcap).

## Records

`make records` (lepca/records.py) runs the model's sweeps at tt with transistor points beside them: read noise against the OTA's bandwidth with and without CDS (doc/runs/model_bandwidth.md, doc/plots/noise_bandwidth.png), against Cb and with settling against Cb (doc/runs/model_bitline.md), against Cf (doc/runs/model_feedback.md), and the transfer curve with the gain error and INL from A_dc(vo) (doc/runs/model_transfer.md).

## Row noise

The noise bench (lepca/noise.py) also estimates the row noise, the noise of the sources that every column of a row shares. It is common to the row, so it shows as a streak and is kept out of `read_noise_e`. The sources are vref and vbot at 20 nV/rtHz each, vdd at 100 nV/rtHz, the array's ground against the column's vss at 20 nV/rtHz and the row's shared bias line at 1 pA/rtHz, white from 1 kHz to 100 MHz. The references and vdd are taken against vss at their whole-row sources (vref_src and vbot_src behind the per-column share of 1280 Ohm and 15.6 pF), the ground on vgnd and the bias noise on the bias pin's sink (iibias). The same pin transfers, with each column's own 1 pA/rtHz, give `noise_bias_e`, which is part of the read noise. One source drives both samples, so its two transfers are combined with their phase: the CDS output density is |H_S(f) exp(j 2 pi f dt) - H_R(f)|^2 S_x(f), where H_R and H_S are the complex transfers to the voltage across C_R and C_S from `.ac` at the servoed bias points of the two sample decks, and dt is 650 ns. The sweep is linear, 10 kHz apart. The result is referred to the input with the read noise's conversion gain. Every figure here is an estimate.

The same runs give the sensitivity to noise between the array's ground (the bitline's far plate, the photodiode and the pixel p-well, on vgnd in benches/noise/column.spice) and the column's vss, and vo per vdd at the two samples' bias points.

| Figure | tt | ss_cold | ss_hot | ff_cold | ss_cold_lowcap |
|---|---|---|---|---|---|
| row_noise_e (e-, at most 25) | 19.5 | 18.7 | 20.9 | 18.3 | 18.1 |
| vref part (e-) | 0.4 | 0.4 | 0.4 | 0.4 | 0.5 |
| vbot part (e-) | 11.6 | 12.7 | 13.0 | 10.1 | 9.7 |
| vdd part (e-) | 15.6 | 13.7 | 16.4 | 15.3 | 15.3 |
| ground (e- per nV/rtHz) | 13.4 | 15.4 | 13.7 | 12.8 | 13.1 |
| vo per vdd at the samples, 10 kHz (dB) | -45.1 | -42.9 | -39.6 | -37.7 | -37.6 |
| vo per vdd at the samples, 1 MHz (dB) | -13.5 | -16.2 | -12.7 | -13.5 | -13.6 |

From the noise bench in the same local `signoff run` (extracted core), before the ground and bias-pin terms were part of the estimate and before the pixel's anti-blooming clamp. With both terms and the clamp, the noise bench at tt (extracted core) gives row_noise_e = 39.6 e-, of which the ground gives 23.8 e- (1.19 e- per nV/rtHz) and the bias pin 24.8 e-, so the row is missed. The same run gives read_noise_e = 138.9 e- with noise_bias_e = 24.8 e-. Notes on reading the table:

- vref reaches the samples only through the off hold switch, the layout's coupling and the 10 GOhm DC path of the held input, because the held input keeps it out from reset to reset.
- vbot sits under both hold capacitors during both samples, so it enters each sample whole, low-passed by its share. Its two transfers are equal, so the CDS difference cancels it below about 1/dt (1.5 MHz) and doubles its variance above.
- vo per vdd is about -40 dB at 10 kHz, the amplifier's supply rejection at its input times the noise gain, and rises to about -13 dB near the loop's bandwidth, where the loop no longer holds vo. Its two transfers are nearly equal, so CDS treats it as it treats vbot, and most of the vdd part comes from above 1 MHz.
- Ground noise on the bitline's far plate is charge on bl, so vo sees about Cb/Cf (37 at tt) times the ground voltage within the loop's bandwidth.
- Supply noise during the two reads, which passes the follower, is not included.

The readout-phase decks of the estimate give the held input its own noiseless 10 GOhm to vref, as bl has across Cf, because it floats on its capacitor while rst is open. Leakage through that path puts the held input at 0.519 V in the .op at ss_hot, against 0.545 V in the transient at the samples, and the servo on bl brings vo to the transient's level all the same (schematic, with the held input on 2 pF). With both DC paths doubled (the noise_doubled bench, run directly with `--schematic` on that column), read_noise_e moved from 122.12 to 122.18 e- at tt and from 144.36 to 144.87 e- at ss_hot, and row_noise_e by less than 0.2%.
