# OTA gain read in place from the input

The model bench reads each OTA's gain with its real load, inside both integrators and the summing
network. The first version drove the modulator input and took the ratio of x1 to OTA1's virtual
grounds. It read a DC gain of -10.8 for OTA1, flat to 3 kHz, where the pm_ota1 bench reads 55 dB.

## Cause

Below the resonance, x2 is many times larger than x1, and the summing network ties x1 to x2
through Ra and Rb (47 kOhm). OTA1's output resistance at DC is comparable, so x1 there follows x2
and not OTA1's input. The ratio of x1 to the virtual ground is then no amplifier gain at all.

## Fix

Each OTA is driven by a differential source in series with its own output (the integrator's
`ox` pins are separate from its `x` pins), with the input sources at zero. The ratio of the OTA's
output node to its virtual grounds then reads 55.2 dB and 197 MHz unity gain for OTA1 and
48.0 dB and 112 MHz for OTA2 at tt_1p20V_27C in the wide range, with the real loads in place
(`benches/model/loop.sp`, run by hand with the model bench at typical).
