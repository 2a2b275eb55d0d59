lepca_core reset pedestal bench
.include circuits/lepca_core.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 0.55
rrefsrc vrefsrc vref 10
crefsrc vref 0 100p
iref ibias 0 10u
rref ibias 0 1meg

* CORE WITH FEEDBACK CLOSED
xcore vdd 0 0 bl vref vo vo rst ibias vbp vbpc lepca_core

* BITLINE AND PIXEL
xcb bl 0 sky130_fd_pr__cap_mim_m3_1 w=18.15 l=18.15
xacc bl acc pd pwell sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpd pd 0 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
* anti-blooming clamp of the testbench pixel
xab 0 pwell pd pwell sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpwell pwell 0 -0.5
vaccsrc accsrc 0 -1.2
raccsrc accsrc acc 1k

* RESET-SAMPLE CAPACITOR BEHIND ITS TRANSMISSION GATE
xtgrn vo shrn holdr 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgrp vo shrp holdr vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcr holdr 0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
vshrn shrnsrc 0 {vdd}
rshrn shrnsrc shrn 1k
vshrp shrpsrc 0 0
rshrp shrpsrc shrp 1k

* RESET RELEASE
* rst is high from the operating point and falls at 100 ns with a 1 ns edge.
vrst rstsrc 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rrst rstsrc rst 1k

.control
set num_threads=1
tran 0.1n 400n 0 0.1n
meas tran vo_reset_v find v(vo) at=95n
meas tran vo_after_v find v(vo) at=400n
meas tran bl_reset_v find v(bl) at=95n
meas tran bl_after_v find v(bl) at=400n
let pedestal_mv = (vo_after_v - vo_reset_v)*1e3
let bl_step_mv = (bl_after_v - bl_reset_v)*1e3
echo "pedestal_mv = $&pedestal_mv"
echo "bl_step_mv = $&bl_step_mv"
.endc
.end
