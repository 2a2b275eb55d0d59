.subckt lepca_cds vdd vss vo vbot rst shr shs rd pre selr sels sfg

* PHASE INVERTERS
xshr_inv_n shr_inv shr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; with the PMOS below, lifts the 22 fF sampling PMOS gate in 0.25 ns
xshr_inv_p shr_inv shr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS width for even edges
xshr_buf_n shr_buf shr_inv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drops the 15 fF sampling NMOS gate in under 0.1 ns
xshr_buf_p shr_buf shr_inv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS width for even edges

xshs_inv_n shs_inv shs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same drivers as shr, so both samples see the same edges
xshs_inv_p shs_inv shs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS width for even edges
xshs_buf_n shs_buf shs_inv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same drivers as shr, so both samples see the same edges
xshs_buf_p shs_buf shs_inv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS width for even edges

* rd_inv leads rd_buf by about 0.1 ns, so the vref switches open before the vss
* switches close at the rising edge and overlap them briefly at the falling edge.
xrd_inv_n rd_inv rd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load of two bottom-plate switch gates
xrd_inv_p rd_inv rd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS width for even edges
xrd_buf_n rd_buf rd_inv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load of two bottom-plate switch gates
xrd_buf_p rd_buf rd_inv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS width for even edges

* SAMPLING GATES
* The NMOS is regular-Vt because during rd the held plate sits vref below vo with the
* gate at vss, and an lvt NMOS there leaks over 100 pA/um at ff and 85 C.
xshr_n top_r shr_buf vos vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 ; 1 um fingers at L 0.18 leak least for their conductance (2 pA/um at ff, 85 C), 10 of them carry vo up to 0.75 V at ss_cold
xshr_p top_r shr_inv vos vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 ; carries vo above 0.75 V at ss_cold, R_on 4.75 kOhm at worst, and no wider because its channel charge bends the transfer
xshs_n top_s shs_buf vos vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 ; identical to the shr gate, so both samples take the same charge at dark
xshs_p top_s shs_inv vos vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 ; identical to the shr gate, so both samples take the same charge at dark

* SAMPLING FILTER
* Both samples see vo through about 5 kOhm, a pole near 20 MHz with the hold capacitor. Above
* the readout loop's crossover vo follows the column's vss through the output driver, and
* ground noise between the column's vss and the array's there reached both samples apart.
xrs vo vos vss sky130_fd_pr__res_high_po_0p35 l=5.3
* Shorted while rst is high, because the unity-gain reset is stable only with C_R on vo
* itself. W 8 for about 300 Ohm at ss_cold with vo near vref; its charge at the fall of rst
* leaves C_R through the resistor within tens of ns, well before the reset sample.
xrs_bypass vo rst vos vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
cw_vos vos vss 5f ; estimated wire load between the filter and the two gates

* HOLD CAPACITORS
xcap_r top_r bottom_r sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 ; 1.50 pF at nominal, top plate toward the switches
xcap_s top_s bottom_s sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 ; 1.50 pF at nominal, top plate toward the switches

* BOTTOM-PLATE SWITCHES
xbottom_r_ref bottom_r rd_inv vbot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; about 500 Ohm at ss_cold with only VDD - vref of drive
xbottom_r_vss bottom_r rd_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; full VDD drive, settles the bottom plate within a few ns
xbottom_s_ref bottom_s rd_inv vbot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; about 500 Ohm at ss_cold with only VDD - vref of drive
xbottom_s_vss bottom_s rd_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; full VDD drive, settles the bottom plate within a few ns

* READ AND DISCHARGE
xread_r sfg selr top_r vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; lvt for drive at sfg 0.75 V and ss_cold, L 0.5 to cut the off current that drains the other plate
xread_s sfg sels top_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; lvt for drive at sfg 0.75 V and ss_cold, L 0.5 to cut the off current that drains the other plate
xdischarge sfg pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; empties 35 fF in well under 50 ns, small off current while sfg holds a level

* WIRE LOADS
* estimated wire loads
cw_top_r top_r vss 5f
cw_top_s top_s vss 5f
cw_bottom_r bottom_r vss 5f
cw_bottom_s bottom_s vss 5f
cw_vo vo vss 10f
cw_sfg sfg vss 3f
cw_shr_buf shr_buf vss 2f
cw_shr_inv shr_inv vss 2f
cw_shs_buf shs_buf vss 2f
cw_shs_inv shs_inv vss 2f
cw_rd_buf rd_buf vss 3f
cw_rd_inv rd_inv vss 3f

.ends lepca_cds
