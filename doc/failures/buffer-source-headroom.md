# Buffer current source out of saturation at ss_cold

The first cut followed the output span of the voltage plan (LEPCA architecture, section "Voltage plan at 1.62 V"), 0.65 to 1.45 V, with a ten-unit current source (W=160 L=2 nf=20, 50 uA) and a follower of W=160 L=1. The dc bench at ss_cold (schematic) put out at 0.71 to 1.45 V, left the source 0.17 V at the top, where its current had fallen 3.5%, and measured 0.144% endpoint nonlinearity against the follower's 0.06% share of the nonlinearity budget. The cause is the current density of the bias unit (W=16 L=2 at 5 uA). The source bench (schematic) finds the block's source 3.0% below its saturated line at Vsd = 0.15 V at ss_cold and 5.2% at ss_hot, with 86 kOhm of output resistance against 2.5 MOhm, and units two, four and eight times wider still lie 1.8%, 1.3% and 1.0% low at ss_cold. No practical density makes 0.15 V clean, because at 85 C the weak-inversion limit alone costs about 0.8% there. We keep the source at 0.23 V or more instead, where the unit lies 0.6% low, by giving the follower a low Vsg (W/L 160 at 15 uA, 0.65 V at ss_cold), and the dc bench then reads 0.040% at ss_cold.
