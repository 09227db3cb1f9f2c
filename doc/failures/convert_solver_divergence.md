# Solver options cannot be judged on identical bitstreams

Four 256-clock convert runs at tt_1p20V_27C (reltol 1e-4 and 1e-3, maximum step 200 ps and 1 ns)
gave bitstreams that part after 56 clocks in every pair, including the pair that differs only in
the maximum step. The loop is chaotic, so a change in the solver moves the averaged bitstream of
a 64-clock record by up to 0.4 % of full scale whatever the change.

The options were judged instead on the integrator outputs before the trajectories part: with
reltol 1e-3 and the 200 ps step, x1 stays within 0.95 mV of the reltol 1e-4 run over the first
55 clocks (0.32 mV from clock 40), closer than the run that only lengthens the step (3.1 mV). The
convert and power benches use reltol 1e-3, which halves their CPU time. The figures are in
doc/cpu_time.rst.
