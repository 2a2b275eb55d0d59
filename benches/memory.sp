LEPCA memory: dark flush, then dark rows after a dark, a full-scale and a clamped over-range row
.include circuits/lepca_bias.spice
.include circuits/lepca_ota.spice
.include circuits/lepca_core.spice
.include circuits/lepca_cds.spice
.include circuits/lepca_buffer.spice
.include circuits/lepca_column.spice
.include benches/lib/bench_pixel.spice
.include benches/lib/bench_supplies.spice
.include benches/lib/rows_memory.spice

* DUT
xpixel pd bl acc pwell 0 bench_pixel
xbitline bl 0 bench_bitline
xcolumn vdd vss 0 bl vref vbot ibias rst shr shs rd pre selr sels out lepca_column

.include benches/lib/column_tran.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xcolumn.vo) v(bl) v(pd) v(acc) v(pwell) i(vdd)
run
wrdata memory.txt v(out) v(xcolumn.vo) v(bl) v(pd) v(acc) v(pwell) i(vdd)
.endc
.end
