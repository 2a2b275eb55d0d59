# The tail filter settles slowly in the column

The first two-stage cut put the tail gate behind 55 kOhm of res_high_po to keep the vo step out of the tail current. In the readout column bench it settled in 1058.9 ns on the rising step and 907.4 ns on the falling step at tt (schematic), against 400 ns. The resistor and the gate of the 80-unit tail (about 14 pF) have a time constant near 0.8 us, so every kick on vbp reaches the tail as a drift that lasts about a microsecond. The tail node follows the tail current through the pair's Vsg, and the pair's gate capacitance (about 0.8 pF on the bl side) turns that drift into charge on Cf, where 15 uV on the tail is already 0.1% of the step. We removed the filter and gave the output load its own bias diode instead (see the note on the output load on vbp).
