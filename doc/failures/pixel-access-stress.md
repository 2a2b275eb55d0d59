# The access switch saw more than its rating

The testbench drove acc from -0.5 V to vdd. At the start of a full-scale transfer the photodiode sits near -0.25 V, so at 1.98 V the access switch's gate stood about 2.2 V above its channel, and about 2.5 V after an over-range row, when the photodiode falls near -0.65 V. Every terminal pair of the pixel's access switch must stay within 1.98 V, the highest supply at which the specification runs it.

Fix. acc now swings from -0.5 V to 1.3 V at every supply (param v_acc_high in the testbench pixel), and the readout bench's preset transistor uses the same levels. 1.3 V above the over-range photodiode is 1.95 V, and 1.3 V above the -0.5 V p-well is 1.8 V. At the end of transfer the switch still has 0.75 V of gate drive over vref with its body 1.05 V below its source, which at slow devices and -20 C leaves it near threshold. That is enough, because the photodiode is 15 fF and the switch only has to equalize it with bl within 350 ns. The memory bench prints access_stress_v, the largest voltage between any two terminals of the access switch over its full-scale and over-range rows, and the project row access_stress holds it to 1.98 V at every corner. That row covers a pixel lit after its row's reset, and reads 1.80 V at the five corners (signoff sim of memory, extracted core). A pixel already at its clamp when the reset lifts bl is not covered, and at 1.8 V and above its switch can see more than 1.98 V (datasheet, pixel levels).
