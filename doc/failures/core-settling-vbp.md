# The output step settles slowly through vbp

The first transfer run settled to 0.6 mV only after 418 ns at tt (transfer bench, schematic), with vo drifting by 10 mV after the main step. The 0.6 V step couples into vbp through the drain-gate capacitance of the 40-unit output load, and vbp recovers with its source resistance of about 8 kOhm on 17 pF of gate load, a time constant near 130 ns. Replacing vbp with an ideal source for the whole amplifier gave 226 ns, and for the tail alone 257 ns, so the tail current following vbp was the main path. The tail gate now sits behind a 55 kOhm high-resistance poly resistor, which leaves the DC bias unchanged and gives 212 to 323 ns at the four corners (transfer bench, schematic). The slowest corner, ff_cold, still shows a 0.7 mV droop over 200 ns, probably from the slow recovery of vbnc (it moves by 7 mV during the step). Bypass capacitors on vbn, vbnc and vbpc made it worse (384.7 ns). In the readout column bench this filter later proved far too slow and was removed (see the note on the tail filter in the column).
