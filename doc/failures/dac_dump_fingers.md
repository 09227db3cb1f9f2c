# Two fingers on the PMOS dump switches left charge on C_D

To cut the device count of the extracted first integrator, the DAC's 70 um PMOS dump switches
went from four fingers to two. In the sign-off run of commit fe2b688 and in the gear convert runs
after it, the first integrator's step per dump fell from 134 mV at tt_1p20V_27C to 113 mV at
ss_1p08V_85C and 81 mV at ss_1p08V_m20C in the wide range (scripts/solver_compare.py), and the
conversion error there rose to 5.7 and 15.9 % FS. The dump bench on the schematic at
ss_1p08V_85C wide left 7.4 % of the charge on C_D at the end of phi2. The same bench with only
the PMOS dump switches back at four fingers left 1.0 %, and with only the NMOS switches back,
8.3 %. The cause inside the device model (the kit's PSP instance takes the finger count, and a
finger of 35 um against 17.5 um) was not found.

Fix: the PMOS dump switches keep four fingers. The charge switches, the NMOS twins and the C1
range switches keep the fewer fingers.
