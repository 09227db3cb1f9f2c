# Operating points found only by the transient fallback

In the whole signoff run, the pm_ota1, pm_ota2 and noise benches reached their operating points
only through ngspice's transient fallback after gmin and source stepping failed. The benches guard
against a wrong answer, because the pm benches stop if an output common mode is more than 0.1 V
from vcm, but an operating point reached this way can leave a node unsettled. The likely cause is
the integrators, which have no DC feedback other than the OTAs' finite gain and the resonator, so
their outputs are poorly defined at DC. It is not fixed yet. The fix to try first is a nodeset of
the integrator outputs and the class-AB gate nodes at their expected values.
