* lepca_core, extracted by Magic
.subckt lepca_core vdd vss bl vref vo vfb rst ibias vbp vbpc
.ends
