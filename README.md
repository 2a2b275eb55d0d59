# LEPCA

LEPCA is the column charge amplifier of a passive-pixel image sensor in SKY130. The
OTA holds the bitline at a virtual ground and integrates each pixel's charge on a
20 fF MIM feedback capacitor. A correlated-double-sampling sample-and-hold keeps a
reset level and a signal level on two 1.5 pF MIM capacitors, and one PMOS source
follower passes both levels in turn, so its offset cancels in the difference taken
downstream. The column runs on the 1.8 V devices from 1.62 to 1.98 V and from -20 to
85 C, with a 0.6 V swing for a full signal of 75,000 electrons.

```
 pixel (testbench)       lepca_core                        lepca_cds                 lepca_buffer
 PD 15 fF --acc--+-- bl --+-[Cf 20 fF]--+ vfb          +--TG shr--C_R--+
                 |        +--[rst sw]---+  |            |               +--selr--+
             Cb 0.67 pF   +-(-) OTA --- vo +------------+--TG shs--C_S--+--sels--+-- sfg -- PMOS SF -- out
                   vref --+-(+)   ^                       bottom plates: vref / vss      ^
                                  |                                                      |
                       ibias -- lepca_bias -- vbn vbnc vbp vbpc -------------------------+
```

Noise frozen on the bitline and on Cf when the reset switch opens is present in both
samples and cancels, because the reset sample is taken after reset has opened and vo
has settled, and before the access switch turns on. What remains is the amplifier's
noise during readout and the charge left on the photodiode.

## Results

RESULTS_TABLE

## Use

The sign-off tool `signoff` must be installed (it is part of the workplace, not of this
project), together with ngspice, Python 3 with NumPy and the SKY130 PDK under
`$PDK_ROOT`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.

```
make readout     # typical readout of the whole column, printing its figures
make test        # unit tests, then signoff run on signoff/lepca.toml, then the open items
```

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner. The open items are
listed in `signoff/pending`.

## Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: lepca_bias, lepca_ota, lepca_core, lepca_cds, lepca_buffer and the top, lepca_column |
| benches/ | the column testbenches (readout, dark, linearity), the stability bench, the block benches under core/, cds/ and buffer/, and the testbench pixel, bitline and row sources under lib/ |
| lepca/ | row timing and its source generator, the measurements, the noise estimate |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements, their cases, and the planted faults |
| doc/ | the design review table and the notes on design failures |
