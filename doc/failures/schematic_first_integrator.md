# Schematic first integrator converted with a gain of 1.24 to 1.28

The C_D halves (8.53 and 8.92 um) were trimmed on the converting extracted block, whose plate and
switch-side wiring is charged to the references and dumped with C_D. The schematics of
sulcus_int1, sulcus_ota1 and sulcus_dac carried no wire loads, so on the schematic each dump
delivered about a quarter less charge and the loop read a gain of about 1.28 (wide) and 1.24
(narrow) at tt_1p20V_27C. Every bench that holds the first integrator simulated only the
extracted netlist, so no run showed it.

## What the benches showed

Runs of `signoff sim` at tt_1p20V_27C, both ranges, made while the fix was written:

| Circuit | Dump bench, charge on C1 (wide, narrow) | Convert bench, err_pct (wide, narrow) |
|---|---|---|
| extracted block, commit b6a1993 | 261.9, 525.6 fC | 0.17, 0.75 % FS |
| schematic of commit b6a1993 | 208.0, 425.8 fC | no figure: the post refused the runs, whose references gave 26 % (wide) and 24 % (narrow) different charges a clock |
| schematic with wire loads and drawn junctions, pre_layout=1 | 268.4, 527.1 fC | 2.54, 2.19 % FS |
| schematic as committed (commit 8079969), pre_layout=0 | 261.6, 521.2 fC | 0.96, 0.53 % FS |

The convert_tt_schematic row (signoff/sulcus_schematic.toml) is met on the circuit of commit
8079969, and failed on that of commit b6a1993, where its runs gave no figure.

## Cause, in three parts

- No wire loads: the extraction puts 55 to 90 fF on each DAC plate and switch-side node.
- Junction perimeters: the schematic gave the big switches' perimeters without the gate edges
  (pd = 1.36 um for a drawn 71.5 um on the PMOS dump switches), while the kit's own formula and
  the extraction count them.
- The kit's pre_layout switch: the schematic devices took the default pre_layout=1, which adds
  9 nm of gate overlap on each side to stand for contact capacitance, while the extracted devices
  take pre_layout=0. The overlap of the 70 um dump switches is charged with the plates, and it
  added 2.2 to 2.7 % to the held charge and 3.4 to 3.6 % to the converted full scale.

## Fix

The schematics give each transistor the junctions of its drawn device and pre_layout=0. After the
extraction, `make layout` runs `scripts/wire_loads.py`, which fails when a junction or the
pre_layout setting differs from the extracted device by more than 5 % (or 0.05 um2, 0.5 um), and
writes copies of the three schematics with the extraction's wire loads as cparasitic lines
(couplings of 5 fF or more between their two nets, the rest to ground) into `build/schematic/`,
which signoff/sulcus_schematic.toml simulates. The files in `ip/` hold no wire loads, because the
sign-off's LVS refuses a drawn block's schematic with cparasitic elements in it. C_D is unchanged.

The extracted view includes only what Magic extracts. Whether the contact capacitance that the
kit's pre-layout overlap stands for is in that extraction was not established, so a chip could
dump up to about 2.5 % more charge than both views show.

The first form of the fix (commits 8079969 and d6a1884) wrote the wire loads into the files in
`ip/`. The clean-clone run of commit d6a1884 failed LVS of sulcus_int1, which refuses cparasitic
elements in a drawn block's schematic as ideal elements, and with it the planted layout fault,
so the loads moved to the generated copies. The simulated netlist is the same.
