* cascode bias distribution
.subckt sulcus_bias ibias wide ib1 ib2 vdd vss

* reference diode and its cascode
XM0 x0 ibias vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u $ 10 uA unit, long for matching
XMC0 ibias vcn x0 vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ same density as output cascodes

* output ib1, fixed and range halves
XM1A y1a ibias vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u $ 10 uA unit
XMC1A ib1 vcn y1a vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ cascode unit
XM1B y1b ibias vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u $ 10 uA unit, wide range only
XMC1B ib1 vcw y1b vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ cascode unit, gate switched

* output ib2, fixed and range halves
XM2A y2a ibias vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u $ 10 uA unit
XMC2A ib2 vcn y2a vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ cascode unit
XM2B y2b ibias vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u $ 10 uA unit, wide range only
XMC2B ib2 vcw y2b vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ cascode unit, gate switched

* cascode gate bias
XM5 y5 ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ half unit, 5 uA
XMC5 p5 vcn y5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ half cascode, matches XMC0
XP5 p5 p5 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ mirror diode, 5 uA
XP6 vcn p5 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ 5 uA into the cascode diode
XMCB vcn vcn vss vss sg13_lv_nmos w=1u l=6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak diode, sets vcn a Vdsat above the cascodes

* range switch on the cascode gate
X1 wideb wide vdd vss sg13g2_inv_1
XMW1 vcn wide vcw vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, no DC current
XMW2 vcn wideb vcw vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, no DC current
XMW3 vcw wideb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the range halves off

* wire loads
XCP1 ibias vss cparasitic c=20f
XCP2 vcn vss cparasitic c=20f
XCP3 ib1 vss cparasitic c=20f
XCP4 ib2 vss cparasitic c=20f
.ends
