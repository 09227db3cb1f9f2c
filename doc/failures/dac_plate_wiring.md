# Plate wiring of the drawn DAC adds to every dump

On the extracted first integrator the DAC plates and the switch-side nodes carry 55 to 85 fF of
wiring each. It is charged to the references in phi1 with C_D and dumped with it in phi2, so a
dump delivered 309 fC against 248 fC on the schematic (dump bench, tt_1p20V_27C, wide). The
first convert runs on the extracted block read -0.389 for an input of -0.5 FS at typical, a
full-scale error of 11.5 %.

Tracks shared by nets that do not overlap shortened the channel and the stubs, which halved the
plate wiring, and the C_D halves were trimmed from 9.75 to 8.85 um so that the dump delivers its
former charge. The wiring does not follow the corner's MIM capacitance, so part of the charge
no longer scales with the replica that the convert bench uses for the corner's full scale.
