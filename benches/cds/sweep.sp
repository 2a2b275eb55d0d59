lepca_cds transfer of nine signal levels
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
* A dark flush row, then steps of 0 to 0.6 V in 75 mV increments from a 0.54 V reset level
vvo vo_source 0 pwl(0 0.54 750n 0.54 800n 0.54 3000n 0.54
+ 3050n 0.54 3750n 0.54 3800n 0.54 6000n 0.54
+ 6050n 0.54 6750n 0.54 6800n 0.615 9000n 0.615
+ 9050n 0.54 9750n 0.54 9800n 0.69 12000n 0.69
+ 12050n 0.54 12750n 0.54 12800n 0.765 15000n 0.765
+ 15050n 0.54 15750n 0.54 15800n 0.84 18000n 0.84
+ 18050n 0.54 18750n 0.54 18800n 0.915 21000n 0.915
+ 21050n 0.54 21750n 0.54 21800n 0.99 24000n 0.99
+ 24050n 0.54 24750n 0.54 24800n 1.065 27000n 1.065
+ 27050n 0.54 27750n 0.54 27800n 1.14 30000n 1.14)
rvo vo_source vo 1k

* DEVICE UNDER TEST AND FOLLOWER GATE
xdut vdd 0 vo vref 0 shr shs rd pre selr sels sfg lepca_cds
xfollower_gate sfg 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* Tight tolerances, because the figures are fractions of a millivolt on 1.5 pF.
.options reltol=1e-5 vntol=1e-7 abstol=1e-14

.control
set num_threads=1
save v(vo) v(sfg)
tran 0.5n 30u 0 2n

* EACH ROW
* The measures are cleared first, so a level that is not found stops the run.
let input = vector(9)
let output = vector(9)
let row = 1
while row < 10
  unlet vo_r vo_s sfg_r sfg_s
  let start = row*3e-6
  let t_reset = start + 700n
  let t_signal = start + 1200n
  let t_read_reset = start + 2040n
  let t_read_signal = start + 2790n
  meas tran vo_r find v(vo) at=$&t_reset
  meas tran vo_s find v(vo) at=$&t_signal
  meas tran sfg_r find v(sfg) at=$&t_read_reset
  meas tran sfg_s find v(sfg) at=$&t_read_signal
  let input[row-1] = vo_s - vo_r
  let output[row-1] = sfg_s - sfg_r
  let row = row + 1
end

* ENDPOINT FIT
let slope = (output[8] - output[0]) / (input[8] - input[0])
let deviation = output - (output[0] + slope*(input - input[0]))
let inl = 100*vecmax(abs(deviation)) / (output[8] - output[0])
let offset = 1e3*(output[0] - input[0])
echo "sweep_gain = $&slope"
echo "sweep_dark_mv = $&offset"
echo "inl_cds_pct = $&inl"
.endc
.end
