.subckt lepca_buffer vdd vss sfg out vbp

* FOLLOWER
* The body sits in its own n-well tied to out, so there is no body effect.
* W/L 160 at 15 uA holds Vsg near 0.65 V at ss_cold, which leaves the source 0.23 V at the top of the range. The gate area is kept small because its charge is shared with the 1.5 pF hold capacitor and bends the transfer.
Xfollower vss sfg out out sky130_fd_pr__pfet_01v8_lvt w=240 l=1.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54

* CURRENT SOURCE
Xsource out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 ; three bias units, 15 uA, so the follower and its gate charge stay small

* WIRE LOADS
cw_sfg sfg vss 3f ; estimated wire load, short gate net from the read switches
cw_out out vss 10f ; estimated wire load, output net to the column edge

.ends
