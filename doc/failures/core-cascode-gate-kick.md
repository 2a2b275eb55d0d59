# The output cascode kicks vbn on the drawn core

With the core drawn and extracted (capacitance only), the readout bench gave settle_ns 426.7 ns at ss_hot, a locked corner, and 700 ns at ff, 85 C, 1.62 V; the memory bench gave -0.394 mV at ff_cold. On the schematic the same rows read 281 ns, 259 ns and 0.127 mV.

Cause. The output cascode Xdrvc took its gate from vbn, the gate line of the 24 sink units. Each vo step of about 0.65 V reaches vbn through the cascode's drain-gate capacitance and the wiring beside it, and vbn recovers through its diode on about 2.3 pF of sink gates. In a probe of every bias line (readout bench at ss_hot, extracted core) vbn rose 3.1 mV 50 ns after acc rose and decayed with about 100 ns, and vo, with the drift line taken out, overshot by +0.82 mV at 350 ns and came back into the 0.6 mV band only at 427 ns. The extracted core settles its main pole a little slower than the schematic, so the tail, which stayed inside the band on the schematic (+0.50 mV, doc/failures core-settling-fast-hot), left it. The same kick on the fall in reset was still decaying at the reset sample, which is the memory after a full-scale row.

Scratch runs on the extracted netlist at ss_hot: removing the 45.8 fF of vo-to-vbpo wiring changed nothing (+0.76 mV); an ideal DC copy of vbn on the cascode gate alone left +0.19 mV and settled in about 310 ns; 1 uF on every bias line removed the tail but slowed the step to about 350 ns.

Fix. The output cascode has its own gate line, vbno: one sink unit as a diode fed with 10 uA by two tail units (circuits/lepca_ota.spice, drawn in layout/lepca_core.tcl). The line is small, so the kick on it is large but over within a few ns, and nothing else hangs on it. On the extracted core: settle_ns 313.6 ns at ss_hot and 293.0 ns at ff, 85 C, 1.62 V; memory 0.004 mV at ss_hot and 0.037 mV at ff_cold (signoff sim of readout and memory at ss_hot and ff_cold). pm_reset is 51.0 deg worst (ff_cold) and pm_readout 88.5 deg (stability bench, five corners). pair_offset 1.66 mV sigma (signoff run of the core configuration). The extra branch costs 10 uA.
