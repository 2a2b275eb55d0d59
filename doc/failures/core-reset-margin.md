# Unity-gain reset leaves little phase margin

In reset the loop has a feedback factor of 1 instead of about 1/40, so its crossover sits 40 times above the readout crossover, near 150 to 300 MHz for a readout time constant of about 40 ns. The first two-stage cut (PMOS lvt driver, Miller 1.6 to 2 pF with about 580 Ohm) gave 32 degrees with C_R and 39 degrees without it at tt in the stability bench (schematic). In scratch variants of the same bench an ideal first stage raised the margin to 80 degrees at ss_hot and an ideal mirror alone gained 8 to 10 degrees, so the first-stage fold and mirror nodes were the main cause, together with the output pole under the C_R load. We moved the output stage to an NMOS driver with a PMOS unit load, kept the driver short and narrow, used a shorter input pair (W=400 L=0.35, half the drain and gate capacitance), and set Cc to 1.85 pF with about 770 Ohm. The stability bench now gives 50.6 to 58.6 degrees in reset and 86.9 to 89.1 degrees in readout at the four corners (schematic). The worst cases are ff_cold with C_R and ss_cold without it, and they pull Rz in opposite directions, so the margin left for the extracted layout is about 5 degrees.
