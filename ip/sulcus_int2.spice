* sulcus second integrator and resonator
.subckt sulcus_int2 x1p x1n ox2p ox2n x2p x2n cmo2 cmi2 vg1p vg1n vcm ib2 wide wideb vdd vss

* input resistors
XR2P x1p vg2p vss rppd w=1u l=45.04u b=0   $ R2 = 11.64k: k2 = 0.447 with C2, RC 1.117 times the design point
XR2N x1n vg2n vss rppd w=1u l=45.04u b=0

* integrating capacitors
XC2P1 vg2p x2p cap_cmim w=36.46u l=36.46u   $ C2 = 2 pF in the wide range, large so that R2 stays quiet
XC2N1 vg2n x2n cap_cmim w=36.46u l=36.46u
XC2P2 c2bp x2p cap_cmim w=36.46u l=36.46u   $ second 2 pF for the narrow range
XC2N2 c2bn x2n cap_cmim w=36.46u l=36.46u

* The bank switch is a PMOS alone, because at 0.6 V and ss_1p08V_m20C an NMOS of the same
* size is 80 times weaker. The smaller junction faces the virtual ground.
XMRP vg2p wide c2bp vdd sg13_lv_pmos w=52u l=0.13u ng=4 as=13.78p ad=9.88p ps=80.12u pd=53.52u   $ 1 kohm at ss_1p08V_m20C, 1 ns against the 2 pF bank
XMRN vg2n wide c2bn vdd sg13_lv_pmos w=52u l=0.13u ng=4 as=13.78p ad=9.88p ps=80.12u pd=53.52u

* idle half of the bank
* In the wide range the switched half is tied across itself to x2, so its plate has a DC path.
XMKP c2bp wide x2p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum, only sets the DC level
XMKN c2bn wide x2n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ as XMKP

* amplifier
XOTA vg2n vg2p ox2p ox2n vcm ib2 cmo2 cmi2 wide vdd vss sulcus_ota2

* resonator, crossed into the first virtual grounds
XRGP1 x2n rgp vss rppd w=0.5u l=1194.46u b=0   $ R_g = 606.7k: NTF zeros at f_B/sqrt(3), wide range
XRGP2 rgp vg1p vss rppd w=0.5u l=1493.14u b=0   $ 758.4k more make 2.25 R_g for the narrow range
XMGP vg1p wideb rgp vdd sg13_lv_pmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u   $ bypass in the wide range, 2 kohm at ss_1p08V_m20C is 0.3 % of R_g
XRGN1 x2p rgn vss rppd w=0.5u l=1194.46u b=0
XRGN2 rgn vg1n vss rppd w=0.5u l=1493.14u b=0
XMGN vg1n wideb rgn vdd sg13_lv_pmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u

* wiring estimates
XCWVP vg2p vss cparasitic c=15f
XCWVN vg2n vss cparasitic c=15f
XCWXP x2p vss cparasitic c=30f
XCWXN x2n vss cparasitic c=30f
.ends sulcus_int2
