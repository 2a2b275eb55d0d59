LEPCA blooming: dark rows read beside a pixel at 100 times full scale on the same bitline, and without it
.include circuits/lepca_bias.spice
.include circuits/lepca_ota.spice
.include circuits/lepca_core.spice
.include circuits/lepca_cds.spice
.include circuits/lepca_buffer.spice
.include circuits/lepca_column.spice
.include benches/lib/bench_pixel.spice
.include benches/lib/bench_supplies.spice
.include benches/lib/rows_blooming.spice

* DUT
xpixel pd bl acc pwell 0 bench_pixel
xbitline bl 0 bench_bitline
xcolumn vdd vss 0 bl vref vbot ibias rst shr shs rd pre selr sels out lepca_column

* BRIGHT PIXEL
* A pixel of another row on the same bitline, its gate on the off rail throughout, lit at
* 100 times the full-scale photocurrent for the whole bench. The second run sets it dark.
.param i_bright=2u
xbright pd_bright bl acc_parked pwell 0 bench_pixel
ibright pd_bright 0 dc {i_bright}

.ic v(pd_bright)=0.55
.include benches/lib/column_tran.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(pd_bright) v(bl) v(xcolumn.vo)
run
wrdata blooming_bright.txt v(out) v(pd_bright) v(bl) v(xcolumn.vo)
alterparam i_bright=0
reset
run
wrdata blooming_reference.txt v(out) v(pd_bright) v(bl) v(xcolumn.vo)
.endc
.end
