.subckt lepca_bias vdd vss ibias vbn vbnc vbp vbpc

* REFERENCE
* The pin current leaves through an on pass device, so ibias and vbp are separate nets and vbp
* stays the diode node of two units.
* two units at 10 uA
Xref refs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* holds the units near the Vsd of their users
Xrefc vbp vbpc refs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* about 20 mV drop at 10 uA
Xpass vbp vdd ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS CASCODE BIAS
* r2 is not cascoded, so vbnc and vbpc follow from vbp alone and no loop here can rest at zero current.
* one unit, 5 uA
Xr2 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* Sets the fold nodes near the sink Vdsat, because at ff and 85 C the lvt pair's Vsg falls to
* about 0.2 V and a higher fold node would push the pair toward triode.
Xn2 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=9 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* PMOS CASCODE BIAS
* about 0.4 V across the mirror and reference sources
Xp3 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy of n2, 5 uA
Xn3 vbpc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=9 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* NMOS SINK REFERENCE
* two units, 10 uA
Xr1 r1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* same Vsd as the reference
Xr1c vbn vbpc r1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* same drain voltage as the OTA sinks
Xn1c vbn vbnc n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS unit, 10 uA
Xn1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
