lepca_core charge transfer bench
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
* acc is high until 300 ns so that the photodiode starts at vref, as after a dark row. It is then
* discharged by 75,000 e- (12 fC) between 450 and 650 ns while acc is low.
xcb bl 0 sky130_fd_pr__cap_mim_m3_1 w=18.15 l=18.15
xacc bl acc pd pwell sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpd pd 0 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
* anti-blooming clamp of the testbench pixel
xab 0 pwell pd pwell sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
iphoto pd 0 pwl(0 0 450n 0 451n {iph} 650n {iph} 651n 0)
.param iph=60.08n
vpwell pwell 0 -0.5
vaccsrc accsrc 0 pwl(0 {vdd} 300n {vdd} 301n -1.2 750n -1.2 751n {vdd} 1250n {vdd} 1251n -1.2)
raccsrc accsrc acc 1k

* HOLD CAPACITORS BEHIND TRANSMISSION GATES
* Both hold capacitors start at the dark level, so the signal sample sees the whole step.
xtgrn vo shrn holdr 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgrp vo shrp holdr vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcr holdr 0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xtgsn vo shsn holds 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgsp vo shsp holds vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs holds 0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
rholdr holdr vref 1g noisy=0
rholds holds vref 1g noisy=0

* PHASES
vrst rstsrc 0 pwl(0 {vdd} 400n {vdd} 401n 0)
rrst rstsrc rst 1k
vshrn shrnsrc 0 pwl(0 {vdd} 700n {vdd} 701n 0)
rshrn shrnsrc shrn 1k
vshrp shrpsrc 0 pwl(0 0 700n 0 701n {vdd})
rshrp shrpsrc shrp 1k
vshsn shsnsrc 0 pwl(0 0 750n 0 751n {vdd} 1200n {vdd} 1201n 0)
rshsn shsnsrc shsn 1k
vshsp shspsrc 0 pwl(0 {vdd} 750n {vdd} 751n 0 1200n 0 1201n {vdd})
rshsp shspsrc shsp 1k

.control
set num_threads=1
setplot const
let vfinal = 0
let settle_ns = -1
let dark_v = 0

* dark row first, so the feedthrough of acc can be taken out of the signal
alterparam iph = 0
reset
tran 0.2n 1300n 0 0.2n
meas tran vo_dark_reset find v(vo) at=699n
meas tran vo_dark_signal find v(vo) at=1199n
let const.dark_v = vo_dark_signal - vo_dark_reset

alterparam iph = 60.08n
reset
tran 0.2n 1300n 0 0.2n
meas tran vo_reset_sample_v find v(vo) at=699n
meas tran vo_signal_sample_v find v(vo) at=1199n
let dark_feedthrough_mv = const.dark_v*1e3
let signal_v = vo_signal_sample_v - vo_reset_sample_v - const.dark_v
echo "dark_feedthrough_mv = $&dark_feedthrough_mv"
echo "signal_v = $&signal_v"

* settling: last time after acc rises that vo is outside 0.6 mV of the signal sample
let const.vfinal = vo_signal_sample_v
let tt = time
let vv = v(vo)
let k = 0
while k < length(tt)
  if tt[k] > 750e-9
    if tt[k] < 1199e-9
      if abs(vv[k] - const.vfinal) > 0.6e-3
        let const.settle_ns = (tt[k] - 750e-9)*1e9
      end
    end
  end
  let k = k + 1
end
echo "settle_ns = $&const.settle_ns"
.endc
.end
