# Hold noise was taken at the top plate alone

The reset and signal samples were taken as v(xcds.top_r) and v(xcds.top_s). The held charge is set by the voltage across each hold capacitor, and the top-plate voltage also carries the kT/C of the bottom-plate switch on about 10 fF, whose corner lies near 30 GHz. The samples are now taken as v(xcds.top_r, xcds.bottom_r) and v(xcds.top_s, xcds.bottom_s). With the sweep taken to convergence the OTA and gate term after CDS falls from 175.5 to 168.1 e- at ss_hot (noise bench, schematic of the first-cut OTA), and across the capacitors the sample spectra settle by 1 THz.
