* sulcus convert on the schematic first integrator: DC inputs of -0.5, 0 and +0.5 full scale

* inner nets of the first integrator's schematic
Eint1_gnp int1_gnp 0 xdut.xint1.xota.gnp 0 1
Eint1_gnn int1_gnn 0 xdut.xint1.xota.gnn 0 1
Eint1_a1 int1_a1 0 xdut.xint1.xdac.a1 0 1
Eint1_b1 int1_b1 0 xdut.xint1.xdac.b1 0 1
Eint1_a2 int1_a2 0 xdut.xint1.xdac.a2 0 1
Eint1_b2 int1_b2 0 xdut.xint1.xdac.b2 0 1

.include benches/convert_run.spice
