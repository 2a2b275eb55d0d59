.subckt lepca_core vdd vss bl vref vo vfb rst ibias vbp vbpc

* BIAS AND AMPLIFIER
Xbias vdd vss ibias vbn vbnc vbp vbpc lepca_bias
Xota vdd vss vref bl vo vbn vbnc vbp vbpc lepca_ota

* FEEDBACK CAPACITOR
* 18 fF of MIM, bottom plate on vfb. The drawn core adds about 2.2 fF of stray between bl and
* vfb, half of it inside the kit's MIM cell, so the feedback capacitance is near 20 fF.
Xcf bl vfb sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85

* RESET SWITCH
* at most 410 Ohm at the slow corners with bl at 0.55 V; wider raises the pedestal at ff_cold
Xrst vfb rst bl vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Under a third of the switch, because the drawn dummy's gate wiring couples another 1.6 fF to bl.
* The pedestal spans -21 to +27 mV over the five corners (pedestal bench, extracted core).
Xdummy bl rstb bl vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* local inverter for the dummy gate
Xinvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
