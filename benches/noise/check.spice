* TRANSIENT CHECK
* A dark row, then a half-scale row: vo at both sample instants and the gain to out.
* The wrapper includes benches/lib/rows_noise_check.spice (t_stop and the row sources)
* before this file.
.save v(out) v(vo)
.tran 0.2n {t_stop}
