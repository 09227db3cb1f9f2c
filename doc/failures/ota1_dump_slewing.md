# OTA1 and the DAC dump

The DAC dumps its charge into the first virtual grounds in phase 2 through a series resistor,
with a peak current of about 400 uA at typical and 530 uA at ff_1p32V_m20C in both ranges. OTA1
must follow it without the virtual grounds leaving their linear range. The design target is a
peak differential virtual-ground excursion of 150 mV or less at every corner in both ranges.

The first circuit moved the virtual grounds by 214 mV (wide) and 408 mV (narrow) at tt_1p20V_27C.
The new OTA1 has about the same gm1/Cc (270 MHz in the wide range), a class-AB output whose NMOS
sinks 0.6 mA, and loop margins of 63 degrees or more, and the DAC's series resistor now sets the
time constant.

## Results

Schematic, `signoff sim signoff/sulcus.toml dump --corner CORNER --at wide=0,1 -j 2`, with the
DAC and integrator netlists of the same working tree.

| Corner | Excursion, wide | Excursion, narrow | Charge ratio, wide | Charge ratio, narrow |
|---|---|---|---|---|
| tt_1p20V_27C | 139 mV | 240 mV | 0.947 | 0.795 |
| ss_1p08V_85C | 117 mV | 186 mV | 0.861 | 0.937 |
| ss_1p08V_m20C | no operating point | 145 mV | | 0.938 |
| ff_1p32V_m20C | 151 mV | 245 mV | 0.945 | 0.726 |

The wide range meets the target within 1 mV. The narrow range does not, because the bias and
with it gm1 and the slew rate (tail current over Cc, 0.1 V/ns) halve there while the dump peak stays,
and the first stage leaves its linear range. A Miller capacitor that halves with the range would
keep the bandwidth, but the output pole also halves, so the narrow range would lose most of its
phase margin. This is not solved yet. In the narrow range the charge ratio is lowest where the
excursion is largest (tt_1p20V_27C and ff_1p32V_m20C). How much of it leaves through R1 while the
virtual grounds are off was not checked.
