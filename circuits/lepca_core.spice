.subckt lepca_core vdd vss agnd bl vref vo vfb rst ibias vbp vbpc

* BIAS AND AMPLIFIER
Xbias vdd vss ibias vbn vbnc vbp vbpc lepca_bias
Xota vdd vss vrefh bl vo vbn vbnc vbp vbpc rst lepca_ota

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
* Narrower than the former W=39.8 scaled to the smaller capacitor (W=6.6), because the reset
* level then sat about 60 mV lower at 1.62 V. At W=4.6 it is 0.575 V at ff, 85 C and 1.62 V and
* the signal sample 1.288 V there, as before.
Xhold vrefh rst vref vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 nf=4 ad=0.667 as=1.0005 pd=5.76 ps=8.64
* Sized for balance: the bitline's MIM and Cf, with the strays of bl against those of vrefh.
* A charge q put equally on both OTA inputs (the tail moving under the pair's gate capacitance,
* or the fold nodes under its drain overlap) then leaves vo alone, since vo moves by
* (q/Cf)*((C_bl + Cf)/C_held - 1). At 4 pF that bracket was -0.8, and a 1% step of the bias
* pin current moved the CDS output by about 10 mV. Held on agnd, the array's ground that the
* bitline's far plate and the pixels sit on; on vss, a shift between the two grounds between
* the samples moved vrefh and bl with it, and Cb's charge reached Cf at a gain of about Cb/Cf.
* l 11.4 rather than the 11.1 of the bias balance alone: vrefh's drawn strays to the
* vss-referenced lines (vss, vbnc, vbn) are about 2 fF more than bl's, and the larger capacitor
* divides them down to match. A step of vss against agnd then moves the CDS output by 0.017
* V/V at tt instead of 0.050, and the pin current by 3.9 mV/uA instead of 1.1.
Xch vrefh agnd sky130_fd_pr__cap_mim_m3_1 w=29.6 l=11.4

.ends
