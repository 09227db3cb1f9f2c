* two-level block with its wire loads, for the wire-load tests
.subckt sulcus_int1 in out vgp vdd vss
XR1 in mid vss rppd w=2u l=10u b=0
XR2 mid vgp vss rppd w=2u l=10u b=0
XAMP vgp out vdd vss amp
.ends sulcus_int1

.subckt amp inp outp vdd vss
XM1 outp inp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 pre_layout=0 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2 outp bias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 pre_layout=0 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM3 bias bias vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 pre_layout=0 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends amp
