* READ
* C_R drives sfg through selr after the bottom-plate shift.
vrst rst 0 {vdd}
vshr shr 0 0
vshs shs 0 0
vrd rd 0 {vdd}
vpre pre 0 0
vselr selr 0 {vdd}
vsels sels 0 0
vacc acc 0 -1.2

* DC PATH
* sfg needs a DC path: noiseless, 10 GOhm to 0.3 V
rsfg sfg sfg_dc 10g noisy=0
vsfg sfg_dc 0 0.3
