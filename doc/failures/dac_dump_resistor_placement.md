# DAC dump resistor placement

The dump time constant must be set by rppd, with each switch at most a third of the path at
ss_1p08V_m20C, and five time constants must fit in phi2 there. Three arrangements were simulated
with the real clock generator and ideal virtual grounds at 0.6 V.

| Attempt | Residue at ss_1p08V_m20C, wide | Peak current into vg at tt | Result |
|---|---|---|---|
| Shared resistor on the virtual-ground side, 60 um PMOS, 0.88 kOhm | 2.4% | 0.48 mA | too slow |
| Same, 100 um PMOS at 0.13 um, 0.53 kOhm | 0.57% | 0.71 mA | meets the residue at the cost of current |
| Resistor on the plate side of each switch, 70 um PMOS, 0.74 kOhm | 0.41% | 0.39 mA through C_D | kept |

With the resistor between the switches and the virtual ground, the dump current lowers the source
of the b-side PMOS by I times R, about 0.1 V in mid-dump, which turns that PMOS off at ss cold.
The small NMOS fades out as the b plate passes 0.4 V, so the dump stalls with a local time constant
near 1.4 ns. Wider switches do not help much, because their gate capacitance (15 fF/um2) loads the
plates and lengthens the same time constant.

With the resistor on the plate side, the switch side of the a resistor never falls below the
virtual ground and the switch side of the b resistor never rises above it. Every PMOS then has at
least 0.6 V of gate drive for the whole dump, and its well can sit on its own source, so no
junction is forward-biased in either phase. The charge on the switch-side nodes (about 50 fC)
still reaches the virtual ground within tens of picoseconds, so the current into vg peaks near
0.8 mA at tt for about 100 ps while the current through C_D peaks at 0.39 mA.

Removing the NMOS from the a side, where it adds little conduction, raised the residue at tt and
ff_1p32V_m20C from 0.2% to 0.4% to 0.8% to 1.2%: the b-side NMOS injected its channel charge onto
one plate only. Each a-side switch keeps an equal NMOS so that the injection is common-mode.
