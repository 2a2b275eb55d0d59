# The fold-node sinks set the noise factor

An intermediate cut used the fold-node sinks as an NMOS mirror (W=7 L=0.5) to keep the mirror pole high. In the dc bench at tt its input-referred noise factor gamma n read 7.4 at 10 MHz (schematic), and a per-device breakdown showed the flicker noise of these small sinks more than twenty times above the thermal noise of the input pair at 1 MHz. We moved the mirror to the PMOS side and made the sinks long current sources from vbn (W=48 L=4, 24 NMOS units), which brought gamma n to 2.62 to 2.70 at 10 MHz at the four corners (dc bench, schematic). The rest stays above the target of about 2, because the kit's nfet_01v8 noise model gives a thermal noise conductance of 2.1 to 3.5 times gm even at L=8 (sink_noise bench, tt and ss_hot) and the sinks carry the input current plus the branch current with a Vdsat held to about 0.4 V by the first-stage output level. The sinks contribute about as much as the input pair. Lower values would need less sink current per unit of gm1, which this topology does not offer.
