# Sampling-gate charge bends the CDS transfer

The sweep bench, which passes nine levels from 0 to 0.6 V through the block from a 1 kOhm source, read an endpoint nonlinearity of 0.072% at tt, 0.124% at ss_cold, 0.059% at ss_hot and 0.104% at ff_cold with a 10 um lvt PMOS in each sampling gate (schematic), against 0.02% set aside for the gates. The held level takes part of the gate's channel charge, which follows vo and bends where the lvt PMOS turns on near the bottom of the range and where the regular NMOS turns off near the top, and halving the gates halves the bend. Half-size and full-size dummies left it at 0.071% at tt, because a dummy stays on through rd and its channel charge changes again when the plate shifts by vref, and tying the PMOS n-well to vo helped no more and would forward-bias when vo falls at the next reset. With the PMOS at 7.5 um the bench reads 0.031%, 0.072%, 0.028% and 0.089% at the same corners with R_on at most 4.75 kOhm at ss_cold (schematic). Scaling both devices of each gate to a half gives 9.7 kOhm and 0.040% at worst, and to a quarter 18.6 kOhm and 0.019% (same bench on scaled copies of the block, schematic), so the 0.02% share cannot be met together with R_on at most 5 kOhm in this topology. We keep the R_on limit and leave the gate share open until the column linearity bench shows the whole budget.
