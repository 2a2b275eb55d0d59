# Slow settling at fast devices and 85 C

The readout bench gave 460 ns at ff, 85 C, 1.62 V (schematic, first cut). With the leakage drift taken out by a line fitted over the end of the hold, the rising step still needed 424 ns, and its error crossed zero near 270 ns and came back as a 1.05 mV overshoot at 350 ns that decayed over about 200 ns. In a scratch run with 1 uF on vbn the overshoot was gone, but the step then settled in 399 ns with a clean time constant of 57 ns. So two things were at work:

- The main pole was slow. The readout crossover at this corner was 2.8 MHz against 5.2 MHz at ss_cold_lowcap (stability bench), because the lvt input pair had only 0.18 V of Vsd and its output conductance took 43% of the signal current at the fold nodes.
- The 0.6 V step at vo reaches vbn through the drain-gate capacitance of the output cascode Xdrvc, and vbn recovers through its diode on the 2.3 pF of sink gates. The common-mode kick on the sinks leaves a small differential error that first speeds the step and then overshoots.

The fix of the first point is the one described in the note on the reset margin at low MIM capacitance (smaller input pair, lower fold nodes). The readout crossover at ff_hot_lv is now 3.34 MHz, and the rising step settles in 258.6 ns with a 0.658 V step (readout bench, ff_cold at 85 C and 1.62 V, schematic). The vbn kick remains and peaks at +0.50 mV, 350 ns after acc rises, which is inside the 0.6 mV band. We kept it, because holding vbn with 1 uF in the same run slowed the step to 318 ns.
