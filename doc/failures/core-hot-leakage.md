# Leakage onto Cf at 85 C

During the long acc window of the readout bench, vo drifts by 0.65 mV/us at ff, 85 C, 1.62 V and 0.46 mV/us at ss_hot (schematic). With Cf taken from the full-scale row, that is 10.8 pA drawn out of bl at both corners. An operating point of the stability bench in readout with vo held at 1.15 V gives the junction currents on bl (ss_hot, schematic, the same at ff and 85 C because the kit's junction model has no process corner):

| Junction | Current at 85 C |
|---|---|
| reset switch Xrst, source diffusion on bl | 3.1 pA |
| dummy Xdummy, both diffusions on bl | 3.0 pA |
| access switch of the bench pixel, bl side and photodiode side through the on channel | 1.1 pA |
| input device Xinn, gate | none |
| reset switch channel (Vgs -0.55 V) | below 1 fA |

These are 7.2 pA with the simulator's gmin set to 1e-15 S. The benches keep ngspice's default gmin of 1e-12 S across every junction, which adds 3.7 pA at any temperature, so the readout bench prints leakage_pa = 3.7 pA at -20 C and 10.8 pA at 85 C. The reset switch and dummy currents scale with their diffusion perimeter (about 0.2 pA/um at 0.55 V), so a narrower switch would leak less but would lower the reset margin. Over the 650 ns between the reset sample and the signal sample the drift moves vo by about 0.4 mV, which is present in every row, so it appears as a dark offset and not as a gain error.
