# The column follows a supply step between the samples

A 10 mV step of vdd between the reset sample and the signal sample, with the references held against vss, moved the CDS output by -0.23 V/V at tt, -0.26 V/V at ss_hot and -0.22 V/V at ff_cold (scratch supply-step deck on the column, schematic), against the 0.05 V/V row. About a third came in through the bias pin (see the note on the bias pin following vdd). The rest was a change of the OTA's input offset of about 3 mV/V, flat from 100 Hz to 1 MHz, which the noise gain of about 58 carries to vo.

## Cause

The mirror's diode node follows vdd, while the loop holds out1 at the driver's Vgs above vss. A supply step therefore lands across the left NMOS branch and across the right PMOS branch, and across neither of the other two. The left branch had little output resistance, because its fold node is loaded by the sinks near triode (240 uS) and by the drain conductance of the short input pair (217 uS), so its cascode multiplied its own ro by only about 3.7. The left current moved by about 8 uA/V and the mirror copied it onto out1.

We split the figure in a scratch AC deck of the core with the bench bias, replacing single devices by ideal ones or giving them a quiet supply while their gates kept their operating point. At tt, of -0.16 V/V without the bias pin, the left branch made -0.11 V/V, the right PMOS stack -0.03 V/V and the tail's own output conductance -0.02 V/V, the last through the tail node and the pair's gate capacitance onto bl. The earlier trials on the mirror and the PMOS cascodes left the first term alone, which is why they only moved the column between -0.13 and -0.21 V/V.

## Fix

- The left branch has a second NMOS cascode (lvt, W=20, L=0.3) between the mirror node and ncasl. Its gate is vbno2, about 0.2 V above vbno on a res_high_po in the feed of the output cascode line, with a gate-oxide capacitor that holds it at the loop crossover. Without that capacitor it cost 1.5 deg more of reset margin.
- The right PMOS stack has more output resistance. Xp3 at L=5 and half the current puts vbpc lower, so the mirror gets about 0.46 V instead of 0.41 V, the PMOS cascodes are L=0.7, and an lvt driver puts out1 about 0.09 V lower.
- The reference cascode has its gate on vbx, which is tied to vss, so the reference sees the same Vsd change as the tail, r1, r2 and the output cascode feed, and their output conductance no longer turns the step into current. r1 lost its cascode for the same reason.

The bias current no longer rises with vdd, and at ff_cold (1.98 V) the base design had relied on that for its readout settling. Cc stayed at 1.77 pF. Instead the held-input capacitor went from 2 to 4 pF (Xhold from W=20 to W=39.8), the output load from 40 to 39 units, and r1 from two units to W=31.9, so the fold branches keep about 50 uA.

The supply-step deck now gives (CDS change per volt, schematic):

| corner | psr_up before | psr_down before | psr_up after | psr_down after |
|---|---|---|---|---|
| tt | -0.229 | -0.237 | -0.031 | -0.033 |
| ss_cold | -0.210 | -0.214 | -0.024 | -0.024 |
| ss_hot | -0.264 | -0.269 | -0.042 | -0.044 |
| ff_cold | -0.222 | -0.225 | -0.027 | -0.029 |
| ss_cold_lowcap | -0.260 | -0.265 | -0.028 | -0.029 |

What is left at ss_hot is the right PMOS stack (about -0.016 V/V), the bias pin (-0.012 V/V), the gate lines of the NMOS cascodes (-0.006 V/V), a few smaller terms, and about -0.004 V/V between vo and the buffer output, which the OTA does not reach (scratch AC deck). At tt the pair and sink transconductances are within 1% of their former values and the sinks' ratio to the pair's is not higher. The mirror's ratio is 1.4% higher, because it now sits in saturation, so its share of the first stage's noise rises by about that much.
