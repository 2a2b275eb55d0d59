* SUPPLIES AND REFERENCES
* vref and vbot are each the per-column share of one source for a 640-column row, 2 Ohm
* with 10 nF of decoupling (1280 Ohm and 15.6 pF). The share resistors are noiseless,
* because a row's reference noise is common to every column and is estimated on its own.
* The bias current comes through 1 MOhm of output resistance, and the buffer drives 2 pF.
* The pin current is a parameter, so a bench can run at the ends of its tolerance.
vdd vdd 0 {vdd}
* Node 0 is the array's ground: the references, the bitline's far plate and the pixels
* sit on it, and the column's vss is joined to it here.
vss vss 0 0
vpwell pwell 0 -0.5
vref_src vref_src 0 0.55
rref vref_src vref 1280 noisy=0
cref vref 0 15.6p
vbot_src vbot_src 0 0.55
rbot vbot_src vbot 1280 noisy=0
cbot vbot 0 15.6p
.param i_bias=10u
iibias ibias 0 {i_bias}
ribias ibias 0 1meg
cload out 0 2p
