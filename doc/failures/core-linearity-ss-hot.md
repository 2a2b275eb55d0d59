# Linearity at ss_hot is set by the first row after the flush

With the faster core the linearity column bench reads 0.297% at ss_hot (schematic), against 0.2%, while tt, ss_cold and ff_cold read 0.099%, 0.031% and 0.139%. The error sits at the zero-charge endpoint, which is the row right after the dark flushing row. That flushing row starts from the power-up level of the photodiode, about 1.0 V below bl and well above full scale, so vo reaches 1.316 V and sfg 0.758 V in its signal read (scratch runs of the same bench). The next pre pulse (50 ns) does not bring the follower back, and out is still rising by about 16 mV after pre opens, which lifts the floating sfg and puts 2.2 mV onto the next reset read. In a scratch run with a stronger pre device (W=2 L=0.15) the endpoint error changed sign and the figure read 0.270%, so it depends on the read path and not on the core. The first cut read 0.075% at ss_hot only because its slow settling moved the same row's signal sample by about 1.8 mV the other way. The benches now start the photodiode at the reset level (.ic at vref), so the flushing row is a dark row, and the linearity bench then reads 0.045% at ss_hot (schematic). The memory after an over-range row remains and is described in column-overrange-memory.md.
