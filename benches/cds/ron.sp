lepca_cds sampling gate on-resistance
.include circuits/lepca_cds.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference reference 0 0.55
rreference reference vref 10
creference vref 0 100p

* PHASES
* Both sampling gates on and the bottom plates at vref, as while tracking. pre holds
* sfg at vss so that the operating point has no floating node.
vshr shr_source 0 {vdd}
rshr shr_source shr 1k
vshs shs_source 0 {vdd}
rshs shs_source shs 1k
vrd rd_source 0 0
rrd rd_source rd 1k
vpre pre_source 0 {vdd}
rpre pre_source pre 1k
vselr selr_source 0 0
rselr selr_source selr 1k
vsels sels_source 0 0
rsels sels_source sels 1k

* DEVICE UNDER TEST
vvo vo 0 0.8
xdut vdd 0 vo vref 0 shr shs rd pre selr sels sfg lepca_cds
xfollower_gate sfg 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* TOP-PLATE PROBES
* Each top plate is held 1 mV above vo, so the probe current is 1 mV over R_on.
efollow_r follow_r 0 xdut.vos 0 1
vprobe_r follow_r xdut.top_r -1m
efollow_s follow_s 0 xdut.vos 0 1
vprobe_s follow_s xdut.top_s -1m

.control
set num_threads=1
dc vvo 0.52 1.35 0.005
let ron_r = 1e-3/i(vprobe_r)
let ron_s = 1e-3/i(vprobe_s)
let ron_r_max = vecmax(ron_r)
let ron_s_max = vecmax(ron_s)
let ron_max = max(ron_r_max, ron_s_max)
let vo_sweep = v(vo)
let worst_vo = 0
let index = 0
while index < length(vo_sweep)
  if ron_r[index] = ron_r_max
    let worst_vo = vo_sweep[index]
  end
  let index = index + 1
end
echo "ron_r_ohm = $&ron_r_max"
echo "ron_s_ohm = $&ron_s_max"
echo "ron_max_ohm = $&ron_max"
echo "ron_worst_vo_v = $&worst_vo"
.endc
.end
