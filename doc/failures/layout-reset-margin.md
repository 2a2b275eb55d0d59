# Wiring on the first-stage nodes cuts the reset margin

The first clean layout placed the sinks at the left of the two bottom rows and the mirror, its cascodes and Rz in other rows, so out1 ran on an m4 trunk over the whole block height. With the extracted core (parasitics "c") the stability bench gave a unity-gain reset margin of 33.2 deg at ss_cold and 37.1 deg at ff_cold, against 51.3 deg on the schematic. The extracted wiring capacitance was 103 fF on out1, 63 fF on the mirror node and 134 fF on each fold node, where the schematic had estimated 10, 5 and 10 fF. We moved the NMOS cascodes, the driver, the mirror, the PMOS cascodes and Rz to the left ends of the two bottom rows, next to the trunks, so that out1 and the mirror node stay within those rows. With that floorplan and the OTA's later sizes (input pair W=240, mirror W=10 L=0.7, Cc 29.6 um) the extracted core gives 47 fF on out1, 41 fF on the mirror node, 116 to 123 fF on the fold nodes, and a reset margin of 46.7 deg at ss_cold, 47.6 deg at ff_cold and 52.4 deg at ss_hot (stability bench, one run per corner, with the schematic of lepca_cds). The schematic gives 58.3 deg at ss_cold with the same sizes. The two changes were made together, so the share of each is not known.
