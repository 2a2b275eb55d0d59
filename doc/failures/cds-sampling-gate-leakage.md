# Sampling-gate leakage into the shifted hold plate

During rd the hold plate sits vref below vo, so after a dark row it is near -0.02 V while the sampling NMOS gate is at vss. A single-device run at ff with 85 C and 1.62 V, not kept as a bench (schematic models), gave 134 pA per um of width for an lvt NMOS at L 0.15 with vo at 0.55 V and 297 pA per um with vo at 1.15 V, while 0.1 mV over 1.6 us on 1.5 pF allows 94 pA for the whole node. We therefore took a regular-Vt NMOS, first as W=10 L=0.25 in two 5 um fingers beside lvt read switches at L 0.15, and the droop bench at ff_cold with temp=85 and vdd=1.62 still read 0.106 mV on C_R in the full-scale row (schematic). With vo at 1.13 V the wide fingers at L 0.25 leak 6.6 pA/um, where 1 um fingers at L 0.18 leak 2.1 pA/um for about half the conductance per um at ss_cold, and the short read switches added 18 pA. The gate is now ten 1 um fingers at L 0.18 and the read switches are at L 0.5, and the droop bench reads 0.035 mV at worst at ff with 85 C at both 1.62 and 1.98 V, and 0.008 mV at ss_hot (schematic).
