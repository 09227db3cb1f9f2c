# Bias mirror left near triode

In the first cut the cascode gate came from a diode 1 um wide and 2 um long at 5 uA. It put the drain of the reference and output mirror devices only 0.09 V (ss_1p08V_m20C) to 0.12 V (tt_1p20V_27C) above ground, which is close to the edge of saturation for these moderately inverted devices. The output currents then depended on the output voltage and read 20.5 uA at tt_1p20V_27C and 21.0 uA at ff_1p32V_m20C for a target of 20 uA.

The diode was lengthened to 6 um, which raises the cascode gate by about 0.15 V and puts the mirror drains at 0.19 V to 0.29 V. Every output is now within 0.7% of its target at the four corners in both ranges.
