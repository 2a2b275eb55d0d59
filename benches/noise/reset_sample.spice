* RESET SAMPLE
* rst has opened and C_R tracks vo; the pixel is still off.
* The wrapper sets rdc (the DC paths across Cf and to the held reference) and ibl_start
* (the servo's first current).
vrst rst 0 0
vshr shr 0 {vdd}
vshs shs 0 0
vrd rd 0 0
vpre pre 0 {vdd}
vselr selr 0 0
vsels sels 0 0
vacc acc 0 -1.2

* DC PATHS
* noiseless, with the servoed current into bl, and a unit AC current into pd for the
* photodiode capacitance
rdc bl vo {rdc} noisy=0
rdcref xcore.vrefh vref {rdc} noisy=0
ibl bl vss dc {ibl_start}
ipd pd vss dc 0 ac 1
