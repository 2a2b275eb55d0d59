.subckt lepca_column vdd vss agnd bl vref vbot ibias rst shr shs rd pre selr sels out
* vfb joins vo here, so a stability bench on lepca_core can break the loop at that wire
xcore vdd vss agnd bl vref vo vo rst ibias vbp vbpc lepca_core
xcds vdd vss vo vbot rst shr shs rd pre selr sels sfg lepca_cds
xbuffer vdd vss sfg out vbp lepca_buffer
* WIRE LOADS
* estimated wire loads of the column-long nets between blocks
cw_vo vo vss 15f
cw_sfg sfg vss 10f
cw_vbp vbp vss 20f
.ends lepca_column
