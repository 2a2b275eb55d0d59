LEPCA ground rejection: dark rows, the column's vss stepped by +10 mV and by -10 mV against the array ground between the samples
.include circuits/lepca_bias.spice
.include circuits/lepca_ota.spice
.include circuits/lepca_core.spice
.include circuits/lepca_cds.spice
.include circuits/lepca_buffer.spice
.include circuits/lepca_column.spice
.include benches/lib/bench_pixel.spice
.include benches/lib/bench_supplies.spice
.include benches/lib/rows_ground.spice

* DUT
* The rows file puts the step source between vss and vss_column. Node 0 stays the array
* ground of the pixel, the bitline, agnd and the references, and vdd stays on its source
* against it.
xpixel pd bl acc pwell 0 bench_pixel
xbitline bl 0 bench_bitline
xcolumn vdd vss_column 0 bl vref vbot ibias rst shr shs rd pre selr sels out lepca_column

.include benches/lib/column_tran.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vss_column) v(xcolumn.vo)
run
wrdata ground.txt v(out) v(vss_column) v(xcolumn.vo)
.endc
.end
