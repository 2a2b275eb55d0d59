# Row-to-row memory through the follower gate

The dark bench now reads a dark row after a dark row, after a full-scale row and after a row of 1.5 times full scale. With the first row timing, the dark row after a full-scale row read 0.71 mV below the one after a dark row at ss_hot, and the dark row after the over-range row read 2.0 mV below it (a scratch copy of the dark bench with those rows, schematic). Both errors sat in the reset read, where out was 0.8 and 2.2 mV high, while the signal reads moved by less than 0.2 mV.

The cause is the follower's gate charge. The discharge pulse on sfg lasted 50 ns. After a full-scale row out falls through the follower as soon as pre rises, drags sfg about 0.1 V below vss through the follower's gate capacitance, and recovers at the pace of the 15 uA source into 2 pF, so out was still rising by about 0.1 mV/ns when pre fell. sfg then floated with a gate charge that depended on the previous level, and after a dark row the same node drifted the other way. Because about 2 pF of the follower's gate is referred to out while sfg has only tens of femtofarads to ground, the difference in out at release was shared onto C_R at roughly the ratio of the gate capacitance to C_R.

We now hold pre high from the start of every row until 50 ns before selr rises, so out has about 1.5 us to settle at one Vsg above vss before the gate floats. The second pulse, before the signal read, stays 50 ns because it follows the reset read, whose level does not depend on the previous row. Holding sfg at vss beside the held plates is the condition the droop bench already assumes. With this timing, memory_mv is 0.006 to 0.13 mV and recovery_mv is -0.05 to 0.43 mV over the five corners of the column configuration and the crossings ss_hot_lowrc and ff_hot_lv (dark bench, schematic, nominal devices).

The linearity bench used to climb from dark to full scale, so the memory was nearly linear in the level and the endpoint fit took it up. It now runs the eighths in the order 0, 8, 1, 7, 2, 6, 3, 5, 4. Two effects show in that order and stay open:

- The signal sample itself still depends on the previous row by up to 0.27 mV at tt (vo at the signal sample, full scale after dark against full scale after seven eighths), which is the settling of the main step with C_S starting from the previous held level.
- Without the memory, the bow at ff, 85 C and 1.98 V is no longer partly offset. A climbing order reads 0.149% with the old discharge pulse and 0.184% with the new one, and the mixed order reads 0.189% (linearity bench, schematic).
