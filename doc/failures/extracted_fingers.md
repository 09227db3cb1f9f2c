# Extracted fingers simulated one by one

Magic extracts every drawn gate finger of sulcus_int1 as a transistor of its own, so the
extracted block held 162 transistors where the schematic has 52 multi-finger devices. Two things
followed.

- Each finger is one evaluation of the PSP model, and the extracted block held about half of the
  transistors of a whole-modulator transient, whose time goes mostly into loading the matrix.
- The kit's PSP model gives a finger simulated alone more gate capacitance than the same finger
  inside a multi-finger device. Two 5.4 um fingers of OTA1's output NMOS (l = 0.5 um) at
  tt_1p20V_27C drew 4.9 % more gate current at 100 MHz as two devices than as one device with
  ng = 2, at the same DC current. The sign-off tool's own notes give up to 20 % for RF devices.
  The extra capacitance sits on OTA1's output and common-mode sense nodes, which is where
  pm_ota1_cm was short.

## Fix

`make layout` now takes Magic's netlist (`signoff extract layout/extract.toml sulcus_int1`) and
merges each group of parallel fingers (same model, gate, bulk, length and drain-source pair) into
one device with ng fingers and the summed width, areas and perimeters, mapped to the device's
drain and source (`scripts/merge_fingers.py`, tested in `tests/test_merge_fingers.py`). Dummies
with all four terminals on one net are dropped. Every capacitor and resistor of the extraction is
kept. Both configurations name the result with `extracted`, and the sign-off tool checks it
against the schematic. The block has 78 transistors after the merge.

| Figure, same circuit | fingers one by one | merged |
|---|---|---|
| pm_ota1 dm / cm, tt_1p20V_27C wide (deg) | 68.32 / 59.70 | 69.79 / 62.52 |
| pm_ota1 cm, ff_1p32V_m20C narrow (deg) | 53.18 (clean-clone run of commit 3b71d17) | 56.41 |
| first 0.33 us of the convert deck, tt_1p20V_27C wide, CPU | 55.5 s | 42.6 s |

The one-by-one figures are from `signoff sim` runs of this tree before the change and from the
clean-clone run named. The merged figures are from `signoff sim signoff/sulcus.toml pm_ota1
--at wide=0,1` on the merged netlist. Note that the common-mode margin at ff_1p32V_m20C narrow is
1.4 degrees above the limit with the merged netlist, and would be below it if the kit's
multi-finger model understated the fringe capacitance of the drawn fingers.
