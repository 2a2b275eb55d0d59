.subckt lepca_bias vdd vss ibias vbn vbnc vbp vbpc

* REFERENCE
Xref refs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xrefc vbp vbpc refs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xpass vbp vdd ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS CASCODE BIAS
Xr2 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xn2 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS CASCODE BIAS
Xp3 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3 vbpc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS SINK REFERENCE
Xr1 r1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xr1c vbn vbpc r1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xn1c vbn vbnc n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
cw_vbp vbp vss 30f
cw_vbpc vbpc vss 10f
cw_vbn vbn vss 10f
cw_vbnc vbnc vss 10f

.ends
