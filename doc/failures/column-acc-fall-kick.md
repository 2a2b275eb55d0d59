# The kick of acc falling was not settled at the signal sample

The falling edge of acc couples the access switch's channel charge and overlap onto bl, and the loop takes it off Cf again. At the hot crossings settle_acc_fall_ns read 207 to 233 ns on the extracted core (doc/runs/crossings.md, fast devices at 85 C), against the 200 ns from acc falling to the signal sample. The held reference then cost about 10% of the readout loop gain, which made it longer.

Fix. acc now falls at 1100 ns, 350 ns after it rises and 250 ns before the signal sample, and its high level is 1.3 V instead of vdd, which takes about a quarter off the swing that couples. By 350 ns the charge has long moved and vo is within a millivolt or so of its final value. Whatever bl has not yet returned to vref is left on the photodiode as charge of the next frame, about 1.7% of vo's remaining error, so well under the 0.1% settling band. The project row settling_acc_fall holds settle_acc_fall_ns to the 250 ns between acc falling and the signal sample at every corner. On the extracted core it reads 162 ns at tt, 182 ns at ss_hot and 205 ns at ff, 85 C, 1.62 V (signoff sim of readout).
