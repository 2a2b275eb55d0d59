* SUPPLIES AND REFERENCES
* vref comes through 10 Ohm with 100 pF of decoupling, the bias current through
* 1 MOhm of output resistance, and the buffer drives 2 pF.
vdd vdd 0 {vdd}
vss vss 0 0
vpwell pwell 0 -0.5
vref_src vref_src 0 0.55
rref vref_src vref 10
cref vref 0 100p
iibias ibias 0 10u
ribias ibias 0 1meg
cload out 0 2p
