LEPCA readout: dark flush, full-scale row, dark row, then a preset step and a dark row held 1 us longer
.include circuits/lepca_bias.spice
.include circuits/lepca_ota.spice
.include circuits/lepca_core.spice
.include circuits/lepca_cds.spice
.include circuits/lepca_buffer.spice
.include circuits/lepca_column.spice
.include benches/lib/bench_pixel.spice
.include benches/lib/bench_supplies.spice
.include benches/lib/rows_readout.spice

* DUT
xpixel pd bl acc pwell 0 bench_pixel
xbitline bl 0 bench_bitline
xcolumn vdd vss 0 bl vref vbot ibias rst shr shs rd pre selr sels out lepca_column

* PHOTODIODE PRESET
* A pixel-side reset transistor takes the photodiode to v_preset before the step row, so the
* step's charge follows C_pd and the step at vo stays near 0.65 V at every MIM corner. Its
* gate rests at the low level of acc, because its source sits below 0 V.
vpdset pdset vss {v_preset}
xpreset pd preset pdset pwell sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.include benches/lib/column_tran.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xcolumn.vo) v(xcolumn.sfg) v(bl) v(pd) i(vdd)
run
wrdata readout.txt v(out) v(xcolumn.vo) v(xcolumn.sfg) v(bl) v(pd) i(vdd)
.endc
.end
