# Convert probes named for one view read nothing in the other

The convert deck saved OTA1's class-AB gates and the DAC plates by their extracted names
(`xdut.xint1.xota_gnp`), which do not exist when the first integrator is its schematic, and the
runs of `signoff/sulcus_schematic.toml` stopped on the missing vectors. The schematic names
(`xdut.xint1.xota.gnp`) are not translated to the extracted ones for an instance inside sulcus_mod:
a buffer on such a name read a loose node at 0 V in the extracted view, with no error.

Each view now has its own small deck (`benches/convert.sp`, `benches/convert_schematic.sp`) with
buffered probes of its own names (int1_gnp and the plates), around one shared body
(`benches/convert_run.spice`). The convert post script fails a settle probe that stays at 0 V,
and the plate probes must show a plate swing between 0.4 and 0.84 V.
