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

Two more attempts were made on the extracted block after the DAC's fingers were cut, which moved
the tracks and left 53.2 deg at ff_1p32V_m20C narrow and 56.3 deg at tt narrow (pm_ota1,
`signoff sim`, both corners):

| Attempt | ff_1p32V_m20C narrow | tt_1p20V_27C narrow | Side effect |
|---|---|---|---|
| sense bypass 300 to 600 fF | 53.8 deg | 56.9 deg | differential margin at ff narrow 59.3 to 57.6 deg |
| common-mode share 7 to 5 units, fixed tail 11 to 13 units | 54.1 deg | 56.8 deg | the loop's crossing fell from 28 to 21 MHz |

The phase of the common-mode loop is nearly flat near its crossing, so a lower loop gain buys
less than one degree. Both were taken back, and the row stays on the pending list with its best
figure on the circuit that is signed, after six recorded attempts.
