* flat extraction of the wire-load test block
.subckt sulcus_int1 in out vgp vdd vss
X0 in net_7_5 vss rppd l=10u w=2u b=0
X1 net_7_5 vgp vss rppd l=10u w=2u b=0
X2 out vgp vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
XM3 vdd xamp_bias out vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=1.36p as=0.76p pd=9.36u ps=4.76u pre_layout=0
X4 xamp_bias xamp_bias vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
C0 vgp vss 10f
C1 vss vgp 2e-15
C2 out vgp 4f
C3 vgp out 2f
C4 net_7_5 vss 1.5f
C5 xamp_x9_net1 out 3f
C6 out vdd 1f
C7 net_9 vgp 0.7f
C8 xamp_bias vss 2f
C9 out xamp_bias 5.5f
C10 in vss 0.2f
Rfloat0 net_9 0 1e15
.ends sulcus_int1
