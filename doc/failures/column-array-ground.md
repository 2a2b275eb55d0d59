# The column reads its own ground against the array's

The pixels, the bitline's far plate and the references sit on the array's ground, while the column's vss is a line that the whole row shares. Between the two samples a full-scale row changes each column's supply current by about 2.25 uA (readout bench, tt), so the row moves a shared vss line by about 1.4 mA times its resistance. The ground bench steps the column's vss by +10 mV and by -10 mV against the array's ground between the samples of dark rows, and the ground row allows at most 0.05 V/V of CDS change.

## Cause

The reference hold capacitor Xch had its plate on the column's vss. A step of vss between the samples moved the held reference vrefh with it, the bitline followed vrefh, and the charge of the bitline's capacitance to the array's ground went through Cf, a gain of about Cb/Cf. With the plate put back on vss (a copy of the project with tests/faults/xch_on_vss.patch applied and the layout rebuilt), the ground bench at tt gave +33.8 V/V for the step up and +32.2 V/V for the step down, and 32.7 to 34.8 V/V for the worse sign over the five corners (`signoff sim`, extracted core).

## Fix

The core and the column have a port agnd, after vss, for the array's ground, and Xch's plate is on it in the schematic and the layout. Every bench ties agnd, the pixel and the bitline to node 0 and the column's vss to node 0 through its own source.

## What is left

The fix leaves the ground row missed at every corner (`signoff sim`, extracted core):

| corner | ground_up_v_per_v | ground_down_v_per_v |
|---|---|---|
| tt | -1.847 | -1.840 |
| ss_cold | -1.353 | -1.351 |
| ss_hot | -1.654 | -1.649 |
| ff_cold | -2.079 | -2.073 |
| ss_cold_lowcap | -1.855 | -1.849 |

On the schematic the bench reads -1.20 V/V at tt. We probed a copy of that deck at tt. For a +10 mV step the OTA's fold nodes moved by +10.19 mV and its tail by +0.94 mV, while vrefh moved by +0.095 mV and bl by +0.100 mV. The input pair couples nearly the same charge from those nodes onto both inputs. On vrefh it is spread over the 4 pF hold capacitor, while on bl it goes through Cf, so vo moves by about Q/Cf times (Cb + Cf)/Ch - 1. In scratch copies of the schematic, Xch at 2 pF gave -0.82 V/V, and the reset switch's body on agnd instead of vss gave -1.01 V/V. Smaller hold capacitors also shift vrefh through Xhold's channel charge, so they are not a clean test of the balance.

The crosstalk bench on the row's shared vdd and vss lines (0.5 Ohm with 10 nF each) shows the same path. The row's vss line moves by -0.72 mV between the samples of a full-scale row at tt, and crosstalk_mv reads +1.40 mV at tt and +1.22 mV at ss_hot against the 0.6 mV limit (`signoff sim`, extracted core). The circuit change that brings the column's rejection of its own ground under 0.05 V/V is still open, so the ground row is listed in signoff/pending.
