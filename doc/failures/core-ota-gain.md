# A single folded cascode misses the gain floor

The first cut of lepca_ota was the folded cascode of the plan (PMOS lvt pair W=400 L=0.5, NMOS sinks, NMOS cascodes and a wide-swing PMOS cascode mirror, 425 uA). The dc bench gave a DC gain of 52.8 to 64.1 dB over vo 0.52 to 1.35 V at tt and 40.9 to 62.7 dB at ss_hot (schematic), against the 86 dB floor. The lvt input devices have an output resistance of only 6 to 10 kOhm at these lengths, which sits in parallel with each fold node and caps the cascoded output resistance near 1 MOhm. At 1.62 V the stacked PMOS source and cascode also get 0.27 V at vo = 1.35 V, so one of them leaves saturation at the top of the span. We replaced it with a two-stage amplifier, in which the folded cascode only drives a common-source NMOS stage with a cascoded driver and a single PMOS unit load, which holds 87.3 to 97.7 dB over the span at every corner (dc bench, schematic).
