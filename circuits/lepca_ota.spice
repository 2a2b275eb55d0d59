.subckt lepca_ota vdd vss inp inn out vbn vbnc vbp vbpc

* TAIL
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1280 l=2 nf=160 ad=185.6 as=187.92 pd=1326.4 ps=1342.98

* INPUT PAIR
Xinn foldl inn tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
Xinp foldr inp tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

* SINKS
Xsinkl foldl vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
Xsinkr foldr vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54

* NMOS CASCODES
Xncasl mirror vbnc foldl vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
Xncasr out1 vbnc foldr vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* PMOS MIRROR
Xmirl topl mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmirr topr mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpcasl mirror vbpc topl vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
Xpcasr out1 vbpc topr vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* OUTPUT STAGE
Xload out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=2 nf=80 ad=92.8 as=95.12 pd=663.2 ps=679.78
Xdrvc out vbn drvd vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
Xdrv drvd out1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* COMPENSATION
Xcc comp out sky130_fd_pr__cap_mim_m3_1 w=30.26 l=30.26
Xrz comp out1 sky130_fd_pr__res_generic_po w=1 l=15

* WIRE LOADS
cw_tail tail vss 20f
cw_foldl foldl vss 10f
cw_foldr foldr vss 10f
cw_mirror mirror vss 5f
cw_out1 out1 vss 10f
cw_drvd drvd vss 3f
cw_out out vss 10f

.ends
