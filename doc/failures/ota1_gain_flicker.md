# OTA1 open-loop gain and flicker noise

## First cut

The first OTA1 met its white-noise target but not its flicker corner or its DC gain. Its input
pair and loads had 16 um2 and 10 um2 a device, so the input-referred density was 254 nV/rtHz at
1 kHz and the flicker corner sat near 1.5 MHz. Its output devices were 0.25 um long, and the DC
gain with the real load was 43 dB at tt_1p20V_27C and 40 dB at ss_1p08V_85C.

## What was changed

Run `python3 design/flicker.py` for the table behind the device choice. At ss_1p08V_85C the kit's
NMOS gives about 550 nV um/rtHz at 1 kHz (density times the root of the gate area) and its PMOS
about 900, so the input pair stays NMOS and gets the area (L = 1.5 um, W = 112 um, 168 um2).
The table also shows that the PMOS channel noise is high at low gm/ID (a noise factor near 1.5 at
gm/ID 6), so larger plain PMOS loads did not help: with 140 um2 loads at gm/ID 8 the load noise
was as large as the pair's. The loads now carry a 2 kOhm source resistor each (about 0.2 V), which
divides their thermal and flicker noise current by about three.

The DC gain of the first stage is limited by the NMOS pair's output conductance, which at a drain
voltage of 0.25 to 0.35 V is only about 25 times below its gm. A wide, short output PMOS (96 um by
0.25 um at gm/ID 18) gives the gain of the second stage and also raises the first-stage output by
its low source-gate voltage, which gives the pair more drain voltage. A longer pair
(L = 2 um, W = 150 um) added 0.8 dB of gain but cost 8 degrees of differential margin at ff_1p32V_m20C.

## Results

Schematic, `signoff sim signoff/sulcus.toml pm_ota1` and `... noise` at each corner with
`--at wide=0,1`.

| Figure | Before | After (worst corner) |
|---|---|---|
| DC gain with the real load (a0_db) | 40 dB | 51.6 dB (ss_1p08V_85C, narrow) |
| OTA1 line of the noise bench (ota1_nv) | 33.4 nV/rtHz | 14.4 nV/rtHz (ss_1p08V_85C, narrow) |

The narrow range sets the noise, because the bias halves there while R1 and the band do not.
