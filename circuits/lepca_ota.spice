.subckt lepca_ota vdd vss inp inn out vbn vbnc vbp vbpc rst

* TAIL
* The gate sits on vbp directly. An RC filter here recovers over about a microsecond after each
* step, and the input pair's gate capacitance turns that drift into charge on Cf.
* 80 units, 400 uA
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1280 l=2 nf=160 ad=185.6 as=187.92 pd=1326.4 ps=1342.98

* INPUT PAIR
* small, so the bitline sees little gate capacitance and the readout feedback factor stays
* high; no smaller, for the pair's offset. Wells tied to the tail.
Xinn foldl inn tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
Xinp foldr inp tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54

* SINKS
* 24 NMOS units, 240 uA, long and deep in saturation for low noise
Xsinkl foldl vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
Xsinkr foldr vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54

* NMOS CASCODES
* weak inversion at 40 uA, short for a fold-node pole near 1 GHz
Xncasl nl2 vbnc foldl vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
Xncasr out1 vbnc foldr vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* The mirror node follows vdd while out1 stays at the driver's Vgs, so without this device the
* whole supply step lands on the left cascode. Its fold node is loaded by the sinks near triode
* and by the short pair, so that branch changed by about 8 uA/V, which the mirror copied to out1.
* Only the left side gets it, and the two fold nodes stay at the same level.
* lvt and half width, so ncasl keeps about 0.18 V and little capacitance is added to the mirror path
Xnc2l mirror vbno2 nl2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* PMOS MIRROR
* strongly inverted, low gm for noise and offset, little gate load on the mirror node
Xmirl topl mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmirr topr mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wide for a small Vdsat, so out1 may rise toward the mirror sources. The right one sees every
* supply step across it, so both are long for output resistance. W=128 would take another 30%
* off that term but cost about 5 deg of reset margin at ss_cold_lowcap.
Xpcasl mirror vbpc topl vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.7 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
Xpcasr out1 vbpc topr vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.7 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* OUTPUT LOAD BIAS
* The output load has its own diode, because its drain-gate capacitance would kick vbp by
* the whole vo step and the tail would follow vbp for a few hundred nanoseconds.
* one NMOS unit, 10 uA
Xlsrc vbpo vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two units, so the load below is a copy at 19.5 times the current
Xldio vbpo vbpo vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* OUTPUT CASCODE BIAS
* The output cascode's gate has its own line. On vbn, its drain-gate capacitance kicked the
* sinks' gate by about 3 mV on each vo step, and the slow recovery of vbn left a 0.8 mV tail
* at vo some 350 ns later. This line is small, so its kick is large but over in a few ns.
* two tail units, 10 uA, a copy of the vbn branch
Xcsrc vbno2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* about 0.2 V above vbno for the gate of nc2l, from the same 10 uA
Xrbno vbno2 vbno vss sky130_fd_pr__res_high_po_0p35 l=18
* nc2l's gate must hold at the loop crossover; on the resistor alone it cost 1.5 deg of reset margin
Xcbno vss vbno2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* one sink unit as a diode, so vbno sits at the vbn level
Xcdio vbno vbno vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT STAGE
* 39 units, 195 uA, the only device between vo and vdd so that vo reaches 1.35 V at 1.62 V.
* One unit less than before pays for the fold branches' current, which the readout settling needs.
Xload out vbpo vdd vdd sky130_fd_pr__pfet_01v8 w=624 l=2 nf=78 ad=90.48 as=92.8 pd=646.62 ps=663.2
* cascode for the output gain, about 0.3 V left across the driver
Xdrvc out vbno drvd vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* short and narrow, little load on out1 for the reset-phase margin. lvt, so out1 sits about
* 0.09 V lower and the mirror and its cascodes above it keep their Vsd at 1.62 V.
Xdrv drvd out1 vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* COMPENSATION
* 1.49 pF in readout, bottom plate on out. The held input, sized for balance, follows the tail
* through the pair's gate capacitance and takes about 12% of the readout loop gain, so Cc is the
* former 1.77 pF less that share and a little more.
Xcc comp out sky130_fd_pr__cap_mim_m3_1 w=29.6 l=25
* Another 0.8 pF joins in reset only, so the unity-gain reset keeps its margin with the smaller
* readout Cc. The switch is wide because its resistance adds to Rz for this part: at W=8 the
* reset margin at ss_cold_lowcap fell by about 6 deg.
Xccs ccs out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xcsw ccs rstd comp vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* The switch opens about 10 ns after the reset switch. Opened on the same edge, its channel
* charge kicked vo while the reset switch still joined bl to vo, and the reset level rose by
* up to 0.34 V at 1.98 V. Once bl is cut off, the kick settles out and leaves no pedestal.
* 40 kOhm and about 0.25 pF with the switch's gate
Xrd rst rstd vss sky130_fd_pr__res_high_po_0p35 l=44
Xcrd vss rstd vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* about 770 Ohm, zero placed for the reset load with C_R
Xrz comp out1 sky130_fd_pr__res_generic_po w=1 l=16

.ends
