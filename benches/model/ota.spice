* OTA OPEN LOOP
* The core as in the column, with the bitline, the pixel and the sample-and-hold on vo.
* Cf's plate and the reset switch sit on vfb, a quiet source at the output level, so the
* loop is open and Cf loads bl exactly as it does in readout.
xpixel pd bl acc pwell 0 bench_pixel
xbitline bl 0 bench_bitline
xcore vdd vss 0 bl vref vo vfb rst ibias vbp vbpc lepca_core
xcds vdd vss vo vbot rst shr shs rd pre selr sels sfg lepca_cds
xbuffer vdd vss sfg out vbp lepca_buffer
vfb vfb 0 dc {vo_target} ac {fb_ac}

* HELD REFERENCE INPUT
* The OTA's reference input, on its 4 pF in the column, is held here by a quiet source at
* the reference level, which is also its DC path. The measured voltage noise is then the
* amplifier's own. The current that the tail pushes into this input is read at iprobeh,
* and the model puts it on the held input's capacitance, which vheld's AC value measures.
vheld xcore.vrefh quiet dc 0 ac 0
hprobeh iprobeh 0 vheld -1

* INPUT AND OUTPUT SERVO
* bl is driven from blx, which follows vo's low-passed level at a gain of 100 so that vo
* sits at vo_target in the operating point. The filter's 1e9 s time constant takes the
* servo out of every AC run and transient, so vbl is the whole differential input.
* blx is referred to its own copy of the reference, because the current that vbl and vfb
* drive into bl returns through it, and through vref's 1280 Ohm share it would move vref.
* The copy has the same 1280 Ohm, without which the operating point fails to converge at
* some vo levels, and 1 F that holds it in AC.
equiet quiet_src 0 vref_src 0 1
rquiet quiet_src quiet 1280 noisy=0
cquiet quiet 0 1
vvotarget votarget 0 {vo_target}
evobuf vobuf 0 vo 0 1
rvofilt vobuf vofilt 1e9 noisy=0
cvofilt vofilt 0 1
eservo blx quiet vofilt votarget 100
vbl bl blx dc 0 ac {bl_ac} pulse(0 {bl_step} 10n 0.1n 0.1n 1 2)

* INPUT CURRENT PROBE
* v(iprobe) is the current out of vbl into bl, 1 V per A, so the noise of every source
* that pushes current into bl (the tail node through the pair's gate capacitance) can
* be read while bl is held.
hprobe iprobe 0 vbl -1

* PHASE LEVELS
vrst rst 0 {rst_level}
vshr shr 0 {shr_level}
vshs shs 0 {shs_level}
vacc acc 0 {acc_level}
vrd rd 0 0
vpre pre 0 {vdd}
vselr selr 0 0
vsels sels 0 0
