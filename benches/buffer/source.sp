lepca_buffer current source against its drain voltage
.include circuits/lepca_buffer.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vgate_off vdd sfg 0

* BIAS STAND-IN
ibias vbp 0 10u
rbias vbp 0 1meg
Xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* BLOCK WITH ITS FOLLOWER OFF
* sfg sits at vdd, so the whole current into out comes from the block's own source.
vsd vdd drain 0
vblock drain out 0
Xdut vdd 0 sfg out vbp lepca_buffer

* WIDER BIAS UNITS FOR COMPARISON
* Each pair has its own stand-in of two units and a three-unit source, at two, four and eight times less current per unit width.
iwide2 vbp_wide2 0 10u
rwide2 vbp_wide2 0 1meg
Xref_wide2 vbp_wide2 vbp_wide2 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
vwide2 drain drain_wide2 0
Xsource_wide2 drain_wide2 vbp_wide2 vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=2 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06

iwide4 vbp_wide4 0 10u
rwide4 vbp_wide4 0 1meg
Xref_wide4 vbp_wide4 vbp_wide4 vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
vwide4 drain drain_wide4 0
Xsource_wide4 drain_wide4 vbp_wide4 vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=2 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54

iwide8 vbp_wide8 0 10u
rwide8 vbp_wide8 0 1meg
Xref_wide8 vbp_wide8 vbp_wide8 vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=2 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86
vwide8 drain drain_wide8 0
Xsource_wide8 drain_wide8 vbp_wide8 vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=48 ad=55.68 as=58 pd=397.92 ps=414.5

.control
set num_threads=1
save i(vblock) i(vwide2) i(vwide4) i(vwide8)
dc vsd 0.05 0.6 0.005

* DEFICIT AGAINST THE SATURATED LINE
* The line runs through the currents at Vsd = 0.4 V and 0.6 V; the deficit is how far below it the source lies.
foreach name block wide2 wide4 wide8
  let current = -i(v$name)
  let conductance = deriv(current)
  meas dc at_015 find current at=0.15
  meas dc at_023 find current at=0.23
  meas dc at_040 find current at=0.4
  meas dc at_060 find current at=0.6
  meas dc slope_015 find conductance at=0.15
  let slope = (at_060 - at_040) / 0.2
  let deficit_015 = (at_040 - slope * 0.25 - at_015) / (at_040 - slope * 0.25) * 100
  let deficit_023 = (at_040 - slope * 0.17 - at_023) / (at_040 - slope * 0.17) * 100
  let rout_015_kohm = 1 / slope_015 / 1e3
  let rout_sat_kohm = 1 / slope / 1e3
  let current_ua = at_040 * 1e6
  echo "ua_$name = $&current_ua"
  echo "deficit_015_pct_$name = $&deficit_015"
  echo "deficit_023_pct_$name = $&deficit_023"
  echo "rout_015_kohm_$name = $&rout_015_kohm"
  echo "rout_sat_kohm_$name = $&rout_sat_kohm"
end
.endc
.end
