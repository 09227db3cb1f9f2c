* cascode bias distribution
.subckt sulcus_bias ibias wide ib1 ib2 vdd vss

* reference
* ibias drops about 0.2 V across XRB onto the mirror gate g, and the pin itself is the cascode gate.
* No branch of the block biases another, so the only state is the one ibias sets.
XRB ibias g vss rppd w=1u l=80u b=0 $ 21 kohm, M0 and MC0 both saturated at ss cold
XMC0 g ibias x0 vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.36p as=2.04p pd=1.36u ps=6.04u $ drain of XM0 at the output mirror drains
XM0 x0 g vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u $ 10 uA unit, long for matching

* ib1, fixed and range halves
XM1A y1a g vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u $ 10 uA unit
XMC1A ib1 ibias y1a vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.36p as=2.04p pd=1.36u ps=6.04u $ as XMC0
XM1B y1b g vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u $ 10 uA unit, wide range only
XMC1B ib1 vcw y1b vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.36p as=2.04p pd=1.36u ps=6.04u $ as XMC0, gate switched

* ib2, fixed and range halves
XM2A y2a g vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u $ 10 uA unit
XMC2A ib2 ibias y2a vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.36p as=2.04p pd=1.36u ps=6.04u $ as XMC0
XM2B y2b g vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u $ 10 uA unit, wide range only
XMC2B ib2 vcw y2b vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.36p as=2.04p pd=1.36u ps=6.04u $ as XMC0, gate switched

* range switch on the cascode gate
X1 wideb wide vdd vss sg13g2_inv_1
XMW1 ibias wide vcw vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, no DC current
XMW2 ibias wideb vcw vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, no DC current
XMW3 vcw wideb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the range halves off

* wire loads
XCP1 ibias vss cparasitic c=20f
XCP2 g vss cparasitic c=20f
XCP3 ib1 vss cparasitic c=20f
XCP4 ib2 vss cparasitic c=20f
.ends
