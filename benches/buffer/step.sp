lepca_buffer step from a hold capacitor
.include circuits/lepca_buffer.spice
.param level=0.75

* SUPPLIES
vsupply vdd 0 {vdd}

* BIAS STAND-IN
ibias vbp 0 10u
rbias vbp 0 1meg
Xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* PHASES
* The previous sample (0.75 V) is passed first, so pre must pull sfg and out down from the top.
vload load_drive 0 pwl(0 {vdd} 250n {vdd} 251n 0 300n 0 301n {vdd} 900n {vdd} 901n 0)
vselr selr_drive 0 pwl(0 {vdd} 250n {vdd} 251n 0 1050n 0 1051n {vdd})
vpre pre_drive 0 pwl(0 0 950n 0 951n {vdd} 1000n {vdd} 1001n 0)
rload load_drive load 1k
rselr selr_drive selr 1k
rpre pre_drive pre 1k

* HOLD CAPACITOR AND SWITCHES
* The bottom plate sits on vss, as it does during rd.
vlevel level_drive 0 pwl(0 0.75 280n 0.75 281n {level})
rlevel level_drive level_in 1k
Xloadsw level_in load hold 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhold hold 0 sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
Xselrsw hold selr sfg 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpresw sfg pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFER AND LOAD
Xdut vdd 0 sfg out vbp lepca_buffer
Xload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* The default tolerances move the charge-shared level by about 0.07 mV, which is 0.01% of the swing, so they are tightened here.
.option reltol=1e-5 abstol=1e-14 vntol=1e-7

.control
set num_threads=1
save v(hold) v(sfg) v(out)

* LEVEL SWEEP
setplot const
let held = vector(9)
let read = vector(9)
let index = 0
foreach value 0 0.09375 0.1875 0.28125 0.375 0.46875 0.5625 0.65625 0.75
  alterparam level = $value
  reset
  tran 0.5n 3050n 0 0.5n
  meas tran hold_before find v(hold) at=1045n
  meas tran out_read find v(out) at=1640n
  meas tran out_final find v(out) at=3050n
  meas tran sfg_cleared find v(sfg) at=1045n
  let const.held[index] = hold_before
  let const.read[index] = out_read
  let index = index + 1
end

* SETTLING OF THE FULL-SCALE STEP
* Selr rises at 1050 ns; the last sample outside 0.6 mV of the final value sets the settling time.
let outside = abs(v(out) - out_final) gt 0.6e-3
let settle_ns = (vecmax(outside * time) - 1050e-9) * 1e9
let read_error_mv = (out_read - out_final) * 1e3
let cleared_mv = sfg_cleared * 1e3

* LINEARITY THROUGH THE HOLD CAPACITOR
let line = read[0] + (read[8] - read[0]) * (held - held[0]) / (held[8] - held[0])
let inl_cap_pct = vecmax(abs(read - line)) / 0.6 * 100
let gain_cap = (read[8] - read[0]) / (held[8] - held[0])

echo "settle_ns = $&settle_ns"
echo "out_final = $&out_final"
echo "read_error_mv = $&read_error_mv"
echo "cleared_mv = $&cleared_mv"
echo "inl_cap_pct = $&inl_cap_pct"
echo "gain_cap = $&gain_cap"
.endc
.end
