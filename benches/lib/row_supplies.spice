* WHOLE-ROW SUPPLIES AND REFERENCES
* vref and vbot each come from the source of a whole 640-column row, 2 Ohm with 10 nF of
* decoupling, and the bench that includes this loads them with a whole row. vdd and vss are
* ideal. The resistors are noiseless, as in the per-column share.
vdd vdd 0 {vdd}
* Node 0 is the array's ground: the references, the bitline's far plate and the pixels
* sit on it, and the column's vss is joined to it here.
vss vss 0 0
vpwell pwell 0 -0.5
vref_src vref_src 0 0.55
rref vref_src vref 2 noisy=0
cref vref 0 10n
vbot_src vbot_src 0 0.55
rbot vbot_src vbot 2 noisy=0
cbot vbot 0 10n
