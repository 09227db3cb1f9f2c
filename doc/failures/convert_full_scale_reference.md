# Full-scale reference of the convert bench

The convert bench holds the averaged bitstream at the corners against the full scale that the
corner's R1 and DAC charge set. Until now it scaled the specified 0.4 V by a replica of R1 and of
one 15.2 um MIM square, each divided by its typical reading typed into the post script. The drawn
C_D is two 8.53 um halves whose plate wiring, wells and junctions carry about a third of each dump,
and those parts do not follow the MIM corner. The reference therefore moved by the MIM's 10 % at
the slow and fast corners where the charge of a dump moved by about 3 %.

## What was measured

Three readings of the same dump were compared on one convert run of the extracted first integrator
at tt_1p20V_27C, wide range (the run of the circuit of commit a2e9afc made while this bench was
repaired):

| Reading | Charge of a dump, fC |
|---|---|
| charge taken from vrefp and returned to vrefn each clock, scaled to 0.8 V by the plate swing | 266.3 |
| step of x1 at each dump times four C1 units of MIM (a replica of one unit) | 262.7 |
| step of x1 at each dump against the step that the input charge through R1 makes | 276.5 |
| charge balance of the loop: input current over the mean of the bitstream | 275 to 277 |

The reference currents leave out the charge that the dump switches' gates and the NMOS twins'
bodies put into the virtual grounds, about 3.5 % of a dump. The MIM replica of C1 leaves out about
5 % of the capacitance that the first integrator's steps see, so the dump bench's delivered charge,
which uses it, reads low by as much. Only the last reading agrees with the loop's own balance.

## Fix

The bench reads the input current through zero-volt sources in series with the 25 Ohm sources, and
the post script fits each clock's step of x1 to the input charge of that clock, x2 and the bit. The
fit gives the dump's charge against the input's, so C1 drops out, and with the R1 replica of the
same run it gives the corner's full scale. At tt_1p20V_27C the levels are still held against the
specified 0.4 V. The charge taken from the references is printed beside it as held_charge_fc, and
the same fit serves the mismatch bench, whose input steps to +0.25 and -0.25 FS so that the input
charge moves.

## With the new clock generator

On the clean-clone run of commit bdc5130, whose clock generator drives the dump switches' gates
with faster edges, the fit gives 278.1 fC at tt_1p20V_27C wide and the reference currents 256.4
fC, so the gate charge is now about 8 % of a dump. Over the corners in the wide range 255 to 296 fC
are delivered against 238 to 277 fC held, 3.5 % more at ss_1p08V_m20C and 7 to 8.5 % more at the
other three. The full scale follows the delivered charge, so the corner
figures hold. The share that the switches' gates deliver is a DAC charge error that moves with the
drivers, and it is left for the repair of the DAC.
