lepca_core dc bench
.include circuits/lepca_core.spice

* SUPPLIES AND BIAS
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
iref ibias 0 10u
rref ibias 0 1meg
xbias vddb 0 ibias vbn vbnc vbp vbpc lepca_bias

* TEMPERATURE PROBE
btemp tempnode 0 v = temper

* UNIT SOURCE ON VBP
vunit unitd 0 {vdd-0.3}
xunit unitd vbp vddb vddb sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* GAIN LOOP
* A DC-only servo holds out at vtarget, so an AC run at 1 Hz sees the open-loop gain.
vinp inp 0 dc 0.55 ac 1
vtarget vt 0 0.9
xota vddo 0 inp inn out vbn vbnc vbp vbpc lepca_ota
cl out 0 2p
ebuf outb 0 out 0 1
rfilt outb outf 1e9 noisy=0
cfilt outf 0 1
bservo inn 0 v = 0.55 + v(outf) - v(vt)

* FIRST-STAGE TRANSCONDUCTANCE
* The first-stage output of a second copy is held at the operating point of the first.
vddg vddg 0 {vdd}
vinpg inpg 0 0.55
vinng inng 0 dc 0.55
vhold xgm.out1 0 1
xgm vddg 0 inpg inng outg vbn vbnc vbp vbpc lepca_ota

* RESET SWITCH
vddr vddr 0 {vdd}
irefr ibiasr 0 10u
rrefr ibiasr 0 1meg
vbl blr 0 0.55
vvfb vfbr 0 0.551
vrst rstr 0 {vdd}
xcore vddr 0 blr blr vor vfbr rstr ibiasr vbpr vbpcr lepca_core

.control
set num_threads=1
setplot const
let celsius = 0
let gmone = 0
op
let ota_ua = -i(vddo)*1e6
let bias_ua = -i(vddb)*1e6
let unit_ua = -i(vunit)*1e6
let core_ua = -i(vddr)*1e6
let r_rst_ohm = 1e-3/(-i(vvfb))
let const.celsius = v(tempnode)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
let fold_v = v(xota.foldr)
let mirror_v = v(xota.mirror)
let top_v = v(xota.topr)
let out1_v = v(xota.out1)
let tail_v = v(xota.tail)
echo "ota_ua = $&ota_ua"
echo "bias_ua = $&bias_ua"
echo "unit_ua = $&unit_ua"
echo "r_rst_ohm = $&r_rst_ohm"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "tail_v = $&tail_v"
echo "fold_v = $&fold_v"
echo "mirror_v = $&mirror_v"
echo "top_v = $&top_v"
echo "out1_v = $&out1_v"

alter vhold dc = $&out1_v
dc vinng 0.54975 0.55025 0.0005
let ihold = i(vhold)
let gm1_ms = abs(ihold[1] - ihold[0])/0.5e-3*1e3
echo "gm1_ms = $&gm1_ms"
let const.gmone = gm1_ms*1e-3

* input-referred thermal noise factor, gamma n = S_in gm1 / 4kT
alter vtarget dc = 0.9
noise v(out) vinp dec 10 1e5 1e8
setplot noise1
let kt4 = 4*1.380649e-23*(const.celsius + 273.15)
let sin = inoise_spectrum^2
let fnoise = real(frequency)
let k = 0
let n1 = 0
let n10 = 0
while k < length(fnoise)
  if abs(fnoise[k] - 1e6) < 1
    let n1 = sin[k]*const.gmone/kt4
  end
  if abs(fnoise[k] - 1e7) < 10
    let n10 = sin[k]*const.gmone/kt4
  end
  let k = k + 1
end
let gamma_n_1mhz = n1
let gamma_n_10mhz = n10
echo "gamma_n_1mhz = $&gamma_n_1mhz"
echo "gamma_n_10mhz = $&gamma_n_10mhz"

* open-loop gain over the output span
setplot const
let amin_db = 1000
let vo_at_min = 0
let vstep = 0.52
while vstep < 1.3505
  alter vtarget dc = vstep
  ac lin 1 1 1
  let adb = db(v(out))
  if adb < amin_db
    let const.amin_db = adb
    let const.vo_at_min = vstep
  end
  echo "gain_at $&vstep $&adb"
  destroy
  let const.vstep = vstep + 0.01
end
echo "a_dc_min_db = $&amin_db"
echo "a_dc_min_vo = $&vo_at_min"
.endc
.end
