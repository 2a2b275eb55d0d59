* SAMPLE-AND-HOLD WHILE TRACKING
* vo is a source at the output level; the wrapper closes one sampling gate at a time.
xcds vdd vss vo vbot vss shr shs rd pre selr sels sfg lepca_cds
vvo vo 0 dc {vo_level} ac 1
vdd vdd 0 {vdd}
vss vss 0 0
vbot vbot 0 {vbot_level}
vshr shr 0 {shr_level}
vshs shs 0 {shs_level}
vrd rd 0 0
vpre pre 0 {vdd}
vselr selr 0 0
vsels sels 0 0
