# DAC dump switch without an NMOS

The first cut used PMOS-only dump switches, each in an n-well tied to its dump node. At ss_1p08V_m20C the plate charged to vrefn (0.2 V) was pulled only by a PMOS whose source sat near 0.6 V, so the device ran in saturation with about 0.1 V of overdrive and slewed the plate at a nearly constant current. The residue at the end of phi2 was 3.8% at 96 MHz, against a limit of 0.7%.

The fix is a small minimum-length NMOS beside each PMOS (4 um wide). It conducts hard while the plate is near vrefn and fades out near 0.6 V, where the wide PMOS carries the tail. The residue at ss_1p08V_m20C fell to 0.27% with the trimmed capacitor, and the NMOS adds about 8 fF to each p2s and p2c line.
