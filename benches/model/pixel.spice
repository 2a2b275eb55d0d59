* PIXEL AND BITLINE
* bl sits on a quiet source at the reference level. vpd carries the probe current,
* and acc is switched by the wrapper.
xpixel pd bl acc pwell vss bench_pixel
vbl bl 0 {vref_level}
ipd 0 pd dc 0 ac 1
rpd pd 0 1g noisy=0
vacc acc 0 {acc_level}
vdd vdd 0 {vdd}
vss vss 0 0
vpwell pwell 0 -0.5
