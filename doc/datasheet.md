# LEPCA column charge amplifier, SKY130

LEPCA reads one passive pixel per row time onto a column output. An OTA holds the bitline at a virtual ground and integrates the pixel's charge on a 20 fF MIM feedback capacitor. A correlated-double-sampling sample-and-hold stores a reset level and a signal level on two 1.5 pF MIM capacitors, and a PMOS source follower passes both in turn to the column output, where their difference is the signal. A full signal of 75,000 e- gives 0.6 V at the output. The column runs on the 1.8 V devices of SKY130 from 1.62 to 1.98 V and from -20 to 85 C, and draws 1.50 mW at typical.

The reset sample is taken after the reset switch has opened and vo has settled, and before the access switch turns on. The noise frozen on the bitline and on Cf when reset opens is then in both samples and cancels. What remains is the amplifier's noise during the two samples, raised by a noise gain near 43, and the charge left on the photodiode when its access switch opens. Without CDS the frozen charge alone would be about 600 e- (model, doc/model.md).

## Block diagram

```
 pixel (testbench)       lepca_core                        lepca_cds                 lepca_buffer
 PD 15 fF --acc--+-- bl --+-[Cf 20 fF]--+ vfb          +--TG shr--C_R--+
                 |        +--[rst sw]---+  |            |               +--selr--+
             Cb 0.67 pF   +-(-) OTA --- vo +------------+--TG shs--C_S--+--sels--+-- sfg -- PMOS SF -- out
   vref --[hold]-- vrefh --+-(+)   ^                       bottom plates: vbot / vss      ^
                                  |                                                      |
                       ibias -- lepca_bias -- vbn vbnc vbp vbpc -------------------------+
```

| Block | Contents |
|---|---|
| lepca_core (drawn) | cascode bias from the ibias pin, two-stage OTA (cascoded folded first stage, Miller Cc 1.49 pF in readout and 2.3 pF in reset), Cf, reset switch, and the reference hold: the OTA's non-inverting input (vrefh) on a 0.69 pF MIM capacitor to agnd, balanced against the bitline and Cf and joined to vref while rst is high |
| lepca_cds | a 5 kOhm sampling filter from vo, shorted during reset, two transmission-gate sampling gates, C_R and C_S (1.5 pF each), bottom-plate switches to vbot and vss, read switches onto sfg, sfg discharge |
| lepca_buffer | PMOS source follower in its own n-well, 15 uA from a copy of the bias |

## Pins

| Pin | Direction | Level | Load or drive |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | 1.50 mW at typical |
| vss | supply | 0 V | the column's ground, shared by the row |
| agnd | input | 0 V | the array's ground: joined to the node that the bitline's far plate, the pixels and the references' ground sit on, through its own line; it carries only the reference hold capacitor's plate and draws no DC current |
| bl | input | held at vref during readout | bitline of 0.67 pF with the pixels' access switches |
| vref | input | 0.55 V | the OTA's reference, sampled onto the column's 0.69 pF hold capacitor while rst is high; a 640-column row is driven from one source of 2 Ohm with 10 nF |
| vbot | input | 0.55 V | the hold capacitors' bottom plates while they track vo; its own source for the row, also 2 Ohm with 10 nF, never joined to vref inside the array |
| ibias | input | sinks 10 uA, within 10% | current from a source of at least 1 MOhm output resistance and at most 1 pA/rtHz of noise |
| rst | input | 0 / vdd | reset switch, reference hold switch, reset compensation switch through a 10 ns delay, and the bypass of the sampling filter |
| shr, shs | input | 0 / vdd | one minimum inverter each, driving the sampling gates |
| rd | input | 0 / vdd | bottom-plate switch inverters |
| pre | input | 0 / vdd | sfg discharge gate |
| selr, sels | input | 0 / vdd | read switch gates |
| out | output | 0.32 to 1.35 V | 2 pF |

## Operating conditions

| Parameter | Range |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| vref and vbot | 0.55 V, each from one source for the row, 2 Ohm with 10 nF (the testbenches use the per-column share, 1280 Ohm and 15.6 pF) |
| ibias | 10 uA sunk, within 10% (9 to 11 uA); noise at most 1 pA/rtHz of the column's own and 1 pA/rtHz common to the row, white from 1 kHz to 100 MHz; at ss_cold_lowcap the unity-gain reset's phase margin falls below 45 deg with 11 uA on the pin (40.3 deg, against 46.9 deg at 10 uA and 53.9 deg at 9 uA; stability bench, extracted core) |
| row's vdd and vss lines | each at most 0.5 Ohm with 10 nF of decoupling for a 640-column row, as the crosstalk figure assumes |
| agnd | joined to the array's ground, the node of the bitline's far plate, the pixels and the references' ground; noise against vss at most 20 nV/rtHz, white from 1 kHz to 100 MHz, as the row-noise figure assumes |
| photodiode | 15 fF, behind an nfet access switch (W 1 um, L 0.15 um) |
| access switch p-well | -0.5 V |
| acc off level | -1.2 V, and -0.5 V from 20 ns before each row's reset until 200 ns into it, on every row of the array |
| acc high level | 1.3 V at every supply |
| anti-blooming clamp in each pixel | nfet W 2 um, L 0.15 um, gate on the p-well, drain on the array's ground |
| bitline | 0.67 pF |
| full signal | 75,000 e- |

### Pixel levels

The access switch's p-well sits at -0.5 V, below the photodiode's lowest signal level (about vref - 0.8 V at full signal, -0.40 V at low MIM capacitance). Under strong light the photodiode keeps falling until the anti-blooming clamp takes the current: at 100 times the full-scale photocurrent (2 uA) it holds the photodiode near -1.0 V (-0.95 V at ff and 85 C, -1.04 V at ss and -20 C, DC sweep with the kit's models). The off access switch rests 0.2 V below that, at -1.2 V, and then passes under 0.6 pA into bl at tt, ss and ff_cold, and 9 pA at ff and 85 C. Around each reset, the off level moves up to -0.5 V, because closing the reset switch lifts bl for about 20 ns (to 1.26 V after an over-range row at ff_cold, memory bench), and a gate at -1.2 V would then stand more than 1.98 V from it. The reset loop holds bl during that window and takes any current that a bright pixel passes. acc rises to 1.3 V and not to vdd, which keeps the gate within 1.98 V of the p-well and of the photodiode. The clamp's diffusion adds about 1.8 fF to the photodiode. At the clamped level the photodiode's junctions are forward-biased by about 0.5 V against the p-well and pass about 0.25 uA of the 2 uA into it at ss and 85 C. In a photodiode array those electrons can reach neighbouring pixels, and no testbench models that path.

The project row access_stress (memory bench, access_stress_v) covers a pixel lit after its row's reset, as the bench's over-range row is, and reads 1.80 V at the five corners. It does not cover a pixel that is already at the clamp when a row starts. While the reset lifts bl, such a pixel's access switch has bl's level plus about 1.0 V between drain and source, so at 1.8 V and above it can see more than 1.98 V for a few nanoseconds when the reset lifts bl after a bright read. A copy of the memory bench with a second pixel under 2 uA from the row before its own (run once at each corner, not kept as a bench) gave these largest drain-source voltages on that pixel's switch:

| Row start | tt | ss_cold | ss_hot | ff_cold | ss_cold_lowcap |
|---|---|---|---|---|---|
| its own row, after a dark read (V) | 1.73 | 1.66 | 1.59 | 1.93 | 1.69 |
| the next row, after its own over-range read (V) | 2.05 | 1.85 | 1.85 | 2.26 | 1.86 |

At ff_cold the switch stayed above 1.98 V for about 9 ns. After a full-scale row the reset lifts bl to 1.15 V at ff_cold and 0.95 V at tt (memory bench), so a clamped pixel near -1.0 V then sees more than 1.98 V at ff_cold and about 1.93 V at tt. No row of the specification sets this voltage.

## Row timing

```
 ns      0    400 700 750   1100 1350 1400  1550  2090 2150 2250  2840 2950 3000
 rst    _/'''''\________________________________________________________________
 shr    '''''''''''\________________________________________________________/'''
 acc    _______________/''''''\_________________________________________________
 shs    _______________/''''''''''''\___________________________________________
 rd     ______________________________/''''''''''''''''''''''''''''''''''\______
 pre    '''''''''''''''''''''''''''''''''\__________/'\_____________________''''
 selr   _____________________________________/''''''\___________________________
 sels   ____________________________________________________/'''''''\___________
 read                                                ^ reset          ^ signal
```

| Phase | High (ns) | Notes |
|---|---|---|
| rst | 0 to 400 | Cf discharged, the OTA in unity gain, vrefh joined to vref; both switches open together at its fall, and vrefh then holds until the next row |
| shr | -10 to 700 | must be high whenever rst is, because the unity-gain reset is stable only with C_R on vo; the reset sample is taken at its fall, 300 ns after rst falls |
| acc | 750 to 1100 | 350 ns, long enough to move the charge; vo is then within about a millivolt of its final value |
| shs | 750 to 1350 | falls 250 ns after acc, so the kick of acc falling has settled before the signal sample |
| rd | 1400 to 2950 | both bottom plates move from vbot to vss |
| pre | 0 to 1500, 2150 to 2200 | sfg held at vss until 50 ns before each read, so no level is carried from the previous read; when pre rises after a bright read, sfg dips below vss, and at 1.8 V and above the discharge switch then has more than 1.98 V between gate and drain |
| selr | 1550 to 2100 | reset level read at 2090 ns |
| sels | 2250 to 2850 | signal level read at 2840 ns |

Every edge in the testbenches rises and falls in 1 ns.

When pre and rst rise at the start of a row after a bright read, the follower's output (2 pF) falls, and the follower's gate capacitance pulls the floating sfg below vss before the discharge switch (xdischarge in lepca_cds) holds it. The discharge switch's gate is then at vdd and its drain below vss, and the signal read switch (xread_s) has C_S's top plate, still at the bright row's level, on one side and the dipped sfg on the other. A copy of the memory bench that saves sfg and the hold plates (run once at each corner, not kept as a bench) gave:

| After | Figure | tt | ff_cold | 1.62 V corners |
|---|---|---|---|---|
| a full-scale row | sfg below vss (V) | 0.19 | 0.28 | 0.14 to 0.20 |
| a full-scale row | discharge switch, gate to drain (V) | 1.99 | 2.26 | 1.76 to 1.82 |
| an over-range row | sfg below vss (V) | 0.37 | 0.41 | 0.26 to 0.32 |
| an over-range row | discharge switch, gate to drain (V) | 2.17 | 2.39 | 1.88 to 1.94 |
| an over-range row | signal read switch, drain to source (V) | 2.11 | 2.33 | 1.80 to 1.90 |

The 1.62 V corners are ss_cold, ss_hot and ss_cold_lowcap. At tt and ff_cold sfg is back within 10 mV of vss, and the discharge switch within 1.99 V, about 12 ns after pre rises.

## Power-up and interruptions

Start the rows once vdd and the bias current are steady. A row read while either is coming up or returning is not valid, and it leaves the pixels that it reads wrongly reset, so their next read is wrong too.

A copy of the memory bench with six dark rows (run once, not kept as a bench) shows both. With vdd and the pin current rising from zero in 100 ns as the first row started, that row read -148 mV at tt, its photodiode was left 0.17 V above the level that a normal read leaves (0.19 V at ff_cold), and its next read was -145 mV at tt and -158 mV at ff_cold. Every row after that read within 0.04 mV of the settled dark level. With the pin current lost for 2 us over one row's reset and transfer at tt, that row read +102 mV and the next read of its pixel was 6.4 mV off. No time from power-up or from an interruption to the first valid row has been measured, so none is given.

## Performance

The tables of this section were recorded on the previous column, before the agnd pin, the balanced reference hold, the sampling filter and the anti-blooming pixel, and have not been redone. The README's results table gives the worst figures of the present column.

Figures from a local `signoff run signoff/lepca.toml` on the final circuits, which ended SIGNOFF PASS. The core is simulated from its extracted layout (capacitance only), the sample-and-hold and the buffer from their schematics. Every bench drives vref and vbot as the per-column share of a 640-column row's references (1280 Ohm, 15.6 pF). The noise figures are estimates from `.noise` and `.ac` at each phase's bias point with the CDS correlation applied. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, high R and C), ss_hot (1.62 V, 85 C, high R and C), ff_cold (1.98 V, -20 C, low R and C), ss_cold_lowcap (slow devices, 1.62 V, -20 C, high R, low C).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ss_cold_lowcap |
|---|---|---|---|---|---|---|
| CDS output for 75,000 e- (V) | 0.42 to 0.78 | 0.579 | 0.496 | 0.497 | 0.678 | 0.675 |
| read noise after CDS (e-) | at most 250 | 132.6 | 123.5 | 156.5 | 114.7 | 108.6 |
| read noise, stretch (e-) | at most 150 | met | met | missed | met | met |
| settling of the 0.6 V step to 0.1% (ns) | at most 400 | 274.0 | 270.9 | 324.6 | 230.4 | 220.5 |
| phase margin, readout (deg) | at least 55 | 89.2 | 90.3 | 89.5 | 88.9 | 89.8 |
| phase margin, unity-gain reset (deg) | at least 45 | 58.0 | 56.3 | 60.2 | 53.0 | 46.0 |
| nonlinearity, endpoint fit (%) | at most 0.2 | 0.089 | 0.073 | 0.077 | 0.074 | 0.067 |
| offset sigma after CDS, 30 samples (mV) | at most 1 | 0.018 | | | | |
| power (mW) | at most 1.6 at tt | 1.50 | 1.34 | 1.34 | 1.67 | 1.34 |
| model and transistor read noise (%) | at most 20 | 0.1 | 2.4 | 1.3 | 0.7 | 0.6 |

The power limit is set at typical only. The offset is judged at typical with fixed-seed mismatch. The stretch noise row gates nothing and misses at ss_hot by 6.5 e-.

Rows of the project, from the same run:

| Row | Limit | Figure | Where |
|---|---|---|---|
| sampling-gate on-resistance over vo 0.52 to 1.35 V | at most 5 kOhm | 4.75 kOhm | ss_cold |
| hold droop over 1.6 us | at most 0.1 mV | 0.035 mV | ff and ss at 85 C, 1.62 and 1.98 V |
| nonlinearity at fast devices, 85 C | at most 0.2% | 0.121% | 1.62 and 1.98 V |
| settling at fast devices, 85 C, 1.62 V | at most 400 ns | 313.9 ns | |
| reset phase margin at fast devices, 85 C, 1.62 V | at least 45 deg | 46.8 deg | |
| dark row after a full-scale row | within 0.3 mV | -0.045 mV | ss_cold_lowcap |
| row noise after CDS (estimate) | at most 25 e- | 20.9 e- | ss_hot |
| crosstalk, dark column in a full-scale row | within 0.6 mV | -0.041 mV | ff_cold |
| supply rejection between the samples | at most 0.05 V/V | 0.019 V/V | ss_hot |
| settling after acc falls | at most 250 ns | 174.9 ns | ss_hot |

The drawn core's own configuration (signoff/lepca_core.toml) checks DRC, LVS and extraction, and the input pair's offset in unity-gain reset, 1.56 mV sigma against at most 2 mV (30 samples at typical).

## In the array

The tables of this section were recorded on the previous column, before the agnd pin, the balanced reference hold, the sampling filter and the anti-blooming pixel, and have not been redone. The README's results table gives the worst figures of the present column.

The column is meant for a row of 640 columns that share vref, vbot, vdd, vss and the bias line and are read at once. A fault that is the same in every column of a row is a streak, so the row's common figures are held far below the random ones.

| Condition | Value |
|---|---|
| vref source for the row | 0.55 V, 2 Ohm with 10 nF of decoupling |
| vbot source for the row | 0.55 V, 2 Ohm with 10 nF, separate from vref |
| per-column share in the testbenches | 1280 Ohm and 15.6 pF on each |
| reference noise assumed for row noise | 20 nV/rtHz on each of vref and vbot, white from 1 kHz to 100 MHz |
| supply noise assumed for row noise | 100 nV/rtHz on vdd, white from 1 kHz to 100 MHz |

| Figure | tt | ss_cold | ss_hot | ff_cold | ss_cold_lowcap | Source |
|---|---|---|---|---|---|---|
| crosstalk, dark column among 639 full-scale ones (mV) | -0.024 | 0.001 | -0.011 | -0.041 | -0.016 | crosstalk bench |
| crosstalk, full-scale column among dark ones (mV) | 0.004 | 0.000 | -0.000 | 0.011 | 0.003 | crosstalk bench |
| CDS change per volt of a vdd step between the samples (V/V) | 0.002 | 0.002 | 0.019 | 0.006 | 0.006 | supply bench, worse sign |
| vo per vdd at the sample instants, 10 kHz (dB) | -45.1 | -42.9 | -39.6 | -37.7 | -37.6 | noise bench, .ac |
| vo per vdd at the sample instants, 1 MHz (dB) | -13.5 | -16.2 | -12.7 | -13.5 | -13.6 | noise bench, .ac |
| row noise after CDS (e-, estimate) | 19.5 | 18.7 | 20.9 | 18.3 | 18.1 | noise bench |
| of which vbot (e-) | 11.6 | 12.7 | 13.0 | 10.1 | 9.7 | noise bench |
| of which vdd (e-) | 15.6 | 13.7 | 16.4 | 15.3 | 15.3 | noise bench |
| of which vref (e-) | 0.4 | 0.4 | 0.4 | 0.4 | 0.5 | noise bench |
| ground noise, e- of row noise per nV/rtHz | 13.4 | 15.4 | 13.7 | 12.8 | 13.1 | noise bench |

vref reaches the output only through the held input's switch and the layout's coupling, because the held value is the same in both samples. vbot and vdd are not held. The ground figure is the sensitivity to noise between the array's ground (the bitline's far plate, the photodiode's bottom plate and the pixel's p-well) and the column's vss, which no row judges.

### Crossing corners

The corners that the specification's ranges allow beyond the five above were run once by `make crossings` (doc/runs/crossings.md, extracted core): slow devices at -20 C and 1.98 V, fast devices at 85 C and 1.62 V, and slow and fast devices with the passives at the opposite extreme. The worst figures there:

| Row | Worst | Where |
|---|---|---|
| CDS output (V) | 0.496 to 0.677 | slow, -20 C, 1.98 V; slow, 85 C, low R and C |
| read noise (e-) | 173.2 | fast, 85 C, 1.98 V, high R and C |
| settling (ns) | 368.5 | fast, 85 C, 1.62 V, high R and C |
| phase margin, readout (deg) | 88.7 | slow, 85 C, low R and C |
| phase margin, reset (deg) | 45.8 | slow, 85 C, 1.62 V, low R and C |
| nonlinearity (%) | 0.139 | slow, -20 C, 1.98 V |
| power (mW) | 1.67 | fast, -20 C, 1.98 V, high R and C |
| sampling-gate on-resistance (kOhm) | 4.75 | slow, -20 C, low R and C |
| hold droop (mV) | 0.035 | fast, 85 C, 1.62 V |
| dark row after a full-scale row (mV) | -0.046 | slow, -20 C, low R and C |
| settling after acc falls (ns) | 202.6 | fast, 85 C, 1.98 V, high R and C |
| row noise (e-) | 22.6 | fast, 85 C, 1.98 V, high R and C |
| supply rejection (V/V) | 0.025 | slow, 85 C, low R and C |
| crosstalk (mV) | -0.034 | fast, -20 C, 1.98 V, high R and C |

Every row is met there except the stretch noise row and power, which the specification sets at typical only. The access-switch row is left out of this table, because it covers only a pixel lit after its row's reset (see Pixel levels above).

## Noise by phase

The estimate (`noise` bench) and the model (`model` bench, doc/model.md) at each corner, in e- rms at the input, from the same run. The photodiode's charge counts twice because it is read again with the next frame, and the buffer twice because each row is read twice.

| Term | Source | tt | ss_cold | ss_hot | ff_cold | ss_cold_lowcap |
|---|---|---|---|---|---|---|
| reset sample | estimate | 91.3 | 86.4 | 105.9 | 80.2 | 75.0 |
| signal sample | estimate | 90.6 | 83.0 | 104.3 | 79.9 | 73.4 |
| OTA and gates after CDS | estimate | 115.6 | 105.4 | 133.9 | 101.6 | 94.3 |
| OTA and gates after CDS | model | 116.0 | 109.2 | 133.3 | 101.1 | 95.3 |
| photodiode, transfer | estimate | 63.1 | 62.1 | 78.2 | 52.0 | 52.6 |
| photodiode, transfer | model | 62.8 | 62.2 | 76.0 | 51.6 | 52.4 |
| buffer, two reads | estimate | 15.2 | 16.6 | 21.4 | 11.3 | 12.3 |
| buffer, two reads | model | 12.3 | 14.2 | 18.0 | 8.8 | 10.4 |
| total after CDS | estimate | 132.6 | 123.5 | 156.5 | 114.7 | 108.6 |
| total after CDS | model | 132.5 | 126.5 | 154.5 | 113.9 | 109.2 |
| frozen at reset, cancelled | model | 598 | 576 | 687 | 506 | 540 |

The reasons for the differences between the model and the estimate term by term are in doc/model.md. The long records below were made by `make records` on the column before the reference hold and the supply-rejection changes, and were not run again: against the amplifier's bandwidth the read noise after CDS rises from 73 e- for a slow amplifier to 141 e- at our 162 MHz (model, doc/runs/model_bandwidth.md, with the estimate at Cc x1, x2 and x4 within 4.1%). Without CDS the frozen charge keeps the read noise above 390 e- at any bandwidth, the bitline's kT(C_in + Cf) of 375 e- for a slow amplifier and more for a fast one, whose own noise is frozen too.

## Memory, over-range and leakage

From `signoff sim signoff/lepca.toml memory` on the present column at each corner (extracted core, sample-and-hold and buffer from their schematics), each figure the dark row's CDS output against the dark level, in mV at the buffer output:

| Figure | tt | ss_cold | ss_hot | ff_cold | ss_cold_lowcap |
|---|---|---|---|---|---|
| dark level (mV) | 0.268 | 0.188 | 0.398 | 0.320 | 0.305 |
| dark row after a full-scale row (mV) | -0.143 | -0.073 | -0.107 | -0.187 | -0.190 |
| dark row after an over-range row (mV) | 0.477 | 3.488 | 1.927 | 0.098 | 2.932 |
| access switch, largest terminal-pair voltage, pixel lit after its row's reset (V) | 1.80 | 1.80 | 1.80 | 1.80 | 1.80 |

The over-range row lights its pixel at 100 times the full-scale photocurrent from 100 to 700 ns into the row, so the photodiode is at the clamp when acc rises. At some corners such a pixel is not emptied by one read, and its next read carries part of the excess: 3.5 mV at ss_cold (about 520 e-), 2.9 mV at ss_cold_lowcap and 1.9 mV at ss_hot. There vo ends the transfer at vdd, and the loop leaves bl and the photodiode 4.2 mV (ss_cold) below where a normal row leaves them. No row judges the read after an over-range row. A pixel already at the clamp when its row starts is not in this table (see Pixel levels).

The leakage and droop figures below were recorded on the previous column and have not been rerun. At 85 C about 5.6 pA of junction leakage leaves bl (the reset switch and the access switch), so vo drifts by 0.24 to 0.33 mV/us while acc is on (readout bench at ss_hot and at ff, 85 C, 1.62 V; doc/failures, hot leakage). This moves dark and signal rows alike. The hold capacitors droop by at most 0.035 mV over the 1.6 us read at 85 C, because the sampling NMOS is regular-Vt.

## Power and area

| Figure | Value | Source |
|---|---|---|
| power at tt, 1.8 V, 27 C | 1.50 mW | readout bench, extracted core |
| power, worst over the five corners | 1.67 mW at ff_cold | readout bench |
| power of a 640-column row at tt | 0.96 W | 640 times the column |
| OTA current | 0.78 to 0.80 mA at the crossing corners | core_dc bench, schematic (doc/runs/crossings.md) |
| drawn core (bias, OTA, Cf, reset switch, reference hold) | 51,210 um2 | layout/lepca_core.tcl |

The sample-and-hold and the buffer are not drawn. Their MIM capacitors alone take about 1,500 um2.

![Drawn core](lepca_core_layout.png)

## Curves

Each plot names its run in its title. The first four come from `make plots` (benches on the extracted core at the corners named), the last from `make records` (model at tt, with transistor points).

![Transfer and INL](plots/transfer.png)

![Settling of the 0.6 V step](plots/settling.png)

![Loop gain in readout and reset](plots/loop_gain.png)

![Read noise by term over corners](plots/noise_corners.png)

![Read noise against the OTA's bandwidth](plots/noise_bandwidth.png)
