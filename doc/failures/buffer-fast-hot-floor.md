# Follower floor at fast process and 85 C

At the fast and hot crossing (ff, 85 C, 1.62 V), run outside CI, the dc bench reads 0.063% and the step bench 0.127% through the hold capacitor (schematic), against 0.040% and 0.039% at the worst CI corner. Vsg falls to 0.29 V there, so at sfg = 0 the follower has only 0.29 V across it, its gain sags at the bottom of the range, and the gate load there rises from 20 to 28 fF. The follower's Vsg spans 0.29 V (ff, 85 C) to 0.65 V (ss, -20 C). The 0.77 V span of sfg, that 0.36 V spread, the 0.23 V the source needs and about 0.4 V for the follower add up to 1.76 V against the 1.62 V supply. Scratch variants of the step bench with L from 1.5 to 2.5 um and 10 to 15 uA did not bring this crossing under 0.095%, and the longer ones fail at ss_cold, so the block has no fix of its own and the case stays open. The remedies lie outside the block: a bias unit of lower current density, so the source can run nearer 0.15 V, a larger hold capacitor, which shrinks the gate-charge share, or a narrower sfg span.
