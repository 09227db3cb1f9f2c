CPU time of the benches
=======================

Each figure is the CPU time of one ngspice run (one corner, one value of ``wide``, one mismatch
sample), measured on this repository's 8-core machine with ``signoff sim``. A run is one thread.
``signoff run`` starts runs in parallel, so the wall time of a whole run is set by the longest
convert runs and the number of cores.

.. list-table::
   :header-rows: 1
   :widths: 22 18 14 46

   * - Bench
     - Runs in ``signoff run``
     - CPU each
     - Notes
   * - convert
     - 4 corners x 2 ranges
     - 20 to 23 min
     - Whole modulator, 832 clocks after a supply ramp. The first netlist took 22.9 min in the wide
       range with a 50 ps maximum step; the bench now allows 200 ps (19.5 min wide, 22.5 min
       narrow at tt_1p20V_27C). Device evaluation is 90 % of the time, and every rppd segment costs
       about as much as a MOS device. Runs that share the machine with more runs than cores
       slow down by half, so the bench is allowed 60 minutes.
   * - power
     - 1
     - about 4 min
     - 128 clocks of the wide range.
   * - pm_ota1, pm_ota2
     - 4 corners x 2 ranges each
     - 15 s
     - Six AC sweeps (three probes, voltage and current injection).
   * - noise
     - 4 corners
     - 7 s
     - Two operating points and two ``.noise`` sweeps.
   * - comp
     - 30 mismatch samples
     - 21 to 22 s
     - One 17-step bisection for the offset and four decision-time transients. This is over the
       planned 20 s a sample.
   * - planted fault ``ota2_miller_crossed``
     - pm_ota2 at 4 corners x 2 ranges
     - 22 s in all
     -
   * - dump (``make dump``)
     - not in ``signoff run``
     - about 1 min
     - Eight clocks of the first integrator with its loads.
   * - overload, range_change (``make overload``, ``make range-change``)
     - not in ``signoff run``
     - 8 to 14 min
     - A few hundred clocks of the whole modulator.

The whole ``signoff run`` of ``.ci/run`` on a clean clone took 47 minutes of wall time and
363 CPU minutes. Its eight convert runs ran together, which slowed each to 38 to 60 minutes, and
the slow cold corner's runs set the length of the run.

The plan budgeted 6 minutes a convert run. The first netlist needs about 3.5 times that, because
the kit's PSP and r3_cmc models are compiled Verilog-A and each costs about 10 us an evaluation.
The convert rows alone are about 170 CPU minutes, so on 8 cores a whole ``signoff run`` takes at
least 25 minutes of wall time.
