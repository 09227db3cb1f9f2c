# Wiring of the drawn first integrator loads OTA1

The first layout ran every net on its own Metal4 track in one channel, 0.5 um apart, with the
resistors and capacitors above it in netlist order. The extracted block then carried 100 to
140 fF between unrelated long tracks (ox1p to the sense node cms, c1bn to the DAC) and 290 fF on
cms. OTA1's common-mode margin fell from 61 to 47 deg at tt_1p20V_27C in the narrow range, and
the differential margin from 74 to 60 deg.

Each block's transistors now sit under its own passives, the tracks are 2 um apart and shared
by nets whose spans do not overlap, and every resistor keeps its quiet end on the short stub.
The sense bypass was raised from 100 to 300 fF, so that the wiring to ground is small beside it.
On the extracted block the common-mode margin is 54.0 deg at ff_1p32V_m20C narrow and 57.1 deg
at tt narrow (pm_ota1, signoff sim). Cutting the common-mode tail share from 7 to 5 units gave
55.7 deg, but the output common mode then sat 50 to 70 mV below vcm and the convert bench found
the integrators outside their range at typical, so it was taken back. The row stays open.
