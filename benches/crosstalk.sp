LEPCA crosstalk: a judged column and a second column for the rest of the row, on whole-row references and supply lines
.include circuits/lepca_bias.spice
.include circuits/lepca_ota.spice
.include circuits/lepca_core.spice
.include circuits/lepca_cds.spice
.include circuits/lepca_buffer.spice
.include circuits/lepca_column.spice
.include benches/lib/bench_pixel.spice
.include benches/lib/row_supplies.spice
.include benches/lib/rows_crosstalk.spice

* JUDGED COLUMN
xpixel pd bl acc pwell 0 bench_pixel
xbitline bl 0 bench_bitline
xcolumn vdd_row vss_row 0 bl vref vbot ibias rst shr shs rd pre selr sels out lepca_column
iibias ibias 0 10u
ribias ibias 0 1meg
cload out 0 2p

* REST OF THE ROW
xpixel_others pd_others bl_others acc pwell 0 bench_pixel
xbitline_others bl_others 0 bench_bitline
xothers vdd_others vss_others 0 bl_others vref_others vbot_others ibias_others rst shr shs rd pre selr sels out_others lepca_column
iibias_others ibias_others 0 10u
ribias_others ibias_others 0 1meg
cload_others out_others 0 2p

* 638 MORE COLUMNS
* ngspice drops m on a project subcircuit for the kit's MOSFETs inside it, so the second
* column's current at each reference and at vdd is sensed and drawn 638 times more from the
* same line, and its current out of vss is returned 638 times more into vss_row.
vsense_ref vref vref_others 0
vsense_bot vbot vbot_others 0
vsense_vdd vdd_row vdd_others 0
vsense_vss vss_others vss_row 0
fref vref 0 vsense_ref 638
fbot vbot 0 vsense_bot 638
fvdd vdd_row 0 vsense_vdd 638
fvss 0 vss_row vsense_vss 638

.ic v(pd_others)=0.55
.include benches/lib/column_tran.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(out_others) v(vref) v(vbot) v(vdd_row) v(vss_row) v(xcolumn.vo)
run
wrdata crosstalk.txt v(out) v(out_others) v(vref) v(vbot) v(vdd_row) v(vss_row) v(xcolumn.vo)
.endc
.end
