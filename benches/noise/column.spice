* COLUMN OF THE NOISE ESTIMATE
* The column instance that every deck of lepca/noise.py simulates. The wrapper deck that
* lepca/noise.py writes includes benches/lib/bench_pixel.spice and
* benches/lib/bench_supplies.spice before this file, by absolute paths, because ngspice
* looks for a relative include in its working folder first.
xpixel pd bl acc pwell vss bench_pixel
xbitline bl vss bench_bitline
xcore vdd vss_column vss bl vref vo vo rst ibias vbp vbpc lepca_core
xcds vdd vss_column vo vbot rst shr shs rd pre selr sels sfg lepca_cds
xbuffer vdd vss_column sfg out vbp lepca_buffer

* ARRAY GROUND
* The bench's ground is the array's: the references, vdd, the bias source, the bitline's far
* plate and the pixel sit on it. vgnd sets the column's own vss against it. It is 0 V with
* no AC value, so it takes part only in the ground-noise runs, which give it one.
vgnd vss_column vss dc 0

* NOISE REFERENCE
* ngspice wants an AC value on the noise input source, so a separate one is used
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k noisy=0
