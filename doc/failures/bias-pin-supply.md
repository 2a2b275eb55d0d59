# The bias pin follows vdd

The bench feeds the bias input with 10 uA and 1 MOhm in parallel. Xpass had its gate on vdd, so the pin sat about 20 mV below vbp and followed vdd. Each volt of supply moved the pin current by about 1 uA (9%), every bias current followed, and the tail node moved by about 10 mV/V. The pair's gate capacitance, about 240 fF from each gate to the tail, turns that into charge on Cf and on the held input. In a scratch AC deck of the core at tt this was -0.07 V/V of the column's -0.23 V/V, measured by replacing the 1 MOhm with 1 TOhm.

We made Xpass an lvt source follower (W=64, L=0.5) whose gate vbx is a diode (W=2, L=2) fed by an always-on lvt PMOS with its gate on vss. The pin now sits at 0.13 to 0.19 V at the corners and moves 0.07 to 0.11 V per volt of vdd, and it stays at least 0.25 V below vbp at ss_cold. No bias line rests at zero current, so no start-up is needed. A 1 us supply ramp brings every bias line to its operating point at tt, ss_cold, ff_cold and ff at 85 C and 1.62 V (scratch transient of the core, schematic).

Two other gates were tried. On vbnc the column figure fell to -0.16 V/V, but vbnc comes from vbp, so that bias can rest at zero current. A gate fed about four fifths from a small device on vbp and one fifth from the always-on device cut the pin's slope to 0.04 V/V, but the stability bench then found a second operating point in reset at ss_cold_lowcap, with vbp below ground, and it was dropped.

The pin is now about 0.45 V lower, so the bench source delivers about 0.45 uA less through its 1 MOhm. The reference is W=30.15 instead of two units of W=32, so the tail keeps its former current.
