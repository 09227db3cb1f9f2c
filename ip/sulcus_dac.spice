* switched-capacitor feedback DAC
* Every transistor takes the kit's post-layout setting (pre_layout=0) and the junctions of its
* drawn device. LVS takes this file as it is, and scripts/wire_loads.py adds the wire loads of the
* drawn block's extraction to the copy that signoff/sulcus_schematic.toml simulates.
* The charge switches, the NMOS twins and the C1 range switches take as few fingers as the
* layout allows: each drawn finger is a device of its own in the extracted netlist, and the
* whole-modulator transients cost in proportion to the device count (doc/cpu_time.rst). The PMOS
* dump switches keep four fingers: with two, the dump left 7 % of its charge on C_D at
* ss_1p08V_85C in the wide range (doc/failures/dac_dump_fingers.md).
.subckt sulcus_dac vgp vgn vrefp vrefn p1 p1b p2s p2sb p2c p2cb wide vdd vss

* slice 1 capacitor, two halves of opposite orientation
XC1A a1 b1 cap_cmim w=8.53u l=8.53u $ trimmed on the converting loop with the extracted block: its plate wiring adds to the charge of a dump
XC1B b1 a1 cap_cmim w=8.53u l=8.53u

* slice 1 charge switches
XMP1 a1 p1b vrefp vdd sg13_lv_pmos w=5u l=0.13u ng=1 pre_layout=0 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ 7 tau of phi1 at ss cold
XMN1 b1 p1 vrefn vss sg13_lv_nmos w=3u l=0.13u ng=1 pre_layout=0 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMP1, strong at 0.2 V

* slice 1 dump resistors, on the plate side
* The resistors sit between each plate and its switches, so no IR drop ever lowers a switch's
* gate drive: the switch side of the a resistor stays above the virtual ground and the switch
* side of the b resistor below it.
XRA1 a1 a1s vss rppd w=2u l=5u b=0 $ 0.68 kohm, sets tau: 5 tau in phi2 at ss cold
XRB1 b1 b1s vss rppd w=2u l=5u b=0 $ as XRA1

* slice 1 dump switches
* Each PMOS well sits on its own higher terminal (a1s on the a side, the virtual ground on the
* b side), so no junction is forward-biased in either phase and the PMOS has no body effect.
* The NMOS lifts b1s early in phi2, and its twin on the a side balances the charge injection.
XMS1A vgp p2sb a1s a1s sg13_lv_pmos w=70u l=0.13u ng=4 pre_layout=0 ad=13.3p as=18.55p pd=71.52u ps=107.1u $ 0.29 kohm at 0.6 V at ss cold, 28% of the path
XMNS1A a1s p2s vgp vss sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ injection twin of XMNS1B
XMC1A vgn p2cb a1s a1s sg13_lv_pmos w=70u l=0.13u ng=4 pre_layout=0 ad=13.3p as=18.55p pd=71.52u ps=107.1u $ as XMS1A
XMNC1A a1s p2c vgn vss sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMNS1A
XMS1B b1s p2sb vgn vgn sg13_lv_pmos w=70u l=0.13u ng=4 pre_layout=0 ad=13.3p as=18.55p pd=71.52u ps=107.1u $ as XMS1A
XMNS1B b1s p2s vgn vss sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ pulls b1s up from 0.2 V
XMC1B b1s p2cb vgp vgp sg13_lv_pmos w=70u l=0.13u ng=4 pre_layout=0 ad=13.3p as=18.55p pd=71.52u ps=107.1u $ as XMS1A
XMNC1B b1s p2c vgp vss sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMNS1B

* slice 2 capacitor, narrow range only
XC2A a2 b2 cap_cmim w=8.92u l=8.92u $ trimmed as XC1A, on the narrow range
XC2B b2 a2 cap_cmim w=8.92u l=8.92u

* slice 2 gating
* While wide is high, slice 2 stays charged as in phi1 (a2 at vrefp, b2 at vrefn), which keeps
* every dump switch junction reverse-biased and leaves no floating plate.
X1 wideb wide vdd vss sg13g2_inv_1
X2 g1n2 p1b wideb vdd vss sg13g2_nand2_1
X3 g1p2 p1 wide vdd vss sg13g2_nor2_1
X4 g2s2 p2s wideb vdd vss sg13g2_nand2_2
X5 g2c2 p2c wideb vdd vss sg13g2_nand2_2
X6 g2s2n p2s wideb vdd vss sg13g2_and2_1
X7 g2c2n p2c wideb vdd vss sg13g2_and2_1

* slice 2 charge switches
XMP2 a2 g1p2 vrefp vdd sg13_lv_pmos w=5u l=0.13u ng=1 pre_layout=0 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ as XMP1
XMN2 b2 g1n2 vrefn vss sg13_lv_nmos w=3u l=0.13u ng=1 pre_layout=0 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMN1

* slice 2 dump resistors
* Twice the slice 1 value, so the narrow range draws 1.5 times the wide peak current and not twice.
XRA2 a2 a2s vss rppd w=2u l=10u b=0 $ 1.33 kohm, 6 tau of the narrow phi2 at ss cold
XRB2 b2 b2s vss rppd w=2u l=10u b=0 $ as XRA2

* slice 2 dump switches
XMS2A vgp g2s2 a2s a2s sg13_lv_pmos w=70u l=0.13u ng=4 pre_layout=0 ad=13.3p as=18.55p pd=71.52u ps=107.1u $ as XMS1A
XMNS2A a2s g2s2n vgp vss sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMNS1A
XMC2A vgn g2c2 a2s a2s sg13_lv_pmos w=70u l=0.13u ng=4 pre_layout=0 ad=13.3p as=18.55p pd=71.52u ps=107.1u $ as XMS1A
XMNC2A a2s g2c2n vgn vss sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMNS1A
XMS2B b2s g2s2 vgn vgn sg13_lv_pmos w=70u l=0.13u ng=4 pre_layout=0 ad=13.3p as=18.55p pd=71.52u ps=107.1u $ as XMS1A
XMNS2B b2s g2s2n vgn vss sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMNS1B
XMC2B b2s g2c2 vgp vgp sg13_lv_pmos w=70u l=0.13u ng=4 pre_layout=0 ad=13.3p as=18.55p pd=71.52u ps=107.1u $ as XMS1A
XMNC2B b2s g2c2n vgp vss sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMNS1B

.ends
