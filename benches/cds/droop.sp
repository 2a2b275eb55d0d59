lepca_cds hold droop through the read phase
.include circuits/lepca_cds.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference reference 0 0.55
rreference reference vref 10
creference vref 0 100p

* PHASES
* rd is stretched to 2960 ns so that a full 1.6 us window fits inside it. pre stays
* high through rd and selr, sels stay low, so sfg sits at vss beside both top plates.
vshr shr_source 0 pulse(0 {vdd} 0 1n 1n 699n 10u)
rshr shr_source shr 1k
vshs shs_source 0 pulse(0 {vdd} 750n 1n 1n 449n 10u)
rshs shs_source shs 1k
vrd rd_source 0 pulse(0 {vdd} 1300n 1n 1n 1659n 10u)
rrd rd_source rd 1k
vpre pre_source 0 pulse(0 {vdd} 1320n 1n 1n 1629n 10u)
rpre pre_source pre 1k
vselr selr_source 0 0
rselr selr_source selr 1k
vsels sels_source 0 0
rsels sels_source sels 1k

* DARK ROW
* vo 20 mV below vref, so both top plates sit near -0.02 V during rd
vvo_dark vo_dark_source 0 0.53
rvo_dark vo_dark_source vo_dark 1k
xdark vdd 0 vo_dark vref 0 shr shs rd pre selr sels sfg_dark lepca_cds
xdark_gate sfg_dark 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* FULL-SCALE ROW
* vo steps 0.6 V after the reset sample, so C_R sits near -0.02 V beside vo at 1.13 V
vvo_full vo_full_source 0 pwl(0 0.53 750n 0.53 800n 1.13)
rvo_full vo_full_source vo_full 1k
xfull vdd 0 vo_full vref 0 shr shs rd pre selr sels sfg_full lepca_cds
xfull_gate sfg_full 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* Tight tolerances, because the figures are fractions of a millivolt on 1.5 pF.
.options reltol=1e-5 vntol=1e-7 abstol=1e-14

.control
set num_threads=1
save xdark.top_r xdark.top_s xfull.top_r xfull.top_s
tran 0.5n 2950n 0 2n
meas tran dark_r_start find v(xdark.top_r) at=1340n
meas tran dark_r_end find v(xdark.top_r) at=2940n
meas tran dark_s_start find v(xdark.top_s) at=1340n
meas tran dark_s_end find v(xdark.top_s) at=2940n
meas tran full_r_start find v(xfull.top_r) at=1340n
meas tran full_r_end find v(xfull.top_r) at=2940n
meas tran full_s_start find v(xfull.top_s) at=1340n
meas tran full_s_end find v(xfull.top_s) at=2940n
let droop_dark = 1e3*(dark_s_end - dark_s_start)
let droop_fs = 1e3*(full_s_end - full_s_start)
let droop_reset_dark = 1e3*(dark_r_end - dark_r_start)
let droop_reset_fs = 1e3*(full_r_end - full_r_start)
let worst = max(max(abs(droop_dark), abs(droop_fs)), max(abs(droop_reset_dark), abs(droop_reset_fs)))
echo "held_dark_v = $&dark_s_start"
echo "held_fs_v = $&full_s_start"
echo "droop_dark_mv = $&droop_dark"
echo "droop_fs_mv = $&droop_fs"
echo "droop_reset_dark_mv = $&droop_reset_dark"
echo "droop_reset_fs_mv = $&droop_reset_fs"
echo "droop_worst_mv = $&worst"
.endc
.end
