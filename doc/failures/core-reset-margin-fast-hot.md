# Reset margin at fast devices, 85 C and 1.62 V

The stability bench gave 49.2 deg in unity-gain reset with C_R at ff, 85 C and 1.62 V (schematic), under the 50 deg the plan aims for, with 55.6 deg at ff_cold and 59.0 deg at ss_cold_lowcap. A longer Rz raised the hot corner by about 4 deg per 2 um of length but took ss_cold_lowcap down by 2 deg at L=18 and 7 deg at L=20, so Rz stayed at L=16.

The driver is now an lvt device of the same size. It puts out1 about 0.09 V lower, which the supply-rejection fix needed, and raised the margin at that corner by about 6 deg (scratch stability runs). With the changes for supply rejection, the bench gives 51.2 deg at ff, 85 C and 1.62 V, 57.9 deg at ff_cold, 52.2 deg at ss_cold_lowcap and 56.1 to 66.1 deg at the other corners and supply points, with the readout margin at 89.4 deg or more (schematic). Without C_R, a state the row timing never enters, ss_cold_lowcap fell from 50.1 to 39.3 deg and ss_cold from 58.9 to 49.5 deg.
