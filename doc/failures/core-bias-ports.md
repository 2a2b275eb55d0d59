# The first bias cut had a zero-current state

The first bias cut put the reference unit in a wide-swing cascode arrangement, with every PMOS mirror cascoded from vbpc and vbpc derived from vbn. In the dc bench the operating point settled at vbp = VDD with all branches off at every corner (schematic), because the cascodes needed vbpc, vbpc needed vbn and vbn needed a cascoded branch, a loop with a zero-current state. The same cut also left the ibias pin unconnected, since ibias and vbp are separate ports and a subcircuit cannot join two ports without a device. We now pass the pin current through an on NMOS (about 20 mV drop) into the two-unit reference at vbp, and feed vbnc from an uncascoded unit and vbpc from a copy of the vbnc diode, so every bias line follows from vbp alone. A supply ramp from 0 V reaches the DC operating point at tt, ss_cold and ff_cold without a start-up circuit (scratch transient, schematic).
