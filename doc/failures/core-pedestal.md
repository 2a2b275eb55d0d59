# A wide reset switch gives a large pedestal at ff_cold

To gain reset margin the reset switch was widened to W=12 (dummy W=6), which gave R_rst of 208 to 232 Ohm at the slow corners. The pedestal bench then showed +9.6 to +12.7 mV at tt, ss_cold and ss_hot but -40 mV at ff_cold (schematic), where the low-resistance C_R gate and the fast amplifier take more of the channel charge on the vo side and the dummy over-compensates. A negative pedestal of that size also puts the reset level below the 0.52 V bottom of the gain span. We went back to W=6 with a W=3 dummy, which gives 5.7 to 6.7 mV and -11.0 mV at ff_cold (pedestal bench, schematic) and R_rst of 419 Ohm at ss_cold and 467 Ohm at ss_hot (dc bench). The dummy width is steep, and W=2.7 moves every corner by about +20 mV.
