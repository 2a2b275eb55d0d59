* lepca_cds
.subckt lepca_cds vdd vss vo vref shr shs rd pre selr sels sfg
.ends
