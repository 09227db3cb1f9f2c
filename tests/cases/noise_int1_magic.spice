* sulcus_int1, a cut of the drawn block in the form Magic extracts it, one device a finger
.subckt sulcus_int1 vinp vinn ox1p ox1n x1p x1n cmo1 cmi1 vgp vgn vrefp vrefn p1 p1b p2s p2sb p2c p2cb vcm ib1 wide wideb vdd vss
X0 vgp net_247_5_83_2 vss rppd l=28.75u w=2u b=0
X1 vinp net_247_5_83_2 vss rppd l=28.75u w=2u b=0
X2 xota_tail vgp xota_an vss sg13_lv_nmos ad=9.52p pd=56.68u as=5.32p ps=28.38u w=28u l=1.5u pre_layout=0
X3 xota_an vgp xota_tail vss sg13_lv_nmos ad=5.32p pd=28.38u as=9.52p ps=56.68u w=28u l=1.5u pre_layout=0
X4 vgp x1p cap_cmim l=25.75u w=25.75u
X5 xota_ap xota_gnp cap_cmim l=25.8u w=25.8u
X6 ib1 ib1 vdd vdd sg13_lv_pmos ad=3.06p pd=18.68u as=1.71p ps=9.38u w=9u l=2u pre_layout=0
X7 vss xota_gnp ox1p vss sg13_lv_nmos ad=1.836p pd=11.48u as=1.026p ps=5.78u w=5.4u l=0.5u pre_layout=0
X8 xdac_a1s p2sb vgn xdac_a1s sg13_lv_pmos ad=3.325p pd=17.88u as=3.325p ps=17.88u w=17.5u l=0.13u pre_layout=0
X9 c1bp wideb vgp vss sg13_lv_nmos ad=6.12p pd=36.34u as=6.84p ps=36.38u w=36u l=0.5u pre_layout=0
X10 vss vss vss vss sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=1u pre_layout=0
X11 vss vss vss rppd l=28.75u w=2u b=0
X12 xota_nab xota_gnp vss rppd l=0.192m w=0.5u b=0
Cw0 vgp xota_an 1.2e-15
.ends sulcus_int1
