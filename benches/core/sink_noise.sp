lepca_core current-sink noise characterization
* Each candidate carries 10 uA at Vds 0.5 V, set by a diode-connected copy, and its drain noise
* is read across 1 Ohm at 1 GHz, above every flicker corner. gamma is the noise conductance over gm.

* SUPPLY
vdd vdd 0 {vdd}
vac ac 0 dc 0 ac 1
rac ac 0 1k noisy=0
btemp tempnode 0 v = temper

* CANDIDATES
iu2l2 vdd gu2l2 dc 10u
xru2l2 gu2l2 gu2l2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2l2 du2l2 gu2l2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ru2l2 du2l2 su2l2 1 noisy=0
vsu2l2 su2l2 0 0.5
iu2l4 vdd gu2l4 dc 10u
xru2l4 gu2l4 gu2l4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2l4 du2l4 gu2l4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ru2l4 du2l4 su2l4 1 noisy=0
vsu2l4 su2l4 0 0.5
iu4l8 vdd gu4l8 dc 10u
xru4l8 gu4l8 gu4l8 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4l8 du4l8 gu4l8 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ru4l8 du4l8 su4l8 1 noisy=0
vsu4l8 su4l8 0 0.5
iu1l8 vdd gu1l8 dc 10u
xru1l8 gu1l8 gu1l8 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1l8 du1l8 gu1l8 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ru1l8 du1l8 su1l8 1 noisy=0
vsu1l8 su1l8 0 0.5

.control
set num_threads=1
op
setplot const
let kt4 = 4*1.380649e-23*(op1.v(tempnode) + 273.15)
let gm_u2l2 = op1.@m.xu2l2.msky130_fd_pr__nfet_01v8[gm]
let gm_u2l4 = op1.@m.xu2l4.msky130_fd_pr__nfet_01v8[gm]
let gm_u4l8 = op1.@m.xu4l8.msky130_fd_pr__nfet_01v8[gm]
let gm_u1l8 = op1.@m.xu1l8.msky130_fd_pr__nfet_01v8[gm]

noise v(du2l2,su2l2) vac lin 1 1e9 1e9
let gamma_w2_l2 = onoise_spectrum^2/const.kt4/const.gm_u2l2
echo "gamma_w2_l2 = $&gamma_w2_l2"
destroy all
noise v(du2l4,su2l4) vac lin 1 1e9 1e9
let gamma_w2_l4 = onoise_spectrum^2/const.kt4/const.gm_u2l4
echo "gamma_w2_l4 = $&gamma_w2_l4"
destroy all
noise v(du4l8,su4l8) vac lin 1 1e9 1e9
let gamma_w4_l8 = onoise_spectrum^2/const.kt4/const.gm_u4l8
echo "gamma_w4_l8 = $&gamma_w4_l8"
destroy all
noise v(du1l8,su1l8) vac lin 1 1e9 1e9
let gamma_w1_l8 = onoise_spectrum^2/const.kt4/const.gm_u1l8
echo "gamma_w1_l8 = $&gamma_w1_l8"
destroy all
.endc
.end
