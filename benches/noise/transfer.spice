* TRANSFER
* acc still on at the end of transfer, the bias point at which the photodiode's charge
* freezes. The wrapper sets rdc (the DC paths across Cf and to the held reference) and
* ibl_start (the servo's first current).
vrst rst 0 0
vshr shr 0 0
vshs shs 0 {vdd}
vrd rd 0 0
vpre pre 0 {vdd}
vselr selr 0 0
vsels sels 0 0
vacc acc 0 {v_acc_high}

* DC PATHS
* noiseless, with the servoed current into bl
rdc bl vo {rdc} noisy=0
rdcref xcore.vrefh vref {rdc} noisy=0
ibl bl vss dc {ibl_start}
