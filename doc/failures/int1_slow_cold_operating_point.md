# First integrator operating point at the slow cold corner

The one-clock DAC bench (`benches/int1_dump.sp`) does not find an operating point at
ss_1p08V_m20C in either range: gmin and source stepping fail and the transient start-up stops with
"timestep too small". At tt_1p20V_27C and ss_1p08V_85C it runs. This is not fixed yet. The cause is
still to be found. The suspects are OTA1 and OTA2 headroom at 1.08 V and -20 C (their bias pins and
class-AB gate bias) and the integrator initial conditions the bench imposes. In the whole-circuit convert bench at the
same corner the integrators leave their range during the records in both ranges, so the corner's
conversion error is not measured. The convert_corners row stays on the pending list until this is
fixed.
