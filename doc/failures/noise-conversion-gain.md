# The noise estimate's conversion gain included the DC path

The first noise bench took Cf from the AC voltage on vo for a unit current into bl at 1 kHz. With the 10 GOhm DC path across Cf the corner of that path is near 800 Hz, not below 1 Hz, so the resistor carried a large part of the current and Cf read 23.1 fF instead of 16.7 fF at ff_cold (schematic). The estimate then moved by 11 to 19% when the DC path was doubled (`make noise-doubling`), against the 2% allowed. Cf is now the imaginary part of the admittance at 10 kHz, which a resistive path does not change, and the same run moves the estimate by 0.04 to 0.14% at the four corners. The read noise estimate fell by about 20% with it, for example from 219 to 184 e- at ss_hot.
