# Input-referred noise

## First circuit

The noise bench read 45.7 nV/rtHz at ss_1p08V_85C against the specification's 35 nV/rtHz. OTA1
times the DAC noise gain (33.7) and the second integrator (15.2) were the largest lines, and both
were flicker noise of input pairs and loads of 16 um2 or less. The repair of OTA1 is described in
ota1_gain_flicker.md. After it, the OTA1 line reads 14.4 nV/rtHz and the whole figure 28.9 nV/rtHz
at ss_1p08V_85C in the narrow range, the worst case (schematic).

## The sampled line counted the phase-2 kT/C twice

The noise bench adds two DAC terms by calculation. The DAC kT/C line, 16 kT R1^2 C_D fs, holds
the kT/C of both phases. The sampled line took the whole noise across C_D at the end of phase 2
from .noise, which contains the same kT/C of the dump path once more, so that share was counted
twice. The sampled line now takes only what exceeds kT/C_D, the part that OTA1 and the rest of the
circuit add. At ss_1p08V_85C this moved the line from about 13.5 to 9 nV/rtHz.

ngspice cannot give that part directly. The per-device totals of a .noise run that spans 1 kHz to
100 GHz are broken for the OSDI devices (some read kilovolts while the overall total is right), so
the bench subtracts k T/C_D, with C_D from the bench's own replica, from the overall total. The
wire and junction capacitance at the plates (about 3% of C_D) is left out of that kT/C, which reads
the sampled line slightly low.

## Narrow range

The bias halves in the narrow range while R1 and the band stay, so OTA1's thermal noise and the
noise figure are highest there. Every design change to OTA1 must be checked in both ranges.
