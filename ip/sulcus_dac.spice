* switched-capacitor feedback DAC
.subckt sulcus_dac vgp vgn vrefp vrefn p1 p1b p2s p2sb p2c p2cb wide vdd vss

* slice 1 capacitor, two halves of opposite orientation
XC1A a1 b1 cap_cmim w=10.22u l=10.22u $ trimmed on the converting loop at tt: full scale 0.8 V in both ranges
XC1B b1 a1 cap_cmim w=10.22u l=10.22u

* slice 1 charge switches
XMP1 a1 p1b vrefp vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.85p as=1.7p pd=0.68u ps=6.36u $ 7 tau of phi1 at ss cold
XMN1 b1 p1 vrefn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u $ as XMP1, strong at 0.2 V

* slice 1 dump switches
* Each dump switch is a transmission gate whose wide PMOS sits in its own n-well tied to the dump
* node, so it has no body effect at 0.6 V and carries the tail of the dump at ss_1p08V_m20C. The
* NMOS is kept small because it only lifts the low plate early in phi2 and would otherwise raise
* the peak dump current at ff_1p32V_m20C.
XMS1A a1 p2sb dp dp sg13_lv_pmos w=28u l=0.18u ng=4 ad=4.76p as=7.14p pd=1.36u ps=16.0u $ 0.6 kohm as a gate at ss cold, well at dp
XMNS1A a1 p2s dp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ pulls the low plate up early in phi2
XMS1B b1 p2sb dn dn sg13_lv_pmos w=28u l=0.18u ng=4 ad=4.76p as=7.14p pd=1.36u ps=16.0u $ as XMS1A
XMNS1B b1 p2s dn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ as XMNS1A
XMC1A a1 p2cb dn dn sg13_lv_pmos w=28u l=0.18u ng=4 ad=4.76p as=7.14p pd=1.36u ps=16.0u $ as XMS1A
XMNC1A a1 p2c dn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ as XMNS1A
XMC1B b1 p2cb dp dp sg13_lv_pmos w=28u l=0.18u ng=4 ad=4.76p as=7.14p pd=1.36u ps=16.0u $ as XMS1A
XMNC1B b1 p2c dp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ as XMNS1A

* slice 2 capacitor, narrow range only
XC2A a2 b2 cap_cmim w=10.22u l=10.22u
XC2B b2 a2 cap_cmim w=10.22u l=10.22u

* slice 2 gating
* While wide is high, slice 2 holds both plates at vrefn, which keeps every dump-switch junction
* reverse biased and leaves no floating plate.
X1 wideb wide vdd vss sg13g2_inv_1
X2 g1n2 p1b wideb vdd vss sg13g2_nand2_1
X3 g1p2 p1 wideb vdd vss sg13g2_nand2_1
X4 g2s2 p2s wideb vdd vss sg13g2_nand2_2
X5 g2c2 p2c wideb vdd vss sg13g2_nand2_2
X6 g2s2n p2s wideb vdd vss sg13g2_and2_1
X7 g2c2n p2c wideb vdd vss sg13g2_and2_1

* slice 2 charge switches and clamp
XMP2 a2 g1p2 vrefp vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.85p as=1.7p pd=0.68u ps=6.36u $ as XMP1
XMN2 b2 g1n2 vrefn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u $ as XMN1
XMN3 a2 wide vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static clamp, minimum

* slice 2 dump switches
XMS2A a2 g2s2 dp dp sg13_lv_pmos w=28u l=0.18u ng=4 ad=4.76p as=7.14p pd=1.36u ps=16.0u $ as XMS1A
XMNS2A a2 g2s2n dp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ as XMNS1A
XMS2B b2 g2s2 dn dn sg13_lv_pmos w=28u l=0.18u ng=4 ad=4.76p as=7.14p pd=1.36u ps=16.0u $ as XMS1A
XMNS2B b2 g2s2n dn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ as XMNS1A
XMC2A a2 g2c2 dn dn sg13_lv_pmos w=28u l=0.18u ng=4 ad=4.76p as=7.14p pd=1.36u ps=16.0u $ as XMS1A
XMNC2A a2 g2c2n dn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ as XMNS1A
XMC2B b2 g2c2 dp dp sg13_lv_pmos w=28u l=0.18u ng=4 ad=4.76p as=7.14p pd=1.36u ps=16.0u $ as XMS1A
XMNC2B b2 g2c2n dp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ as XMNS1A

* dump resistors, shared by both slices
XR1 dp vgp vss rppd w=2u l=2u b=0 $ 0.3 kohm, sets tau with the switches
XR2 dn vgn vss rppd w=2u l=2u b=0 $ as XR1

* wire loads
XCP1 a1 vss cparasitic c=6f
XCP2 b1 vss cparasitic c=6f
XCP3 a2 vss cparasitic c=6f
XCP4 b2 vss cparasitic c=6f
XCP5 dp vss cparasitic c=8f
XCP6 dn vss cparasitic c=8f
XCP7 vgp vss cparasitic c=10f
XCP8 vgn vss cparasitic c=10f
XCP9 g2s2 vss cparasitic c=5f
XCP10 g2c2 vss cparasitic c=5f
.ends
