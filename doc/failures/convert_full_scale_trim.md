# Conversion gain at typical in the wide range

The first whole-circuit convert run at tt_1p20V_27C read -0.4893 and +0.4885 for inputs of -0.5 and
+0.5 FS in the wide range (1.15 % of full scale) and -0.4942 and +0.4952 in the narrow range
(0.58 %). Three causes add up. R1 was drawn at 7.52 kOhm instead of 7.5 kOhm, the 25 Ohm source
adds to it, and the resonator returns x2/R_g to the first virtual ground, which at a DC input acts
as a leak of about 0.25 % (wide) and 0.12 % (narrow) in the ideal loop model. The DAC charge,
trimmed on a bench with held virtual grounds, was also about 1 % larger in the loop than the input
needed. The R1 segments were shortened to 14.24 um (7.50 kOhm at tt) and C_D was trimmed by
-1.5 % of its area (10.22 um halves), so that the full scale at typical is centred between the
ranges. C_D must be trimmed again on the extracted first integrator.
