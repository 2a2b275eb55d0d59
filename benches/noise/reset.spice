* RESET
* rst on, the OTA in unity gain with C_R on vo: the bias point at which noise freezes on
* vo when rst opens. Levels: a high level is the supply, acc low is -1.2 V.
vrst rst 0 {vdd}
vshr shr 0 {vdd}
vshs shs 0 0
vrd rd 0 0
vpre pre 0 {vdd}
vselr selr 0 0
vsels sels 0 0
vacc acc 0 -1.2
