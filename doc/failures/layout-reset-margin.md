# Wiring on the first-stage nodes cuts the reset margin

The first clean layout placed the sinks at the left of the two bottom rows and the mirror, its cascodes and Rz in other rows, so out1 ran on an m4 trunk over the whole block height. With the extracted core (parasitics "c") the stability bench gave a unity-gain reset margin of 33.2 deg at ss_cold and 37.1 deg at ff_cold, against 51.3 deg on the schematic. The extracted wiring capacitance was 103 fF on out1, 63 fF on the mirror node and 134 fF on each fold node, where the schematic had estimated 10, 5 and 10 fF. We moved the NMOS cascodes, the driver, the mirror, the PMOS cascodes and Rz to the left ends of the two bottom rows, next to the trunks, so that out1 and the mirror node stay within those rows. The two changes were made together, so the share of each is not known.

With that floorplan and the OTA's later sizes (input pair W=240, mirror W=10 L=0.7, Cc 29.6 um) the margin was still short. Every terminal rose to an m3 bus line that ran from the left trunks to the far end of its row, so the fold nodes carried 116 to 123 fF, out1 47 fF and the mirror node 41 fF, and the reset margin without C_R read 37.1 deg at ss_cold_lowcap (schematic 49.4 deg).

## Local wiring

We redrew the wiring of the first stage and the tail:

- The first-stage nets (foldl, foldr, mirror, out1, comp, drvd, topl, topr) and the tail no longer use the trunks. In each row such a net has one m3 line that spans only its own terminals, at the middle height of those terminals, so the risers are a few um long. Rows are joined by an m4 strap at the x that keeps the lines shortest.
- The pair sits directly above the sinks and below the two tail rows. The NMOS cascodes, the driver and its cascode, Rz, the PMOS cascodes, the mirror and Cc follow the pair in its upper row, in that order, so out1, drvd and the mirror node are short single lines.
- Source and drain contacts cover half of each finger on every device except the input pair, its dummies and the driver. This removes about a third of the local interconnect and metal 1 on the drain and source stripes. The added diffusion resistance is not in the extraction, which holds capacitance only. We kept full contacts where it would degenerate gm1 or gm2.
- The lines keep 1.8 um above a MIM (see the MIM spacing note).

The extracted wiring capacitance (`signoff extract signoff/lepca_core.toml lepca_core`, the sum of every coupling on the net) is:

| net | before (fF) | after (fF) |
|---|---|---|
| foldl | 115.8 | 78.6 |
| foldr | 122.8 | 78.9 |
| mirror | 40.9 | 21.3 |
| out1 | 47.1 | 17.9 |
| comp | 109.8 | 92.2 |
| drvd | 35.2 | 11.6 |
| topl, topr | 17.7, 18.1 | 7.1, 9.3 |
| tail | 412.3 | 338.8 |
| bl to vfb | 2.57 | 2.25 |

Of comp, 84 fF lies between the two Cc plates and adds to Cc. Of the fold and tail figures, most now lies inside the device cells (stripes, gate strips, guard rings) and in the bars that cross the fingers.

The reset margin in the stability bench (build/scratch/lepca_drawn.toml, run build/signoff/layout2-stab, extracted core with the schematic of lepca_cds) is:

| corner | with C_R before | with C_R after | without C_R before | without C_R after | schematic, without C_R |
|---|---|---|---|---|---|
| tt | 55.2 | 59.1 | 53.9 | 58.3 | 65.3 |
| ss_cold | 57.5 | 61.6 | 46.7 | 51.3 | 58.3 |
| ss_hot | 59.7 | 63.6 | 52.4 | 56.8 | 63.7 |
| ff_cold | 47.6 | 51.5 | 51.9 | 56.2 | 63.2 |
| ss_cold_lowcap | 47.8 | 52.1 | 37.1 | 41.9 | 49.4 |

The readout margin stays at 88 deg. The row is still missed at ss_cold_lowcap without C_R.

## What is left

In scratch copies of the extracted netlist at ss_cold_lowcap, removing all wiring on the fold nodes gave 1.9 deg more without C_R, on out1 1.2 deg, on the tail 2.8 deg, and on the mirror, topl, topr and drvd together 0.9 deg. Most of what remains is inside the device cells, so wiring alone cannot bring the margin back to the schematic's 49.4 deg. Two layout steps are still open: drain bars that run above the diffusion instead of across the gates (about 10 fF on each fold node and 35 fF on the tail), and one guard ring around the whole input pair instead of one for each unit. The rest must come from the circuit.
