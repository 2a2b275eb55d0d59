# The two-stage amplifier draws more than the plan

The two-stage amplifier draws 714 to 732 uA at the four corners and 727 uA at tt (dc bench, schematic), against the 430 uA of the plan. The first stage needs 400 uA in the tail (80 units) to reach gm1 of 2.0 mS at ss_hot after the fold-node loss, plus two 42 uA branches, and the output stage needs 200 uA for its pole under the C_R load in reset. With the 32 uA bias block the core takes about 760 uA, or about 1.37 mW at 1.8 V, so with the follower (50 uA) and the drivers the column comes to about 1.5 mW, under the 1.6 mW limit but above the 1.0 mW of the plan. Raising the output stage by 20% would lift the worst reset margin by 2 to 3 degrees but would leave almost no room under the power limit, so it was not done. The local bias diode of the output load, added later, takes 10 uA more, so the amplifier draws 738 uA at tt (dc bench, schematic) and the column 1.433 mW at tt (readout bench, schematic).
