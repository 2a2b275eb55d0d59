.subckt lepca_core vdd vss agnd bl vref vo vfb rst ibias vbp vbpc

* BIAS AND AMPLIFIER
Xbias vdd vss ibias vbn vbnc vbp vbpc lepca_bias
Xota vdd vss vrefh bl vo vbn vbnc vbp vbpc lepca_ota

* FEEDBACK CAPACITOR
* 18 fF of MIM, bottom plate on vfb. The drawn core adds about 2.2 fF of stray between bl and
* vfb, half of it inside the kit's MIM cell, so the feedback capacitance is near 20 fF.
Xcf bl vfb sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85

* RESET SWITCH
* at most 410 Ohm at the slow corners with bl at 0.55 V; wider raises the pedestal at ff_cold
Xrst vfb rst bl vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* REFERENCE HOLD
* The OTA's reference input is held on its own capacitor from the end of reset until the next
* reset, so whatever a row's shared vref does between the two samples stays out of the
* difference. The switch opens with the reset switch, and its channel charge on the held
* input, times the noise gain, offsets the reset switch's charge on bl, which the dummy and its
* vdd-driven gate used to do.
* twice the former W=20 for the doubled capacitor, less 0.2 um, so the signal sample at 1.62 V
* stays below its former level
Xhold vrefh rst vref vss sky130_fd_pr__nfet_01v8 w=39.8 l=0.15 nf=4 ad=5.771 as=8.657 pd=40.96 ps=61.44
* 4 pF, so the pair's gate capacitance couples little of the tail onto the held input. With
* the bias current no longer rising with vdd, 2 pF left the readout settling at ff_cold slower
* than before, and the 2% of loop gain won here was the cheapest way back. Drawn as four
* units of 29.6 by 16.9 um, since a MIM side is at most 30 um.
* The plate is on agnd, the array's ground that the bitline's far plate and the pixels
* sit on. On vss, a shift between the two grounds between the samples moved vrefh and bl
* with it, and Cb's charge reached Cf at a gain of about Cb/Cf.
Xch vrefh agnd sky130_fd_pr__cap_mim_m3_1 w=29.6 l=67.6

.ends
