* WHOLE-ROW SUPPLIES AND REFERENCES
* vref and vbot each come from the source of a whole 640-column row through 2 Ohm, and the
* row's vdd and vss lines (vdd_row, vss_row) through 0.5 Ohm, each with 10 nF of decoupling.
* The bench that includes this loads them with a whole row. The resistors are noiseless, as
* in the per-column share.
* Node 0 is the array's ground: the references, the bitline's far plate and the pixels sit
* on it, and the row's vss line returns to it.
* The row's regulators hold vdd and vss at their levels at DC, so an inductor beside each
* supply line's resistor carries the row's DC current (about 0.5 A), and a change within the
* bench's rows sees the 0.5 Ohm (L/R is 2 ms). Without it each line would drop about 0.25 V
* and leave the column outside its supply range.
vdd vdd 0 {vdd}
rvdd vdd vdd_row 0.5 noisy=0
lvdd vdd vdd_row 1m
cvdd vdd_row 0 10n
vss vss 0 0
rvss vss vss_row 0.5 noisy=0
lvss vss vss_row 1m
cvss vss_row 0 10n
vpwell pwell 0 -0.5
vref_src vref_src 0 0.55
rref vref_src vref 2 noisy=0
cref vref 0 10n
vbot_src vbot_src 0 0.55
rbot vbot_src vbot 2 noisy=0
cbot vbot 0 10n
