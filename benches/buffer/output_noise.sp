lepca_buffer output noise with sfg held by the hold capacitor
.include circuits/lepca_buffer.spice
.param level=0

* SUPPLIES
vsupply vdd 0 {vdd}

* BIAS STAND-IN
ibias vbp 0 10u
rbias vbp 0 1meg
Xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* HOLD CAPACITOR ON SFG
* The DC path is a noiseless 10 GOhm resistor, so the kT/C of the hold capacitor (a sampling term) stays out of this figure.
vlevel level_in 0 dc {level} ac 1
rhold level_in hold 10g noisy=0
Xhold hold 0 sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
vselr selr_drive 0 {vdd}
rselr selr_drive selr 1k
Xselrsw hold selr sfg 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpre pre_drive 0 0
rpre pre_drive pre 1k
Xpresw sfg pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFER AND LOAD
Xdut vdd 0 sfg out vbp lepca_buffer
Xload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1

* RESET AND FULL-SCALE LEVELS
set name = reset
foreach value 0 0.75
  alterparam level = $value
  reset
  noise v(out) vlevel dec 200 1 10g

* Above 10 MHz the CDS weight 2(1 - cos(2 pi f 750 ns)) is replaced by its mean of 2, because the grid is too coarse to follow it.
  setplot previous
  let f = real(frequency)
  let last = length(f) - 1
  let density = real(onoise_spectrum)^2
  let weight = (f lt 1e7) * 2 * (1 - cos(2 * pi * f * 750e-9)) + (f ge 1e7) * 2
  let step = f[1,last] - f[0,last - 1]
  let single = sqrt(mean((density[1,last] + density[0,last - 1]) / 2 * step) * last) * 1e6
  let weighted = density * weight
  let cds = sqrt(mean((weighted[1,last] + weighted[0,last - 1]) / 2 * step) * last) * 1e6
  let white_band = f ge 1e4
  let white = sqrt(mean((density[1,last] + density[0,last - 1]) / 2 * step * white_band[1,last]) * last) * 1e6
  echo "noise_uv_$name = $&single"
  echo "noise_white_uv_$name = $&white"
  echo "noise_cds_uv_$name = $&cds"
  set name = full
end
.endc
.end
