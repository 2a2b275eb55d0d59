LEPCA bias pin: dark rows, the pin current stepped by +0.1 uA and by -0.1 uA between the samples
.include circuits/lepca_bias.spice
.include circuits/lepca_ota.spice
.include circuits/lepca_core.spice
.include circuits/lepca_cds.spice
.include circuits/lepca_buffer.spice
.include circuits/lepca_column.spice
.include benches/lib/bench_pixel.spice
.include benches/lib/bench_supplies.spice
.include benches/lib/rows_bias.spice

* DUT
* The rows file adds the step source beside the pin's bench sink.
xpixel pd bl acc pwell 0 bench_pixel
xbitline bl 0 bench_bitline
xcolumn vdd vss 0 bl vref vbot ibias rst shr shs rd pre selr sels out lepca_column

.include benches/lib/column_tran.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) @ibias_step[current] v(xcolumn.vo)
run
wrdata bias.txt v(out) @ibias_step[current] v(xcolumn.vo)
.endc
.end
