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

lepca_core is drawn (layout/lepca_core.tcl, doc/lepca_core_layout.png) and every bench
of signoff/lepca.toml now simulates its extracted netlist. The table below is from the
earlier schematic run at the four locked corners and is kept until the extracted run is
recorded; the open rows of the extracted core are listed in signoff/pending. The noise
figures are estimates from `.noise` at each phase's bias point.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| CDS output for 75,000 e-, typical | 0.42 to 0.78 V | 0.585 V | tt | met |
| CDS output for 75,000 e- | 0.42 to 0.78 V | 0.495 V | ss_cold | met |
| read noise after CDS (estimate) | at most 250 e- | 192 e- | ss_hot | met |
| read noise after CDS, stretch (estimate) | at most 150 e- | 192 e- | ss_hot | missed at tt and ss_hot |
| settling of the 0.6 V step to 0.1% | at most 400 ns | 280 ns | ss_hot | met |
| phase margin, readout | at least 55 deg | 88.0 deg | ff_cold | met |
| phase margin, unity-gain reset | at least 45 deg | 51.3 deg | ss_cold | met |
| nonlinearity, endpoint fit | at most 0.2% | 0.102% | ff_cold | met |
| column offset sigma, 30 samples | at most 1 mV | 0.088 mV | tt | met |
| power | at most 1.6 mW | 1.43 mW | tt | met |
| model and transistor noise agree | at most 20% | | | not built |
| sampling-gate on-resistance (project row) | at most 5 kOhm | 4.75 kOhm | ss_cold | met |
| hold droop over 1.6 us (project row) | at most 0.1 mV | 0.035 mV | ff, 85 C, 1.62 V | met |
| nonlinearity at ff and 85 C (project row) | at most 0.2% | 0.134% | ff, 85 C, 1.98 V | met |

At ss_hot the noise estimate splits into the OTA and sampling gates after CDS (175 e-),
the charge left on the photodiode, read twice (75 e-), and the follower with its read
path (21 e-).
Noise frozen on vo when reset opens (39 e-) cancels in CDS and is not counted. Doubling
the DC path that the readout-phase decks put across Cf moves the estimate by at most
0.14% (doc/runs/noise_doubling.md).

The row timing of the testbenches is:

| Phase | High (ns) | Action |
|---|---|---|
| rst | 0 to 400 | reset switch shorts Cf, the OTA is in unity gain |
| shr | -10 to 700 | C_R tracks vo, the reset sample is taken at 700 ns; shr must be high whenever rst is, because the unity-gain reset is stable only with C_R on vo |
| acc | 750 to 1150 | the access switch moves the photodiode's charge onto Cf |
| shs | 750 to 1350 | C_S tracks vo, the signal sample is taken 200 ns after acc falls |
| rd | 1400 to 2950 | both hold-capacitor bottom plates move from vref to vss |
| pre | 0 to 1500, 2150 to 2200 | sfg is held at vss until 50 ns before each read |
| selr | 1550 to 2100 | C_R drives sfg, read at 2090 ns |
| sels | 2250 to 2850 | C_S drives sfg, read at 2840 ns |

The pixel side of the testbench holds the access switch's p-well and the low level of
acc at -0.5 V, and vref is 0.55 V through 10 Ohm with 100 pF. The bias current is
10 uA sunk from the ibias pin, and out drives 2 pF.

## Use

The sign-off tool `signoff` must be installed (it is part of the workplace, not of this
project), together with ngspice, Python 3 with NumPy and the SKY130 PDK under
`$PDK_ROOT`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.

```
make readout     # typical readout of the whole column, printing its figures
make layout      # the drawn core, build/layout/lepca_core.gds
make test        # layout, unit tests, signoff run on signoff/lepca.toml and signoff/lepca_core.toml, open items
make crossings   # every bench at the crossing corners, recorded in doc/runs/crossings.md
```

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner. The open items are
listed in `signoff/pending`.

## Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: lepca_bias, lepca_ota, lepca_core, lepca_cds, lepca_buffer and the top, lepca_column |
| benches/ | the column testbenches (readout, dark, memory, linearity), the stability bench, the block benches under core/, cds/ and buffer/, and the testbench pixel, bitline and row sources under lib/ |
| lepca/ | row timing and its source generator, the measurements, the noise estimate |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements, their cases, and the planted faults |
| doc/ | the design review table, the notes on design failures (doc/failures) and recorded runs of make targets (doc/runs) |
