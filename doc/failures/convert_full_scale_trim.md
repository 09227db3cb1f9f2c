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

## On the extracted first integrator

The clean-clone run of commit 20274fe read a conversion gain of 0.944 in the wide range and 0.968
in the narrow range at tt_1p20V_27C (2.97 and 2.01 % FS), with the C_D halves at 8.85 um from the
dump bench. The dump bench holds the virtual grounds nearly still, and in the loop two more terms
add to each dump: the plate wiring, and the virtual-ground excursion while the dump lasts, which
cuts the input current through R1 by the integral of the excursion over R1. For an integrator of
unity-gain frequency wu that integral is about q/(C1 wu), a fraction 1/(R1 C1 wu) of the dump,
roughly 3 % here; this is an estimate from that relation and was not measured on its own.

The trim was therefore set on the converting loop, in two steps, each a pair of convert runs at
tt_1p20V_27C (signoff sim on a scratch configuration, trapezoidal integration with trtol 15 and a
1 ns step, which doc/cpu_time.rst shows moving the gain by about 0.2 % against the deck's gear
setting; gains from the corrected means of scripts/solver_compare.py). The DAC's PMOS dump
switches had two fingers in the runs of the last two rows (doc/failures/dac_dump_fingers.md):

| C_D halves, slice 1 / slice 2 | Gain, wide | Gain, narrow | err_pct wide / narrow |
|---|---|---|---|
| 8.85 / 8.85 um (commit 20274fe) | 0.944 | 0.968 | 2.97 / 2.01 % FS |
| 8.54 / 8.85 um | 0.984 | 0.979 | 1.07 / 1.54 % FS |
| 8.43 / 8.66 um | 1.000 | 1.004 | 0.29 / 0.70 % FS |

The delivered charge moved by about 0.6 of the MIM area's change, since the wiring and the
excursion do not scale with the MIM. With the dump switches back at four fingers, the clean-clone
run of commit 3b71d17 read 0.79 % FS in the narrow range at typical (gain 1.007, offset
-0.46 % FS); its wide run at typical stopped (doc/failures/convert_timestep.md).

## After the finger merge

Merging the extracted fingers into multi-finger devices (doc/failures/extracted_fingers.md)
raised the conversion gain at tt_1p20V_27C to 1.014 in the wide range and 1.026 in the narrow
range (corrected means, `signoff sim` of the convert bench on this tree), since the charge
switches and dump switches lost part of their gate capacitance. C_D was trimmed once more with the
same sensitivity of 0.6, and one pair of convert runs at tt_1p20V_27C with the deck's gear setting
read the result:

| C_D halves, slice 1 / slice 2 | Gain, wide | Gain, narrow | err_pct wide / narrow |
|---|---|---|---|
| 8.43 / 8.66 um, fingers merged | 1.014 | 1.026 | 0.88 / 1.74 % FS |
| 8.53 / 8.92 um, fingers merged | 0.998 | 0.994 | 0.23 / 0.69 % FS |

The narrow figure is now set by the offset of the middle record (-0.42 % FS), not by the gain.
