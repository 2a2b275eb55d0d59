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
   vref --[hold]-- vrefh --+-(+)   ^                       bottom plates: vbot / vss      ^
                                  |                                                      |
                       ibias -- lepca_bias -- vbn vbnc vbp vbpc -------------------------+
```

Noise frozen on the bitline and on Cf when the reset switch opens is present in both
samples and cancels, because the reset sample is taken after reset has opened and vo
has settled, and before the access switch turns on. What remains is the amplifier's
noise during readout and the charge left on the photodiode.

The datasheet is doc/datasheet.md, with the figures at every corner, the noise by
phase, the row timing and the main curves. The column model and its agreement with the
transistors are described in doc/model.md.

## Results

lepca_core is drawn (layout/lepca_core.tcl, doc/lepca_core_layout.png), and every bench
of signoff/lepca.toml simulates its extracted netlist (capacitance only); lepca_cds and
lepca_buffer are simulated from their schematics, with estimated wire loads on vo, sfg
and vbp. Every bench takes vref and vbot as the per-column share of a 640-column row's
references (see The column in its array). The figures below come from the four locked
corners and the project corner ss_cold_lowcap (slow devices, -20 C, 1.62 V, high
resistance, low capacitance). signoff marks the rows "met on the schematic" because the
sample-and-hold and the buffer have no layout. The noise figures are estimates from
`.noise` and `.ac` at each phase's bias point.

They are from `.ci/run` on a clean clone of the final circuits, in which both configurations ended SIGNOFF PASS. `make crossings`, `make records`, `make plots` and `make bias-tolerance` were not run on these circuits, so doc/runs and doc/plots still show the previous column.

| Row | Limit | Worst | Where |
|---|---|---|---|
| CDS output for 75,000 e-, typical | 0.42 to 0.78 V | 0.589 V | tt |
| CDS output for 75,000 e- | 0.42 to 0.78 V | 0.502 V | ss_cold |
| read noise after CDS (estimate) | at most 250 e- | 153.3 e- | ss_hot |
| read noise after CDS, stretch (estimate) | at most 150 e- | 153.3 e- | missed at ss_hot |
| settling of the 0.6 V step to 0.1% | at most 400 ns | 344.2 ns | ss_hot |
| phase margin, readout | at least 55 deg | 89.2 deg | ff_cold |
| phase margin, unity-gain reset | at least 45 deg | 46.9 deg at 10 uA on the bias pin; missed with 11 uA, 40.3 deg | ss_cold_lowcap |
| nonlinearity, endpoint fit | at most 0.2% | 0.149% | ss_cold_lowcap |
| column offset sigma, 30 samples | at most 1 mV | 0.054 mV | tt |
| power | at most 1.6 mW | 1.50 mW | tt |
| model and transistor read noise agree | at most 20% | 6.8% | ff_cold |
| sampling-gate on-resistance (project row) | at most 5 kOhm | 4751 Ohm | ss_cold |
| hold droop over 1.6 us (project row) | at most 0.1 mV | 0.036 mV | ff, 85 C, 1.98 V |
| nonlinearity at ff and 85 C (project row) | at most 0.2% | 0.090% | ff, 85 C, 1.62 V |
| settling at ff, 85 C, 1.62 V (project row) | at most 400 ns | 358.8 ns | ff, 85 C, 1.62 V |
| settling at ss_hot with 9 uA on the bias pin (project row) | at most 400 ns | 373.5 ns | ss_hot, 9 uA |
| reset phase margin at ff, 85 C, 1.62 V (project row) | at least 45 deg | 58.9 deg | ff, 85 C, 1.62 V |
| dark row after a full-scale row (project row) | within 0.3 mV | -0.190 mV | ss_cold_lowcap |
| row noise after CDS (project row, estimate) | at most 25 e- | 17.4 e- | ss_hot |
| crosstalk, dark column in a full-scale row (project row) | within 0.6 mV | -0.168 mV | ss_cold_lowcap |
| supply rejection between the samples (project row) | at most 0.05 V/V | 0.030 V/V | ss_hot |
| ground rejection between the samples (project row) | at most 0.05 V/V | 0.030 V/V | ss_cold_lowcap |
| dark row beside a pixel at 100 times full scale (project row) | within 0.6 mV | 0.016 mV | ss_hot |
| settling after acc falls (project row) | at most 250 ns | 185.1 ns | ss_hot |
| access switch, largest terminal-pair voltage, pixel lit after its row's reset (project row) | at most 1.98 V | 1.80 V | ss_hot |

The drawn core's own configuration, signoff/lepca_core.toml, passed DRC (the kit's
KLayout deck and Magic's rules), LVS and extraction in the same way, with pair_offset
(input-referred offset of the extracted core in unity-gain reset, sigma of 30 samples at
typical) at 1.87 mV against at most 2 mV; the layout is 65,127 um2. A 300-sample run of
the same bench gives 1.72 mV, which the lvt input pair's mismatch sets, so the row's
margin is thin. The planted faults were caught: cf_tenfold (Cf drawn ten times too large on each side) by function_tt,
cc_halved (the Miller capacitor drawn at half its area, which doubles the GBW that the
model's block runs measure) by pm_reset, layout_sink_gate by LVS, and xch_on_vss (the reference hold capacitor's plate back on
vss) by the ground row, at 34 V/V. A fifth planted
case, the hold capacitors' bottom plates wired to vref (tests/faults/bottom_plates_vref.patch),
is caught by no row and stays open in signoff/pending: with the OTA's reference input
held between the samples, vref no longer reaches the loop.

At ss_hot the noise estimate splits into the OTA and sampling gates after CDS (125.1 e-),
the charge left on the photodiode, read twice (86.0 e-), the follower with its read
path (21.1 e-) and the column's own bias-pin noise at 1 pA/rtHz (2.1 e-). Noise frozen
on vo when reset opens (39.1 e-) cancels in CDS and is not counted. The thinnest margins
are the reset phase margin at ss_cold_lowcap, the dark row after a full-scale row (-0.190
mV against 0.3 mV) and vo at the signal sample at ff, 85 C, 1.62 V (1.349 V against the
plan's 1.35 V ceiling).

The table holds at 10 uA on the bias pin, whose range is 9 to 11 uA. The reset margin's
11 uA figure comes from the stability bench run with `--at i_bias=9u,10u,11u` at
ss_cold_lowcap (extracted core), where the crossover rises from 204 to 283 MHz over the
range. The loop is still stable there, and with 11 uA the four corners of the
specification keep at least 49.5 deg (ss_cold). The other benches have not been run at 9
or 11 uA on these circuits, apart from the settling row at 9 uA above.

The access-switch row covers a pixel lit after its row's reset, as in the memory bench. At
1.8 V and above, a pixel held at its clamp and the sfg discharge and read switches see
more than 1.98 V for a few nanoseconds after a bright read. doc/datasheet.md gives both
cases, their figures and the runs that show them.

## The column in its array

A sensor reads a row with 640 columns at once, and they share vref, vbot, vdd, vss and
the bias line. The column is designed and judged for that:

- The OTA's non-inverting input is not vref itself. It is held on a 0.69 pF MIM capacitor
  (vrefh) that follows vref while rst is high and holds from the fall of rst until the
  next row, so whatever the shared vref does between the two samples is the same in
  both and cancels.
- The hold capacitor's plate has its own pin, agnd, joined to the array's ground (the
  bitline's far plate, the pixels and the references' ground), so a shift between the
  column's vss and the array's ground does not move the held input.
- The held input is balanced against the bitline: its capacitance is about that of the
  bitline and Cf together, and its switch is scaled to the reset switch. Any charge that
  lands on both OTA inputs alike, such as the tail's movement with the bias pin's current
  or the fold nodes' movement with vss, then leaves vo alone.
- Both sampling gates see vo through about 5 kOhm, shorted while rst is high. Above the
  readout loop's crossover vo follows the column's vss through the output stage, and the
  filter keeps that band out of both samples.
- The hold capacitors' bottom plates have their own pin, vbot, so no block loads the
  OTA's reference with the negative admittance that vo's noise gain would give it.
- Every bench drives vref and vbot as the per-column share of one source for the row,
  2 Ohm with 10 nF of decoupling, that is 1280 Ohm and 15.6 pF. The share resistors
  are noiseless in the noise decks.
- The crosstalk bench reads a dark column while a second column, whose current at each
  reference and at the row's vdd and vss lines is drawn 639 times by controlled sources
  in the bench, stands for a full-scale row. vref and vbot come from whole-row sources
  (2 Ohm, 10 nF), and vdd and vss through 0.5 Ohm with 10 nF each, with a 1 mH bypass
  that carries the row's DC. The dark column moves by -0.113 mV at tt and -0.168 mV at
  worst (ss_cold_lowcap). One full-scale column among dark ones moves by 0.101 mV at most.
- A 10 mV step of vdd between the two samples moves the dark row's CDS output by 0.026
  V/V at tt and 0.030 V/V at worst (ss_hot). A 10 mV step of the column's vss against
  the array's ground moves it by 0.017 V/V at tt and 0.030 V/V at worst.
- A 0.1 uA step of the bias pin's current between the samples moves it by a few mV per
  uA (bias bench, printed at every corner), against about 100 mV per uA before the
  inputs were balanced.
- The row noise (estimate) assumes 20 nV/rtHz on each of vref and vbot, 100 nV/rtHz on
  vdd, 20 nV/rtHz between the column's vss and the array's ground, and 1 pA/rtHz on the
  bias line, white from 1 kHz to 100 MHz. It is 16.8 e- at tt and 17.4 e- at worst
  (ss_hot). At tt the ground gives 13.3 e-, vbot 9.6 e-, vdd 3.3 e-, the bias line 1.8 e-
  and vref 0.2 e-.

These figures come from the same `.ci/run` (extracted core).

The crossing runs and the read-path levels below were recorded on the previous column
(before the agnd pin, the balanced hold, the sampling filter and the new pixel) and were
not rerun. The crossing corners that the specification's ranges allow beyond these (slow devices at
-20 C and 1.98 V, fast devices at 85 C and 1.62 V, and the passives against the
transistors) are run outside CI by `make crossings`, recorded in doc/runs/crossings.md
(extracted core; the block bench core_dc on the schematic). There every row is met
except power, which the specification sets at typical only (1.67 mW at fast devices,
-20 C, 1.98 V with high R and C), and the stretch noise row (173.2 e- at fast devices,
85 C, 1.98 V with high R and C). The thinnest margins there are the reset phase margin,
45.8 deg at slow devices, 85 C, 1.62 V with low R and C, and settling, 368.5 ns at fast
devices, 85 C, 1.62 V with high R and C; the supply rejection reads at most 0.025 V/V,
the crosstalk at most 0.034 mV and the row noise at most 22.6 e-.

The levels of the read path at full scale (75,000 e-), from the readout bench on the
extracted core (the `signoff run` above for the five corners of signoff/lepca.toml, and
doc/runs/crossings.md for the crossings), against the plan's limits:

| Node | Measured | Where the ends fall | Limit |
|---|---|---|---|
| vo at the reset sample | 0.568 to 0.664 V | ss_cold, ff_cold | the plan allows 15 mV of reset pedestal about vref (0.55 V); the pedestal is +18 to +114 mV, largest at 1.98 V |
| vo at the signal sample | 1.077 to 1.361 V | ss_cold, ff_cold (1.98 V) | at 1.62 V at most 1.286 V (ff, 85 C), under the 1.35 V ceiling |
| sfg, reset and signal reads | 0.019 to 0.799 V | ss_cold, ff_cold (1.98 V) | -0.02 to 0.75 V at 1.62 V, where it reaches 0.726 V (ff, 85 C) |
| out, reset and signal reads | 0.32 to 1.35 V | ff, 85 C, 1.62 V; ss_cold_lowcap | follower source Vsd at least 0.15 V (0.27 V at ss_cold_lowcap) |

The row timing of the testbenches is:

| Phase | High (ns) | Action |
|---|---|---|
| rst | 0 to 400 | reset switch shorts Cf, the OTA is in unity gain, and its reference input vrefh is joined to vref; both switches open at its fall and vrefh holds until the next row |
| shr | -10 to 700 | C_R tracks vo, the reset sample is taken at 700 ns; shr must be high whenever rst is, because the unity-gain reset is stable only with C_R on vo |
| acc | 750 to 1100 | the access switch moves the photodiode's charge onto Cf |
| shs | 750 to 1350 | C_S tracks vo, the signal sample is taken 250 ns after acc falls |
| rd | 1400 to 2950 | both hold-capacitor bottom plates move from vbot to vss |
| pre | 0 to 1500, 2150 to 2200 | sfg is held at vss until 50 ns before each read |
| selr | 1550 to 2100 | C_R drives sfg, read at 2090 ns |
| sels | 2250 to 2850 | C_S drives sfg, read at 2840 ns |

The pixel side of the testbench holds the access switch's p-well at -0.5 V. acc rests at
-1.2 V, at -0.5 V from 20 ns before each row until 200 ns into its reset, and rises to
1.3 V, which keeps the gate within 1.98 V of the p-well and of the photodiode.
Each pixel has an anti-blooming nfet, gate on the p-well and drain on the array's
ground, that holds a bright photodiode near -1.0 V (doc/datasheet.md). The bias current is
10 uA sunk from the ibias pin, and out drives 2 pF.

## Use

The project needs these tools:

- `signoff`, the sign-off tool (version 1.6c). It is not part of this project and is on no
  package registry; the design and CI machines carry it under /opt/signoff, on the PATH as
  `signoff`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.
- ngspice, Magic, Netgen and KLayout, which `.ci/run` installs from Debian's packages where
  they are missing.
- Python 3 with the packages of requirements.txt, which `.ci/run` installs.
- The SKY130 PDK (sky130A) under `$PDK_ROOT`, /opt/pdk by default.

The commands below run in the order written on a fresh clone. Each target builds what it
simulates, so `make readout` draws the core first.

```
make readout     # typical readout of the whole column, printing its figures
make layout      # the drawn core, build/layout/lepca_core.gds
make test        # layout, unit tests, signoff run on signoff/lepca.toml and signoff/lepca_core.toml, open items
make layout-png  # the picture doc/lepca_core_layout.png (needs KLayout's Python module)
make crossings   # every bench at the crossing corners, recorded in doc/runs/crossings.md
make plots       # the datasheet's curves in doc/plots from benches at their corners
make records     # the model's long records in doc/runs/model_*.md and doc/plots/noise_bandwidth.png
```

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner. The open items are
listed in `signoff/pending`.

## Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: lepca_bias, lepca_ota, lepca_core, lepca_cds, lepca_buffer and the top, lepca_column |
| benches/ | the column testbenches (readout, dark, memory, linearity), the stability bench, the block benches under core/, cds/ and buffer/, the noise estimate's phase decks under noise/, the model's block decks under model/, and the testbench pixel, bitline, row sources and shared transient settings under lib/ |
| lepca/ | row timing and its source generator, the measurements, the noise estimate, the column model and its bench, the long records and the plot script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements, their cases, and the planted faults |
| doc/ | the datasheet, the model's description, the design review table, the notes on design failures (doc/failures), recorded runs of make targets (doc/runs) and the plots (doc/plots) |
