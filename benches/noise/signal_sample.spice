* SIGNAL SAMPLE
* acc has fallen and C_S tracks vo at the half-scale level.
* The wrapper sets rdc (the DC paths across Cf and to the held reference) and ibl_start
* (the servo's first current).
vrst rst 0 0
vshr shr 0 0
vshs shs 0 {vdd}
vrd rd 0 0
vpre pre 0 {vdd}
vselr selr 0 0
vsels sels 0 0
vacc acc 0 -1.2

* DC PATHS
* noiseless, with the servoed current into bl, which carries a unit AC current for Cf
rdc bl vo {rdc} noisy=0
rdcref xcore.vrefh vref {rdc} noisy=0
ibl bl vss dc {ibl_start} ac 1
