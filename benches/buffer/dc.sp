lepca_buffer dc transfer
.include circuits/lepca_buffer.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vbuffer vdd vdd_buffer 0

* BIAS STAND-IN
ibias vbp 0 10u
rbias vbp 0 1meg
Xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* INPUT AND LOAD
vsfg drive 0 dc 0 ac 1
rsfg drive sfg 1k
Xdut vdd_buffer 0 sfg out vbp lepca_buffer
Xload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1
save v(vdd) v(sfg) v(out) i(vbuffer) i(vsfg)
dc vsfg 0 0.75 0.005

* ENDPOINT FIT OVER THE SFG SPAN
let last = length(v(out)) - 1
let middle = floor(last / 2)
let out_low = v(out)[0]
let out_high = v(out)[last]
let line = out_low + (out_high - out_low) * (v(sfg) - v(sfg)[0]) / (v(sfg)[last] - v(sfg)[0])
let inl_pct = vecmax(abs(v(out) - line)) / 0.6 * 100
let gain = (out_high - out_low) / (v(sfg)[last] - v(sfg)[0])

* CURRENT SOURCE AT THE TOP OF THE RANGE
let vsupply_dc = v(vdd)[0]
let source_vsd_top = vsupply_dc - out_high
let source_ua_top = i(vbuffer)[last] * 1e6
let source_ua_bottom = i(vbuffer)[0] * 1e6
let buffer_ua = i(vbuffer)[middle] * 1e6
let source_drop_pct = (source_ua_bottom - source_ua_top) / source_ua_bottom * 100

echo "out_low = $&out_low"
echo "out_high = $&out_high"
echo "gain = $&gain"
echo "inl_pct = $&inl_pct"
echo "source_vsd_top = $&source_vsd_top"
echo "source_ua_top = $&source_ua_top"
echo "source_ua_bottom = $&source_ua_bottom"
echo "source_drop_pct = $&source_drop_pct"
echo "buffer_ua = $&buffer_ua"

* GATE LOAD SEEN BY THE HOLD CAPACITORS
alter vsfg dc = 0
ac lin 1 10k 10k
let cin_ff_bottom = imag(-i(vsfg)) / (2 * pi * 10e3) * 1e15
echo "cin_ff_bottom = $&cin_ff_bottom"
alter vsfg dc = 0.375
ac lin 1 10k 10k
let cin_ff_middle = imag(-i(vsfg)) / (2 * pi * 10e3) * 1e15
echo "cin_ff_middle = $&cin_ff_middle"
alter vsfg dc = 0.75
ac lin 1 10k 10k
let cin_ff_top = imag(-i(vsfg)) / (2 * pi * 10e3) * 1e15
echo "cin_ff_top = $&cin_ff_top"
.endc
.end
