# The bias pin's current reached the CDS output

The new bias bench steps the pin current by +0.1 uA and by -0.1 uA (1% of 10 uA) between the reset and the signal sample of dark rows. It read -104.9 and -105.3 mV per uA at tt (signoff sim, extracted core), so the pin's own noise and the noise common to a row's bias line both reached the output, and neither is in the noise estimate.

## Cause

In a copy of the bench with more probes (tt, schematic), +0.1 uA moved vbp by -0.81 mV, the tail by +0.93 mV, the held input vrefh by +0.056 mV, bl by +0.045 mV and vo by -10.9 mV. The tail current follows the pin, the pair's Vsg follows the tail current, and the pair's gate capacitance to the tail (about 0.25 pF on each gate) puts a charge q on both OTA inputs. With the held input on C_held, vo moves by (q/Cf)((C_bl + Cf)/C_held - 1). At C_held = 4 pF the bracket is about -0.8, so most of q went onto Cf. The same holds for any charge that reaches both inputs alike, for example through the pair's drain overlap when the fold nodes move.

## Fix

- The held-input capacitor is sized for balance, C_held close to C_bl + Cf: Xch is now one MIM of 29.6 x 11.1 um (about 0.67 pF, the bitline's MIM area), and its switch Xhold W=4.6. The bracket then vanishes, and it tracks the MIM corner because the bitline and Xch are both MIM.
- A held input this small follows the tail by about a quarter of the tail's swing, and the tail follows bl in readout, so the readout loop gain fell by about 12%. With the old Cc the readout bench gave settle_ns 411.4 ns at ss_hot (extracted), over the 400 ns row, and the reset margin at ff, 85 C, 1.62 V fell from 46.8 to 45.6 deg. Cc is therefore 1.49 pF in readout, and another 0.8 pF (Xccs, with the switch Xcsw, W=24) joins it while rst is high, so the unity-gain reset keeps its margin.
- Opened on the rst edge itself, Xcsw's channel charge kicked vo while the reset switch still joined bl to vo, and the reset level rose with the supply, to 0.746 V at tt and 1.007 V at ff_cold (1.98 V) against 0.572 V at ss_hot (readout bench, extracted). Its gate now follows rst through 40 kOhm and about 0.25 pF (Xrd, Xcrd), so it opens about 10 ns after the reset switch. The kick then settles out inside the loop and leaves no pedestal.

Tried and dropped: a switch of W=8 without the delay took the reset margin at ss_cold_lowcap to 41.2 deg (extracted), since its resistance adds to Rz for the switched part. Filtering the bias lines was not taken: a filtered or held vbp follows vdd only through its capacitive divider, and a filter in the vss-referenced domain needs a second conversion back to vbp, whose own device noise is as large as the pin's.

## Figures

Bias bench, extracted core (signoff sim):

| corner | before (mV/uA) | after (mV/uA) |
|---|---|---|
| tt | 105.3 | 2.3 |
| ss_cold | | 1.1 |
| ss_hot | | 2.3 |
| ff_cold | | 3.0 |
| ss_cold_lowcap | | 2.2 |

Readout and stability benches, extracted core, before and after:

| figure | before | after |
|---|---|---|
| settle_ns at ss_hot | 324.0 ns | 344.8 ns |
| settle_ns at ss_hot, 9 uA on the pin | | 373.9 ns |
| settle_ns at ff, 85 C, 1.62 V | 313.9 ns | 358.6 ns |
| pm_reset at ss_cold_lowcap | 46.0 deg | 46.3 deg |
| pm_reset at ff, 85 C, 1.62 V | 46.8 deg | 57.7 deg |
| vo at the reset sample, ss_hot | 0.572 V | 0.549 V |
| vo at the signal sample, ff_cold (1.98 V) | 1.361 V | 1.420 V |

The former settling at ss_hot was helped by the common-mode kick of the bias lines on the vo step, which overshot by 0.14 mV and crossed the band early. With balance that kick no longer reaches vo, and the step settles as a clean exponential with a 50 ns time constant.
