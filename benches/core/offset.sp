lepca_core input offset bench
.include circuits/lepca_core.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 0.55
rrefsrc vrefsrc vref 10
crefsrc vref 0 100p
iref ibias 0 10u
rref ibias 0 1meg

* CORE IN UNITY-GAIN RESET
xcore vdd 0 0 bl vref vo vo rst ibias vbp vbpc lepca_core
vrst rst 0 {vdd}

* BITLINE
xcb bl 0 sky130_fd_pr__cap_mim_m3_1 w=18.15 l=18.15

.control
set num_threads=1
save v(vo) v(vref)
tran 1n 3u
meas tran vo_early find v(vo) at=2.5u
meas tran vo_late find v(vo) at=3u
meas tran vref_late find v(vref) at=3u

* The offset is printed only once vo has settled to 10 uV, so a loop still moving
* leaves the figure out and fails the row.
let drift_mv = abs(vo_late - vo_early)*1e3
echo "drift_mv = $&drift_mv"
if drift_mv < 0.01
  let vos_mv = (vo_late - vref_late)*1e3
  echo "vos_mv = $&vos_mv"
else
  echo "offset bench: vo still moving, $&drift_mv mV over the last 0.5 us"
end
.endc
.end
