# OTA1 loop margins in phi1 and at the crossed corners

## Fault

The pm_ota1 bench held the DAC in a straight phi2 dump and ran only at the four locked corners on
the extracted first integrator. In phi1 the C_D banks leave the virtual grounds, so the feedback
factor of OTA1's differential loop rises and its crossing moves up into the third pole, that of
the nulling resistor with the capacitance of node ap (mostly the gate of XMOP). In the narrow range
the bias halves, the output stage's gm2 with it, and the output pole sets the differential and
common-mode margins at the fast, hot corners.

The bench now takes `phase` (1: clock high, the DAC in phi1; 2: a straight phi2 dump), and the rows
pm_ota1_dm_phases and pm_ota1_cm_phases (`signoff/sulcus.toml`, extracted) and pm_ota1_dm_schematic
and pm_ota1_cm_schematic (`signoff/sulcus_schematic.toml`, schematic with its wire loads) hold both
phases and both ranges at the locked corners. `make crossed-ota1` (`scripts/ota1_crossings.py`)
runs the same rows at the twelve crossings of tt, ss and ff with 1.08 and 1.32 V and -20 and 85 C.

On the circuit of commit 137bd8d, `make crossed-ota1` read, worst over both phases and ranges:

| Loop | Schematic with wire loads | Extracted |
|---|---|---|
| differential | 51.48 deg, ss_1p32V_m20C, wide, phi1 (crossing 268 MHz) | 51.80 deg, same case |
| common mode | 55.52 deg, ff_1p08V_85C, narrow, phi2 | 53.73 deg, same case |
| differential, narrow | 54.91 deg, ff_1p32V_85C, phi2 | 54.72 deg, same case |

## Attempts

Margins below are the worst of `scripts/ota1_crossings.py` or of the same bench in a scratch
configuration with an edited copy of the schematics (schematic view, wire loads, not committed).
Model figures are the model bench at ss_1p08V_85C, where dr_wide stood at 60.36 dB on commit
137bd8d, 0.36 dB above its limit. The model takes OTA1 as one pole at the unity crossing of its
in-place gain, and at that corner its wide-range SNDR near full scale falls when that crossing
falls (146 MHz on commit 137bd8d).

| Attempt | Worst margin | Other rows | Outcome |
|---|---|---|---|
| 1. Cc 1.3 pF, Rz 1.25 kOhm | 59.12 deg dm, 58.62 deg cm (extracted, all crossings) | OTA1 unity 115 MHz, dr_wide 55.31 dB (extracted); convert_tt narrow 1.08 % FS | failed: dr_wide missed |
| 2. Rz 1.25 kOhm, Cc 1 pF | wide above 60 deg, narrow dm 51.6 deg at ff_1p32V_85C (schematic) | dr_wide 53.3 dB (extracted) | failed |
| 3. 0.3 pF between the virtual grounds | wide met, narrow dm 53.8 deg (schematic) | dr_wide 55.30 dB (schematic) | failed: the capacitor loads the output through C1 |
| 4. Output stage 1.5 times (XMOP 144 um, XMON 16.2 um) | 33.2 deg dm, ss_1p32V_m20C wide phi1 (schematic) | | failed: the zero moves down and the crossing up |
| 5. XMOP 48 um | wide above 57 deg; narrow 55.0 deg dm, 55.8 deg cm (schematic) | dr_wide 59.88 dB (schematic, 59.62 dB before) | kept, short in the narrow range |
| 6. As 5, with XMBA2 and XMSA | 59.10 deg dm, 57.94 deg cm (schematic); 59.55 deg dm, 56.74 deg cm (extracted) | dr_wide 60.08 dB, dr_narrow 71.42 dB (extracted) | taken |

For the common-mode loop alone, 5 units in XMTC instead of 7 moved the worst case to
ss_1p32V_m20C narrow at 57.18 deg (schematic), and 600 fF sense capacitors gained 0.7 deg but load
the outputs. Neither was taken.

## Fix

- XMOP and XMOPN have half the width (48 um, gm/ID about 14.5 at 90 uA), which halves the gate
  capacitance on ap and lifts the third pole above the wide range's phi1 crossing. OTA1's DC gain
  in place falls by about 1.2 dB in the wide range (model bench, schematic view, ss_1p08V_85C).
- XMBA2, switched in by XMSA while wide is low, adds a second ib/4 to the class-AB reference, so the
  output stage keeps 90 uA in the narrow range, where ib halves, and gm2 with it.
- Rz stays 1.5 kOhm and Cc 1 pF, so the in-place unity of OTA1 stays where the model's dynamic
  range needs it.

With XMSA the model's DAC deck at ss_1p08V_m20C in the wide range reached its operating point only
through the transient fallback (on commit 137bd8d it already needed true gmin stepping there). With
300 plain Newton iterations before stepping (`itl1=300` in the `[spice]` options of every
configuration) it converges by plain Newton. Exact nodesets for OTA1 alone did not help.

## Other rows

In the clean-clone run of commit be2e865, against that of commit 56c6815 (same figures as
137bd8d): dr_narrow at ss_1p08V_85C rose from 68.11 to 71.42 dB, so the listed miss of
dr_narrow_stretch is smaller, not larger; dr_wide there fell from 60.36 to 60.08 dB; convert_corners
fell from 1.86 to 0.96 % FS at its worst; model_agree rose from 7.74 to 9.85 % at its worst
(ss_1p08V_m20C, limit 10 %). The README gives every row.

## Mismatch row missed

The mismatch row failed in that run: 3 of its 8 fixed-seed samples exceed 0.7 % FS, at most
1.31 % FS (sample 5), where commit 137bd8d gave 0.25 to 0.56 % FS. Thirty samples of the same bench
(`signoff sim signoff/sulcus.toml mismatch --corner tt_1p20V_27C --samples 30`) read:

| Circuit | Above 0.7 % FS | Largest | Dump charge, sigma | State asymmetry, mean |
|---|---|---|---|---|
| commit 137bd8d (with itl1=300, which left its 8 samples unchanged) | 4 of 30 | 1.42 % FS | 2.00 fC (0.72 %) | 0.02 % |
| commit be2e865 | 12 of 30 | 1.31 % FS | 2.00 fC (0.72 %) | 0.20 % |

The spread of the delivered dump charge, which sets most of each sample's error, is the same on
both circuits, and the circuit before passed its 8 fixed seeds by their draws. XMBA2 and XMSA come
before the DAC in the extracted netlist, so every later device draws other values. The new mean
asymmetry of 0.2 % between the two states came with the two devices whatever XMOP's width (0.20 %
with XMOP at 96 um as well, 8 samples), and the extracted wire capacitances show the channel's
tracks reassigned: x1n now couples 9.4 fF to the slice-2 plate a2 (at vrefp in the wide range),
where x1p coupled 9.2 fF before. The row stays on the pending list; the spread of the dump charge
is not mended.
