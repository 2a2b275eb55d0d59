.subckt lepca_core vdd vss bl vref vo vfb rst ibias vbp vbpc

* BIAS AND AMPLIFIER
Xbias vdd vss ibias vbn vbnc vbp vbpc lepca_bias
Xota vdd vss vref bl vo vbn vbnc vbp vbpc lepca_ota

* FEEDBACK CAPACITOR
* 20 fF, bottom plate on vfb
Xcf bl vfb sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* RESET SWITCH
* at most 410 Ohm at the slow corners with bl at 0.55 V; wider raises the pedestal at ff_cold
Xrst vfb rst bl vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* a little under half size, so the pedestal spans -4 to +21 mV over the corners
Xdummy bl rstb bl vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
* local inverter for the dummy gate
Xinvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
