* FOLLOWER
* the buffer alone, its gate on a source at the read level
xbuffer vdd vss sfg out vbp lepca_buffer
vsfg sfg 0 dc {held_level} ac 1

* BIAS
* The core, in reset as during the reads, supplies vbp to the follower's source.
xcore vdd vss 0 blc vref voc voc rstc ibias vbp vbpc lepca_core
xbitline blc 0 bench_bitline
vrstc rstc 0 {vdd}
