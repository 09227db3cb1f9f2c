# Trapezoidal integration in the long transients

To cut the CPU time of the convert runs, the convert and power decks took trapezoidal
integration with trtol 15 (31 % less time at tt_1p20V_27C, corrected means within 0.13 % FS of the
gear run there; doc/cpu_time.rst). In the sign-off run of commit fe2b688 three of the eight convert
runs stopped with "timestep too small" (trouble with node vdd), all at the ss corners and each
about 1 ns after a crossed dump ended: ss_1p08V_85C narrow at 5.14 us, ss_1p08V_m20C narrow at
11.8 us and wide at 8.06 us. The recorded phase lines p2s and p2c ring by 5 to 20 mV around zero
from point to point after their falling edges, which is the trapezoidal rule's undamped ringing
on a stiff node. ss_1p08V_85C wide ran through but read 5.87 % FS, against 1.56 % for gear on the
earlier circuit. A 1e-17 F shunt on every node made it stop earlier (1.27 us).

Fix: the convert and power decks use gear again, at reltol 1e-3 with the 200 ps step, and keep
rshunt = 1e12, which carried an 8-clock trapezoidal copy at ss_1p08V_m20C narrow past 1.48 us,
where the same copy without it stopped.
