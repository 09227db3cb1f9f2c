* sulcus second integrator and resonator
.subckt sulcus_int2 x1p x1n ox2p ox2n x2p x2n cmo2 cmi2 vg1p vg1n vcm ib2 wide wideb vdd vss

* input resistors
XR2P x1p vg2p vss rppd w=1u l=80.83u b=0   $ R2 = 20.8k: k2 = 0.5 with C2
XR2N x1n vg2n vss rppd w=1u l=80.83u b=0

* integrating capacitors
XC2P1 vg2p x2p cap_cmim w=25.75u l=25.75u   $ C2 = 1 pF in the wide range
XC2N1 vg2n x2n cap_cmim w=25.75u l=25.75u
XC2P2 c2bp x2p cap_cmim w=25.75u l=25.75u   $ second pF for the narrow range
XC2N2 c2bn x2n cap_cmim w=25.75u l=25.75u
XMRP1 c2bp wideb vg2p vss sg13_lv_nmos w=4u l=0.13u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u   $ 1 kohm against 1 pF at slow cold
XMRP2 c2bp wide vg2p vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u
XMRN1 c2bn wideb vg2n vss sg13_lv_nmos w=4u l=0.13u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u
XMRN2 c2bn wide vg2n vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u

* amplifier
XOTA vg2n vg2p ox2p ox2n vcm ib2 cmo2 cmi2 wide vdd vss sulcus_ota2

* resonator, crossed into the first virtual grounds
XRGP1 x2n rgp vss rppd w=0.5u l=1062u b=0   $ R_g = 543k: NTF zeros at f_B/sqrt(3), wide range
XRGP2 rgp vg1p vss rppd w=0.5u l=1327.5u b=0   $ 679k more make 2.25 R_g for the narrow range
XMGP1 rgp wide vg1p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ bypass of the narrow segment; a few kohm is nothing beside R_g
XMGP2 rgp wideb vg1p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRGN1 x2p rgn vss rppd w=0.5u l=1062u b=0
XRGN2 rgn vg1n vss rppd w=0.5u l=1327.5u b=0
XMGN1 rgn wide vg1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGN2 rgn wideb vg1n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wiring estimates
XCWVP vg2p vss cparasitic c=15f
XCWVN vg2n vss cparasitic c=15f
XCWXP x2p vss cparasitic c=30f
XCWXN x2n vss cparasitic c=30f
.ends sulcus_int2
