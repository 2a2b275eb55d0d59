# Dark offset spread from the pixel access switch

The dark bench at tt gave an offset sigma of 1.46 mV over its 30 fixed-seed samples (mean -46 mV) on the schematic, against the specification's 1 mV. Saving vo, the held levels, sfg and the photodiode per sample showed the whole spread already in vo between the two sample instants (1.55 mV), with the sampling gates, bottom-plate shift, read switches and follower adding 0.03, 0.002, 0.07 and 0.02 mV. Diagnostic runs with single devices made mismatch-free put 1.44 mV on the bench pixel's access nfet, 0.19 mV on the OTA, bias and Cf together, and nothing measurable on the reset switch and its dummy. The cause is the sample order: the signal sample is taken while acc is still high, so the access switch's channel charge, which moves with its threshold (about 20 mV sigma at W 1 um, L 0.15 um in the kit's model), is on Cf in that sample only. A phase table that takes the signal sample after acc falls (acc 750 to 1200 ns, shs 750 to 1350 ns, rd 1400 to 2950 ns, reads at 2090 and 2840 ns) gave 0.21 mV sigma and a mean of -0.86 mV in the dark bench at tt on the schematic. We changed the phase table so that acc falls at 1150 ns and the signal sample is taken at 1350 ns, 200 ns later, with the read phases moved to match (rd 1400 to 2950 ns, reads at 2090 and 2840 ns). With the tight simulator tolerances of the column benches the dark bench now gives a sigma of 0.089 mV at tt over 30 samples (schematic). lepca_cds and lepca_buffer stay as they were, because they are not the cause.
