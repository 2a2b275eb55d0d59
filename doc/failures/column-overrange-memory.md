# An over-range row leaves memory in the next reset read

The first column benches started the photodiode at its power-up level, about 1.0 V below the bitline, so the dark flushing row transferred about 1.3 times full scale (0.77 V of CDS output at ss_hot). In the linearity bench at ss_hot the next row, which carries no charge, then read 1.8 mV low against the endpoint line, and inl_pct was 0.363% (schematic), while rows further on were clean. The follower is still moving after the 50 ns discharge pulse ends, and its gate coupling lifts the floating sfg before the read switch closes. We now start the photodiode at the reset level with an initial condition at vref, so the flushing row is the dark row that it was meant to be, and the linearity bench reads 0.045% at ss_hot (schematic). The memory after a row well above full scale was left at that point. The part carried by the follower's gate was since removed by holding sfg at vss until just before the reset read (see the note on row-to-row memory through the follower gate), and the memory bench prints what is left as recovery_mv. On the present column the over-range pixel itself is not emptied by one read, most at the 1.62 V corners, and its next read is up to 3.5 mV high (ss_cold, datasheet, memory and over-range).
