# Reset margin at slow devices and low MIM capacitance

At ss, -20 C, 1.62 V with res high and cap low (corner ss_cold_lowcap), the stability bench gave 41.4 deg in reset without C_R and 52.8 deg with it (schematic, with the estimated wire loads). The crossing corners were also short: 43.8 deg without C_R at ss_cold_hv and 48.1 deg with C_R at ff_hot_lv. Above the zero of Cc and Rz the loop gain without C_R flattens at about gm1 (Rz - 1/gm2), which is 1.5 at ss_cold_lowcap, so the crossover climbs to 330 to 400 MHz into the fold, mirror and reset-switch poles. The effective gm1 (after the fold-node loss) spread from 1.4 mS at ff and 85 C to 2.65 mS at ss, -20 C, 1.98 V, and the poly Rz moves by 15% with the res corner, so no Rz served both the cold corners without C_R and the hot corners with it (scratch sweeps of l from 10 to 19, best worst case 41 deg).

We narrowed the gm1 spread and cut the input capacitance instead:

- The input pair went from W=400 to W=240. Its gate capacitance was a third of the bitline node, so the readout feedback factor rises and gm1 can fall at the same readout bandwidth. W=160 and W=120 gave more margin, but the pair offset then read 2.5 mV sigma at tt against the 2.0 mV row (offset bench, 30 samples, schematic).
- Xn2 and Xn3 went from W=1 to W=1.6, which lowers vbnc and the fold nodes. At ff and 85 C the lvt pair's Vsg is only 0.18 V, so its Vsd was 0.18 V and its output conductance (0.53 mS) took 43% of the signal current from the cascode. Its Vsd is now 0.42 V. The sinks sit near their Vdsat (0.93 of it), which costs about 2 dB of DC gain at ff_cold.
- The mirror went from W=8 L=0.5 to W=10 L=0.7, which takes its offset from about 0.9 mV to about 0.6 mV.
- Cc went from 1.85 to 1.77 pF, the reset switch from W=6 to W=7 and its dummy from W=3 to W=3.3 (pedestal -4.1 to +20.8 mV over the eleven corners, pedestal bench).

The stability bench now gives 49.4 deg without C_R and 59.5 deg with it at ss_cold_lowcap, and at least 50.7 deg in both states at every corner of the column and crossing configurations, with the readout margin at 88.3 deg or more (schematic, wire loads removed). The worst cases are ss_cold_lowcap without C_R and ff_hot_lv with C_R.
