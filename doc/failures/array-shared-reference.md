# The column oscillates on a shared reference

A sensor drives vref for a whole 640-column row from one source. With each column's share of a 2 Ohm source with 10 nF of decoupling (1280 Ohm and 15.6 pF in the testbench), the readout bench at tt gave cds_dark_v -307 mV, vo sat at 0.622 V at the reset sample and never settled. With the share of 100 columns on 10 Ohm and 100 pF, vo swung from 0.04 to 1.50 V at about 11 MHz after every reset.

Cause. The hold capacitors tracked vo with their bottom plates on vref. In readout vo follows vref with the noise gain, about 43, so each column loaded vref with about -(43 - 1) x 1.5 pF below the loop's corner, and about -1.5 mS above it. A few hundred ohms of shared source make that loop unstable. The same path carried the reference's noise between the two samples into every column of the row with a gain near 42, about 18 e- of row noise for each nV/rtHz.

Fix. The bottom plates switch to a pin of their own, vbot, which no amplifier input sees. The OTA's non-inverting input is no longer vref itself but vrefh, held on a MIM capacitor through an NMOS switch on rst, first 2 pF and now 4 pF (doc/failures core-supply-rejection). vrefh follows vref during reset and holds from the fall of rst until the next row, so whatever vref does between the two samples, the switch's kT/C included, is the same in both and cancels. The switch is scaled with the capacitor from the reset switch, and its channel charge on vrefh, times the noise gain, offsets the reset switch's charge on bl, so the reset dummy and its vdd-driven gate could go (doc/failures core-dummy-supply). The pair's gate capacitance couples the tail onto the held input and costs about 10% of the readout loop gain, which a smaller capacitor made worse (about 15% at 0.69 pF). With the fix on 2 pF the readout bench at tt read cds_dark_v 0.28 mV and settle_ns 288.8 ns, and the crosstalk bench, on whole-row references, crosstalk_mv -0.027 mV (signoff sim, extracted core). The final column reads cds_dark_v 0.35 mV, settle_ns 274.0 ns and crosstalk_mv -0.024 mV there (signoff run).
