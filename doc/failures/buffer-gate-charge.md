# Follower gate charge bends the transfer through the hold capacitor

A follower wide enough to hold the 50 uA source above 0.23 V at ss_cold (W=960 L=1.5 nf=96) passed the dc bench at every corner, 0.032% at worst (schematic). Its gate, however, presented 63 to 77 fF, and the step bench, which passes nine levels from a 1.5 pF hold capacitor, measured 0.071% at tt and 0.077% at ff_cold through the capacitor (schematic). The gate charge follows Vsg and the gain 1 - A, so any bend in them is shared onto sfg in proportion to the gate area over the hold capacitance, and it adds to the bend of the follower itself. We cut the source to three units (15 uA) and the follower to W=240 L=1.5, which keeps the same current density and headroom with a quarter of the gate area. The step bench then reads 0.030% to 0.039% and the dc bench 0.011% to 0.040% at the four corners (schematic). The out node now slews at about 7.5 V/us into 2 pF, and the full-scale step still settles to 0.6 mV within 149 to 184 ns.
