lepca_core dc bench
.include circuits/lepca_core.spice

* SUPPLIES AND BIAS
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
iref ibias 0 10u
rref ibias 0 1meg
xbias vddb 0 ibias vbn vbnc vbp vbpc lepca_bias
btemp tempnode 0 v = temper

* UNIT SOURCE ON VBP
vddu vddu 0 {vdd}
vunit unitd 0 {vdd-0.3}
xunit unitd vbp vddu vddu sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* GAIN LOOP
* A DC-only servo on inn holds out at vtarget, so the loop is closed for the operating point and
* open for an AC run at 1 Hz, which then reads the DC gain at that output level.
vinp inp 0 dc 0.55 ac 1
vtarget vt 0 0.9
* rst low: the readout state, with the reset part of Cc switched out
xota vddo 0 inp inn out vbn vbnc vbp vbpc 0 lepca_ota
cl out 0 2p
ebuf outb 0 out 0 1
rfilt outb outf 1e9 noisy=0
cfilt outf 0 1
bservo inn 0 v = 0.55 + v(outf) - v(vt)

* FIRST-STAGE TRANSCONDUCTANCE
* A second copy has its first-stage output held at the operating point of the first, so a
* small differential step gives the short-circuit transconductance that sets the loop speed.
vddg vddg 0 {vdd}
vinpg inpg 0 0.55
vinng inng 0 dc 0.55
vhold xgm.out1 0 1
xgm vddg 0 inpg inng outg vbn vbnc vbp vbpc 0 lepca_ota
iinj 0 xgm.foldr dc 0 ac 0

* RESET SWITCH
vddr vddr 0 {vdd}
irefr ibiasr 0 10u
rrefr ibiasr 0 1meg
vbl blr 0 0.55
vvfb vfbr 0 0.551
vrst rstr 0 {vdd}
xcore vddr 0 0 blr blr vor vfbr rstr ibiasr vbpr vbpcr lepca_core

.control
set num_threads=1
setplot const
let celsius = 0
let gmone = 0
let gamma_n_1mhz = -1
let gamma_n_10mhz = -1
let fold_pole_mhz = -1

* operating point
op
let const.celsius = v(tempnode)
let ota_ua = -i(vddo)*1e6
let bias_ua = -i(vddb)*1e6
let unit_ua = i(vunit)*1e6
let r_rst_ohm = 1e-3/(-i(vvfb))
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
let tail_vsd_v = v(vddo) - v(xota.tail)
let pair_vsd_v = v(xota.tail) - v(xota.foldr)
let fold_v = v(xota.foldr)
let mirror_v = v(xota.mirror)
let top_vsd_v = v(vddo) - v(xota.topr)
let out1_v = v(xota.out1)
echo "ota_ua = $&ota_ua"
echo "bias_ua = $&bias_ua"
echo "unit_ua = $&unit_ua"
echo "r_rst_ohm = $&r_rst_ohm"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "tail_vsd_v = $&tail_vsd_v"
echo "pair_vsd_v = $&pair_vsd_v"
echo "fold_v = $&fold_v"
echo "mirror_v = $&mirror_v"
echo "top_vsd_v = $&top_vsd_v"
echo "out1_v = $&out1_v"

* transconductance from a 0.5 mV differential step
alter vhold dc = $&out1_v
dc vinng 0.54975 0.55025 0.0005
let ihold = i(vhold)
let gm1_ms = abs(ihold[1] - ihold[0])/0.5e-3*1e3
let const.gmone = gm1_ms*1e-3
echo "gm1_ms = $&gm1_ms"

* fold-node pole with the first-stage output at AC ground
alter vinng dc = 0.55
alter iinj ac = 1
ac dec 40 1e6 1e10
let zfold = mag(v(xgm.foldr))
let fz = real(frequency)
let zcorner = zfold[0]/sqrt(2)
let k = 0
while k < length(zfold) - 1
  if zfold[k] >= zcorner
    if zfold[k+1] < zcorner
      let const.fold_pole_mhz = (fz[k] + (fz[k+1] - fz[k])*(zfold[k] - zcorner)/(zfold[k] - zfold[k+1]))/1e6
    end
  end
  let k = k + 1
end
echo "fold_pole_mhz = $&const.fold_pole_mhz"
alter iinj ac = 0

* noise factor gamma n = S_in gm1 / 4kT, read at 1 and 10 MHz
noise v(out) vinp dec 10 1e5 1e8
setplot noise1
let kt4 = 4*1.380649e-23*(const.celsius + 273.15)
let sin = inoise_spectrum^2
let fnoise = real(frequency)
let k = 0
while k < length(fnoise)
  if abs(fnoise[k]/1e6 - 1) < 1e-6
    let const.gamma_n_1mhz = sin[k]*const.gmone/kt4
  end
  if abs(fnoise[k]/1e7 - 1) < 1e-6
    let const.gamma_n_10mhz = sin[k]*const.gmone/kt4
  end
  let k = k + 1
end
echo "gamma_n_1mhz = $&const.gamma_n_1mhz"
echo "gamma_n_10mhz = $&const.gamma_n_10mhz"

* DC gain over the output span, the worst of every 10 mV step
setplot const
let a_dc_min_db = 1000
let a_dc_min_vo = 0
let vstep = 0.52
while vstep < 1.3505
  alter vtarget dc = vstep
  ac lin 1 1 1
  let adb = db(v(out))
  if adb < const.a_dc_min_db
    let const.a_dc_min_db = adb
    let const.a_dc_min_vo = vstep
  end
  destroy
  let const.vstep = vstep + 0.01
end
echo "a_dc_min_db = $&a_dc_min_db"
echo "a_dc_min_vo = $&a_dc_min_vo"

* gain at 0.45 V, where a dark row can leave vo at ff_cold
alter vtarget dc = 0.45
ac lin 1 1 1
let a_dc_045_db = db(v(out))
echo "a_dc_045_db = $&a_dc_045_db"
.endc
.end
