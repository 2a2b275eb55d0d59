# A filter on the output-load gate does not help

With the tail gate on vbp and the 55 kOhm resistor moved between vbp and the gate of the 40-unit output load, the readout column bench settled in 1099.1 ns on the rising step and 778.6 ns on the falling step at tt (scratch run, schematic). The vo step still couples into the filtered gate through the load's drain-gate capacitance. The resistor only delays that charge, and it drains into vbp over the 385 ns of the resistor and the 7 pF of load gate, so the tail sees a slower version of the same kick. We dropped the filter and gave the load a diode of its own that returns the charge to vdd (see the note on the output load on vbp).
