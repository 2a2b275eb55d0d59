* TRANSIENT OF THE COLUMN BENCHES
* Included by the readout, dark, memory and linearity decks after their DUT.

* The photodiode starts at the reset level, as after the previous frame, so the
* flushing row is a dark row and not an over-range one from the power-up level.
.ic v(pd)=0.55

* Held levels are compared to a fraction of a millivolt, so the tolerances are tight, and the
* step is left to the error control under a 1 ns ceiling (doc/failures column-simulator-tolerance).
.option reltol=1e-6 vntol=1e-7 abstol=1e-14
.tran 1n {t_stop}
