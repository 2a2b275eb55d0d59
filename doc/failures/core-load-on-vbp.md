# The output load kicks vbp

With the tail filter removed and the output load still on vbp, the readout column bench settled in 613.4 ns on the rising step and 358.2 ns on the falling step at tt (scratch run, schematic). At 200 ns after acc rises vo was still 12 mV off, and every bias line drifted back with one time constant of about 140 ns, that of the vbp diode on its gate load, because the drain-gate capacitance of the 40-unit load carries the whole 0.6 V vo step onto vbp and the other lines follow vbp. With an ideal source on the load gate alone (scratch run) the rising step settled in 223.7 ns, and an ideal source on the output cascode gate as well gave 279.3 ns, so only the load needed its own line. The load now takes its gate from a local diode of two units fed with 10 uA by one NMOS unit on vbn, so the kick returns to vdd and never reaches vbp. The readout bench now gives 220.6 ns at tt, 197.2 ns at ss_cold, 280.9 ns at ss_hot and 182.2 ns at ff_cold (schematic). A local diode of four units at 20 uA gave 223.6 to 284.1 ns and no better margins, so the smaller one was kept for power.
