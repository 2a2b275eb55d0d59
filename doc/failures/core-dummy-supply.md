# The reset dummy's gate carried vdd onto bl

A 10 mV step of vdd 20 ns after the reset sample moved the dark row's CDS output by -5.18 mV, and a -10 mV step by +5.04 mV (dark bench at tt, extracted core), about -0.51 V/V. Between the samples the reset dummy's gate sat at vdd through its local inverter, and its channel, overlap and gate wiring, about 5 fF, put the step times 5 fF of charge on bl, which the loop moved onto Cf: about -0.25 V/V. The rest was the OTA's own supply rejection (doc/failures core-supply-rejection, bias-pin-supply).

The pedestal is in both samples and cancels, so the dummy only bought vo headroom. Without it the reset level rose by about 160 mV at tt (schematic). The dummy and its inverter are gone, and the switch of the reference hold now does the dummy's work from the other input. It opens with the reset switch on the same rst edge, and its channel charge lowers the held input, which the noise gain carries to vo against the reset switch's rise (doc/failures array-shared-reference). rst is low between the samples and comes from the row driver referred to vss, so no gate that sits at vdd faces bl or vrefh any more.
