.subckt lepca_bias vdd vss ibias vbn vbnc vbp vbpc

* REFERENCE
* The pin current leaves through a source follower from vbx, so the pin sits near 0.17 V at
* every supply. With the gate on vdd the pin followed vbp, and the bench source's 1 MOhm moved
* every bias current by about 9%/V of supply.
* 30.15 rather than two units of 32: the lower pin draws about 0.45 uA less through that
* 1 MOhm, and the narrower reference keeps the tail at its former current
Xref refs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30.15 l=2 nf=4 ad=4.372 as=6.558 pd=31.31 ps=46.965
* The gate is on vbx, not vbpc, so the reference's Vsd moves with vdd as the tail's, r1's and
* r2's do, and their output conductance no longer turns a supply step into current.
Xrefc vbp vbx refs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* lvt and wide for a low Vgs, so the pin stays 0.25 V below vbp at ss_cold
Xpass vbp vbx ibias vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* FOLLOWER GATE
* about 1 uA from a device that is always on, so vbx needs no start-up
Xtr vbx vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* near weak inversion, so vbx moves about 0.1 V per volt of vdd
Xdio vbx vbx vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS CASCODE BIAS
* r2 is not cascoded, so vbnc and vbpc follow from vbp alone and no loop here can rest at zero current.
* one unit, 5 uA
Xr2 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* Sets the fold nodes near the sink Vdsat, because at ff and 85 C the lvt pair's Vsg falls to
* about 0.2 V and a higher fold node would push the pair toward triode.
Xn2 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=9 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* PMOS CASCODE BIAS
* long, so the mirror gets about 0.46 V and leaves the edge of saturation. Longer would push
* pcasl, already at its Vdsat at ff, 85 C and 1.62 V, into triode.
Xp3 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half of n2, 2.5 uA, since vbpc now feeds only the OTA's cascode gates
Xn3 vbpc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=9 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* NMOS SINK REFERENCE
* Drain on vbn with no cascode, so its Vsd moves with vdd like the reference's. 31.9 against
* the reference's 30.15 gives the sinks about 1% over their former 265 uA, so the fold branches
* keep their former 50 uA beside the slightly larger pair current.
Xr1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=31.9 l=2 nf=4 ad=4.6255 as=6.938 pd=33.06 ps=49.59
* same drain voltage as the OTA sinks
Xn1c vbn vbnc n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS unit, 10 uA
Xn1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
