* lepca_core
.subckt lepca_core vdd vss bl vref vo vfb rst ibias vbp vbpc
.ends
