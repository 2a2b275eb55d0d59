LEPCA linearity: dark flush, nine charges from 0 to 75000 e- in a mixed order
.include circuits/lepca_bias.spice
.include circuits/lepca_ota.spice
.include circuits/lepca_core.spice
.include circuits/lepca_cds.spice
.include circuits/lepca_buffer.spice
.include circuits/lepca_column.spice
.include benches/lib/bench_pixel.spice
.include benches/lib/bench_supplies.spice
.include benches/lib/rows_linearity.spice

* DUT
xpixel pd bl acc pwell 0 bench_pixel
xbitline bl 0 bench_bitline
xcolumn vdd vss 0 bl vref vbot ibias rst shr shs rd pre selr sels out lepca_column

.include benches/lib/column_tran.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xcolumn.vo) v(bl) v(pd) i(vdd)
run
wrdata linearity.txt v(out) v(xcolumn.vo) v(bl) v(pd) i(vdd)
.endc
.end
