* sulcus first integrator
.subckt sulcus_int1 vinp vinn ox1p ox1n x1p x1n cmo1 cmi1 vgp vgn vrefp vrefn p1 p1b p2s p2sb p2c p2cb vcm ib1 wide wideb vdd vss

* input resistors, four segments a side for a common-centroid row
XR1P1 vinp r1p1 vss rppd w=2u l=14.24u b=0   $ R1 = 7.5k: sets k1 = 0.347 with C1 and full scale with C_D
XR1P2 r1p1 r1p2 vss rppd w=2u l=14.24u b=0
XR1P3 r1p2 r1p3 vss rppd w=2u l=14.24u b=0
XR1P4 r1p3 vgp vss rppd w=2u l=14.24u b=0
XR1N1 vinn r1n1 vss rppd w=2u l=14.24u b=0
XR1N2 r1n1 r1n2 vss rppd w=2u l=14.24u b=0
XR1N3 r1n2 r1n3 vss rppd w=2u l=14.24u b=0
XR1N4 r1n3 vgn vss rppd w=2u l=14.24u b=0

* integrating capacitors, top plate on the virtual ground
XC1P1 vgp x1p cap_cmim w=25.75u l=25.75u   $ 4 x 1 pF = C1 in the wide range
XC1P2 vgp x1p cap_cmim w=25.75u l=25.75u
XC1P3 vgp x1p cap_cmim w=25.75u l=25.75u
XC1P4 vgp x1p cap_cmim w=25.75u l=25.75u
XC1N1 vgn x1n cap_cmim w=25.75u l=25.75u
XC1N2 vgn x1n cap_cmim w=25.75u l=25.75u
XC1N3 vgn x1n cap_cmim w=25.75u l=25.75u
XC1N4 vgn x1n cap_cmim w=25.75u l=25.75u

* narrow-range half of the bank, switched on the virtual-ground side
XC1P5 c1bp x1p cap_cmim w=25.75u l=25.75u   $ 4 more pF double C1 at wide = 0
XC1P6 c1bp x1p cap_cmim w=25.75u l=25.75u
XC1P7 c1bp x1p cap_cmim w=25.75u l=25.75u
XC1P8 c1bp x1p cap_cmim w=25.75u l=25.75u
XC1N5 c1bn x1n cap_cmim w=25.75u l=25.75u
XC1N6 c1bn x1n cap_cmim w=25.75u l=25.75u
XC1N7 c1bn x1n cap_cmim w=25.75u l=25.75u
XC1N8 c1bn x1n cap_cmim w=25.75u l=25.75u
XMRP1 c1bp wideb vgp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=21.44u pd=21.44u   $ about 250 ohm at vcm, slow cold: zero well above the loop
XMRP2 c1bp wide vgp vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XMRN1 c1bn wideb vgn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XMRN2 c1bn wide vgn vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=21.44u pd=21.44u

* amplifier, inverting from each virtual ground to its own output
XOTA vgn vgp ox1p ox1n vcm ib1 cmo1 cmi1 wide vdd vss sulcus_ota1

* feedback DAC, pins crossed so a one bit lowers the first integrator
XDAC vgn vgp vrefp vrefn p1 p1b p2s p2sb p2c p2cb wide vdd vss sulcus_dac

* wiring estimates
XCWVP vgp vss cparasitic c=20f
XCWVN vgn vss cparasitic c=20f
XCWXP x1p vss cparasitic c=40f
XCWXN x1n vss cparasitic c=40f
.ends sulcus_int1
