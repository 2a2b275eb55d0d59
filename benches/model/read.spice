* READ
* C_R is held at its read level by a source on its top plate, so the probe current
* into sfg sees the read switch and the follower's gate as in the reset read.
xcds vdd vss vo vbot vss shr shs rd pre selr sels sfg lepca_cds
xbuffer vdd vss sfg out vbp lepca_buffer
vtop xcds.top_r 0 {held_level}
isfg 0 sfg dc 0 ac 1
vvo vo 0 {vref_level}
vshr shr 0 0
vshs shs 0 0
vrd rd 0 {vdd}
vpre pre 0 0
vselr selr 0 {vdd}
vsels sels 0 0

* BIAS
* The core, in reset as during the reads, supplies vbp to the follower's source.
xcore vdd vss 0 blc vref voc voc rstc ibias vbp vbpc lepca_core
xbitline blc 0 bench_bitline
vrstc rstc 0 {vdd}
