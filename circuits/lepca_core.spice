.subckt lepca_core vdd vss bl vref vo vfb rst ibias vbp vbpc

* BIAS AND AMPLIFIER
Xbias vdd vss ibias vbn vbnc vbp vbpc lepca_bias
Xota vdd vss vref bl vo vbn vbnc vbp vbpc lepca_ota

* FEEDBACK CAPACITOR
* 20 fF, bottom plate on vfb
Xcf bl vfb sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* RESET SWITCH
* at most 470 Ohm at the slow corners with bl at 0.55 V; wider raises the pedestal at ff_cold
Xrst vfb rst bl vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* half-size dummy, takes back the channel charge the switch leaves on bl
Xdummy bl rstb bl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* local inverter for the dummy gate
Xinvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
* Estimated wire loads until the block is drawn. vo runs on to the sample-and-hold.
cw_bl bl vss 5f
cw_vo vo vss 20f
cw_vfb vfb vss 3f
cw_rstb rstb vss 1f

.ends
