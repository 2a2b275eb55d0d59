* COLUMN OF THE NOISE ESTIMATE
* The column instance that every deck of lepca/noise.py simulates. The wrapper deck that
* lepca/noise.py writes includes benches/lib/bench_pixel.spice and
* benches/lib/bench_supplies.spice before this file, by absolute paths, because ngspice
* looks for a relative include in its working folder first.
xpixel pd bl acc pwell_array agnd bench_pixel
xbitline bl agnd bench_bitline
xcore vdd vss agnd bl vref vo vo rst ibias vbp vbpc lepca_core
xcds vdd vss vo vbot shr shs rd pre selr sels sfg lepca_cds
xbuffer vdd vss sfg out vbp lepca_buffer

* ARRAY GROUND
* The bitline's far plate, the photodiode and the p-well sit on the array's ground, which
* vgnd sets against the column's vss. It is 0 V with no AC value, so it takes part only in
* the ground-noise runs, which give it one.
vgnd agnd vss dc 0
epwell pwell_array pwell agnd vss 1

* NOISE REFERENCE
* ngspice wants an AC value on the noise input source, so a separate one is used
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k noisy=0
