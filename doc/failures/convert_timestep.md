# Convert transients that stop with "timestep too small"

Whole-modulator transients at reltol 1e-3 stop now and then with "timestep too small" (trouble
with node vdd), the time step falling to 2.5e-22 s within one point:

| Run | Setting | Stopped |
|---|---|---|
| clean-clone run of commit 20274fe | gear | ss_1p08V_m20C narrow |
| sign-off run of commit fe2b688 | trapezoidal, trtol 15, rshunt | ss_1p08V_85C narrow at 5.14 us, ss_1p08V_m20C narrow at 11.8 us and wide at 8.06 us |
| gear runs of commit 09b678c (two-finger dump switches) | gear, rshunt | none of the six that finished |
| clean-clone run of commit 3b71d17 | gear, rshunt | tt_1p20V_27C wide at 0.331 us |

A 30-clock copy of the convert deck at tt_1p20V_27C wide on commit 3b71d17 stopped at the same
0.331 us with and without rshunt, and ran through at reltol 1e-4. At that instant nothing
switches: both dump phases are low, dout is high, and x1 moves by 1 mV a step. The device whose
equations fail was not found, and a fix is not in place. A rerun of the whole record at reltol
1e-4 costs about twice the CPU time, which the sign-off run's 60 minutes do not leave room for.
