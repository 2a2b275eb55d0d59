lepca_cds one row through a source impedance into the follower gate load
.include circuits/lepca_cds.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference reference 0 0.55
rreference reference vref 10
creference vref 0 100p

* PHASES
vshr shr_source 0 pulse(0 {vdd} 0 1n 1n 699n 3u)
rshr shr_source shr 1k
vshs shs_source 0 pulse(0 {vdd} 750n 1n 1n 449n 3u)
rshs shs_source shs 1k
vrd rd_source 0 pulse(0 {vdd} 1300n 1n 1n 1599n 3u)
rrd rd_source rd 1k
vpre_first pre_first 0 pulse(0 {vdd} 1350n 1n 1n 49n 3u)
vpre_second pre_source pre_first pulse(0 {vdd} 2100n 1n 1n 49n 3u)
rpre pre_source pre 1k
vselr selr_source 0 pulse(0 {vdd} 1450n 1n 1n 599n 3u)
rselr selr_source selr 1k
vsels sels_source 0 pulse(0 {vdd} 2200n 1n 1n 599n 3u)
rsels sels_source sels 1k

* OUTPUT OF THE CORE
* Dark flush, full-scale row, dark row, dark row. The reset level sits 10 mV below
* vref and the full-scale step is 0.6 V, 50 ns long, starting as acc rises.
vvo vo_source 0 pwl(0 0.54 3750n 0.54 3800n 1.14 6000n 1.14 6050n 0.54)
rvo vo_source vo 1k

* DEVICE UNDER TEST AND FOLLOWER GATE
xdut vdd 0 vo vref 0 shr shs rd pre selr sels sfg lepca_cds
xfollower_gate sfg 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* Tight tolerances, because the figures are fractions of a millivolt on 1.5 pF.
.options reltol=1e-5 vntol=1e-7 abstol=1e-14

.control
set num_threads=1
save v(vo) v(sfg) xdut.top_r xdut.top_s i(vreference)
tran 0.5n 12u 0 2n
wrdata row_waveforms.txt v(vo) v(sfg) v(xdut.top_r) v(xdut.top_s)

* FULL-SCALE ROW
meas tran vo_reset find v(vo) at=3700n
meas tran vo_signal find v(vo) at=4200n
meas tran held_reset find v(xdut.top_r) at=3720n
meas tran held_signal find v(xdut.top_s) at=4220n
meas tran sfg_reset find v(sfg) at=5040n
meas tran sfg_signal find v(sfg) at=5790n
let vo_difference = vo_signal - vo_reset
let sfg_difference = sfg_signal - sfg_reset
let gain = sfg_difference / vo_difference
meas tran shifted_reset find v(xdut.top_r) at=4440n
meas tran shifted_signal find v(xdut.top_s) at=5190n
let sharing = sfg_difference / (shifted_signal - shifted_reset)
let pedestal_reset = 1e3*(held_reset - vo_reset)
let pedestal_signal = 1e3*(held_signal - vo_signal)
echo "vo_reset_v = $&vo_reset"
echo "vo_signal_v = $&vo_signal"
echo "sfg_reset_v = $&sfg_reset"
echo "sfg_signal_v = $&sfg_signal"
echo "vo_difference_v = $&vo_difference"
echo "sfg_difference_v = $&sfg_difference"
echo "cds_gain = $&gain"
echo "sharing_gain = $&sharing"
echo "pedestal_reset_mv = $&pedestal_reset"
echo "pedestal_signal_mv = $&pedestal_signal"

* DARK ROWS
* one after the full-scale row and one after a dark row
meas tran after_full_vo_reset find v(vo) at=6700n
meas tran after_full_vo_signal find v(vo) at=7200n
meas tran after_full_sfg_reset find v(sfg) at=8040n
meas tran after_full_sfg_signal find v(sfg) at=8790n
meas tran after_dark_vo_reset find v(vo) at=9700n
meas tran after_dark_vo_signal find v(vo) at=10200n
meas tran after_dark_sfg_reset find v(sfg) at=11040n
meas tran after_dark_sfg_signal find v(sfg) at=11790n
let dark_after_full = 1e3*((after_full_sfg_signal - after_full_sfg_reset) - (after_full_vo_signal - after_full_vo_reset))
let dark_after_dark = 1e3*((after_dark_sfg_signal - after_dark_sfg_reset) - (after_dark_vo_signal - after_dark_vo_reset))
let memory = dark_after_full - dark_after_dark
echo "dark_offset_mv = $&dark_after_dark"
echo "dark_after_full_mv = $&dark_after_full"
echo "memory_mv = $&memory"

* VREF CHARGE AT THE READ EDGES
* The top plates float at these edges, so charge beyond the parasitic share is
* shoot-through between the bottom-plate switches.
meas tran rise_charge integ i(vreference) from=4290n to=4390n
meas tran fall_charge integ i(vreference) from=5890n to=5990n
let vref_rise_fc = -1e15*rise_charge
let vref_fall_fc = -1e15*fall_charge
echo "vref_rd_rise_fc = $&vref_rise_fc"
echo "vref_rd_fall_fc = $&vref_fall_fc"
.endc
.end
