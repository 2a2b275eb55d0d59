* PIXEL
* The photodiode is a fixed MIM capacitor of 15 fF, so its capacitance does not move
* with the charge it holds.  The access switch body sits in a p-well at -0.5 V, at
* least 0.2 V below the lowest photodiode level (vref - 0.80 V).
* acc swings from the p-well level to 1.3 V, not to vdd: an over-range row leaves the
* photodiode near -0.65 V, and 1.3 V keeps the switch's gate within 1.98 V of it.
.param v_acc_high=1.3
.subckt bench_pixel pd bl acc pwell vss
xpd pd vss sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
xacc pd acc bl pwell sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_pixel

* BITLINE
* 0.67 pF of MIM for the column's bitline
.subckt bench_bitline bl vss
xcb bl vss sky130_fd_pr__cap_mim_m3_1 w=18.15 l=18.15
.ends bench_bitline
