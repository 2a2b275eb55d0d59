lepca_core stability bench
.include circuits/lepca_core.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
* each reference is the per-column share of a 640-column row's source (2 Ohm, 10 nF)
vrefsrc vrefsrc 0 0.55
rrefsrc vrefsrc vref 1280
crefsrc vref 0 15.6p
vbotsrc vbotsrc 0 0.55
rbotsrc vbotsrc vbot 1280
cbotsrc vbot 0 15.6p
* the pin current is a parameter, as in the column benches
.param i_bias=10u
iref ibias 0 {i_bias}
rref ibias 0 1meg

* CORE AND LOOP PROBE
xcore vdd 0 0 bl vref vo vfb rst ibias vbp vbpc lepca_core
vprobe vo vfb dc 0 ac 0
iprobe 0 vo dc 0 ac 0

* BITLINE AND PIXEL
xcb bl 0 sky130_fd_pr__cap_mim_m3_1 w=18.15 l=18.15
xacc bl acc pd pwell sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpd pd 0 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
* anti-blooming clamp of the testbench pixel
xab 0 pwell pd pwell sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpwell pwell 0 -0.5
.param v_acc_high=1.3
vaccsrc accsrc 0 {v_acc_high}
raccsrc accsrc acc 1k

* SAMPLE-AND-HOLD
* The real lepca_cds loads vo, with its gates and hold capacitors. sfg is held at vss.
.include circuits/lepca_cds.spice
xcds vdd 0 vo vbot rst shr shs rd pre selr sels sfg lepca_cds
cw_vo vo 0 15f

* PHASE LEVELS
vrstsrc rstsrc 0 0
rrstsrc rstsrc rst 1k
vshrsrc shrsrc 0 0
rshrsrc shrsrc shr 1k
vshssrc shssrc 0 {vdd}
rshssrc shssrc shs 1k
vrd rd 0 0
vpre pre 0 {vdd}
vselr selr 0 0
vsels sels 0 0

* READOUT DC PATH
* The off reset switch leaves bl floating, so 10 GOhm across it and a DC-only servo current
* out of bl hold vo near mid-span for the operating point. Neither acts above a few Hz.
* The held reference gets its own 10 GOhm to vref for the same reason.
rdc bl vfb 10g noisy=0
rdcref xcore.vrefh vref 10g noisy=0
vservo servogain 0 1e-7
vvotarget votarget 0 0.9
evobuf vobuf 0 vo 0 1
rvofilt vobuf vofilt 1e9 noisy=0
cvofilt vofilt 0 1
bservo bl 0 i = v(servogain)*(v(votarget) - v(vofilt))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let acc_high = v(accsrc)
setplot const
let supply = op1.supply
let acc_high = op1.acc_high
let pm_all = vector(3)*0 - 999
let fc_all = vector(3)*0
let vo_all = vector(3)*0
let bl_dc_pa = 0

* mode 0 readout (rst low, acc and shs on), 1 reset with C_R (rst and shr on), 2 reset without
* C_R, a state the row timing never enters
foreach mode 0 1 2
  if $mode = 0
    alter vrstsrc dc = 0
    alter vaccsrc dc = $&acc_high
    alter vservo dc = 1e-7
    alter vshrsrc dc = 0
    alter vshssrc dc = $&supply
  end
  if $mode = 1
    alter vrstsrc dc = $&supply
    alter vaccsrc dc = -1.2
    alter vservo dc = 0
    alter vshrsrc dc = $&supply
    alter vshssrc dc = 0
  end
  if $mode = 2
    alter vshrsrc dc = 0
  end

  op
  let const.vo_all[$mode] = v(vo)
  if $mode = 0
    let const.bl_dc_pa = v(servogain)*(v(votarget) - v(vofilt))*1e12
  end

  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 20 10 10g
  set voltplot = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 10 10g
  let ipv = {$voltplot}.i(vprobe)
  let vxv = {$voltplot}.v(vo)
  let ipi = i(vprobe)
  let vxi = v(vo)
  let loop = 1/(1/(2*(ipv*vxi - vxv*ipi) + vxv + ipi) - 1)
  let loopmag = mag(loop)
  let loopph = cph(loop)*180/pi
  let freq = real(frequency)
  let npts = length(loopmag)

  * loop gain curves for the datasheet plots
  * The names are picked per mode, because ngspice would read "$mode.txt" as one variable.
  if $mode = 0
    wrdata loop_readout.txt loopmag loopph
  end
  if $mode = 1
    wrdata loop_reset_cr.txt loopmag loopph
  end
  if $mode = 2
    wrdata loop_reset_nocr.txt loopmag loopph
  end

  * worst margin over every crossing of unity, -999 if there is none
  let k = 0
  while k < npts - 1
    let m0 = loopmag[k]
    let m1 = loopmag[k+1]
    if (m0 - 1)*(m1 - 1) <= 0
      if m0 <> m1
        let frac = ln(m0)/(ln(m0) - ln(m1))
        let phx = loopph[k] + frac*(loopph[k+1] - loopph[k])
        let fx = exp(ln(freq[k]) + frac*(ln(freq[k+1]) - ln(freq[k])))
        * The phase is unwrapped from 10 Hz, where the DC paths can leave it a turn away,
        * so the margin is taken back into -180 to 180 deg.
        let pmx = 180 + phx
        let pmx = pmx - 360*floor((pmx + 180)/360)
        if const.fc_all[$mode] = 0
          let const.pm_all[$mode] = pmx
          let const.fc_all[$mode] = fx
        end
        if pmx < const.pm_all[$mode]
          let const.pm_all[$mode] = pmx
          let const.fc_all[$mode] = fx
        end
      end
    end
    let k = k + 1
  end
  destroy $voltplot
  destroy
end

setplot const
* The row timing keeps shr high whenever rst is, so the reset state is the one with C_R.
* The margin without C_R is printed for the datasheet and gates nothing.
let pm_readout_deg = pm_all[0]
let pm_reset_deg = pm_all[1]
if fc_all[0] = 0
  echo "stability: no unity crossing of the readout loop gain"
end
if fc_all[1] = 0
  echo "stability: no unity crossing of the reset loop gain with C_R"
end
if fc_all[2] = 0
  echo "stability: no unity crossing of the reset loop gain without C_R"
end
let fc_all = fc_all/1e6
let vo_op_readout_v = vo_all[0]
let vo_op_reset_v = vo_all[1]
let fc_readout_mhz = fc_all[0]
let pm_reset_cr_deg = pm_all[1]
let fc_reset_cr_mhz = fc_all[1]
let pm_reset_nocr_deg = pm_all[2]
let fc_reset_nocr_mhz = fc_all[2]
echo "pm_readout_deg = $&pm_readout_deg"
echo "pm_reset_deg = $&pm_reset_deg"
echo "fc_readout_mhz = $&fc_readout_mhz"
echo "pm_reset_cr_deg = $&pm_reset_cr_deg"
echo "fc_reset_cr_mhz = $&fc_reset_cr_mhz"
echo "pm_reset_nocr_deg = $&pm_reset_nocr_deg"
echo "fc_reset_nocr_mhz = $&fc_reset_nocr_mhz"
echo "vo_op_readout_v = $&vo_op_readout_v"
echo "vo_op_reset_v = $&vo_op_reset_v"
echo "bl_dc_pa = $&bl_dc_pa"
.endc
.end
