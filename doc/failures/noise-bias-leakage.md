# Leakage moved the bias point of the noise decks

The readout-phase noise decks give bl a 10 GOhm noiseless DC path to vo and set vo with a DC current into bl. At 85 C about 8 pA of junction leakage on bl flows through that path as well, so .op put vo at 0.639 V in the reset-sample deck where the transient has 0.557 V at ss_hot, and at 0.893 V against 0.811 V in the signal deck (noise bench, schematic). Even at -20 C the two differed by 20 to 33 mV, mostly from the reset switch's pedestal, which the DC path does not see.

Each deck now servoes the DC current into bl in its own control block. A first step of 10 mV gives the slope of vo against the current, and four Newton steps follow. The target is the transient's vo at the reset sample, at the signal sample and at the end of transfer for the photodiode deck, and the estimate fails when the final .op vo is more than 5 mV away. The servoed current is -8.2 pA in the reset-sample deck at ss_hot, and every .op vo now agrees with the transient to better than 0.1 mV at the five corners of the column configuration.
