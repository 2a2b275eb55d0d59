* PIXEL
* The photodiode is a fixed MIM capacitor of 15 fF, so its capacitance does not move
* with the charge it holds. The access switch body sits in a p-well at -0.5 V.
* acc rises to 1.3 V, which keeps the gate within 1.98 V of the p-well and of the
* photodiode after an over-range row.
* A bright photodiode falls until something clamps it. The anti-blooming nfet xab, gate on
* the p-well and drain on the array ground, carries 100 times the full-scale photocurrent
* (2 uA) with the photodiode near -1.0 V, and is 0.5 V off at the lowest signal level
* (-0.40 V at low MIM). Off, acc sits on a rail at -1.2 V (at -0.5 V only around each
* row's reset, see lepca/rows.py), so the access switch is 0.2 V further off than the
* clamp at the clamped level and leaks under 1 pA into bl at 85 C.
.param v_acc_high=1.3
.subckt bench_pixel pd bl acc pwell vss
xpd pd vss sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
xacc pd acc bl pwell sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 2 um holds 2 uA 40 mV above what 1 um needs at ss and 85 C, which halves the current
* the photodiode's junctions then forward into the p-well
xab vss pwell pd pwell sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_pixel

* BITLINE
* 0.67 pF of MIM for the column's bitline
.subckt bench_bitline bl vss
xcb bl vss sky130_fd_pr__cap_mim_m3_1 w=18.15 l=18.15
.ends bench_bitline
