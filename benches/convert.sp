* sulcus convert: DC inputs of -0.5, 0 and +0.5 full scale, 256 clocks each

* inner nets of the drawn first integrator, which is flat (xota/gnp is xota_gnp)
Eint1_gnp int1_gnp 0 xdut.xint1.xota_gnp 0 1
Eint1_gnn int1_gnn 0 xdut.xint1.xota_gnn 0 1
Eint1_a1 int1_a1 0 xdut.xint1.xdac_a1 0 1
Eint1_b1 int1_b1 0 xdut.xint1.xdac_b1 0 1
Eint1_a2 int1_a2 0 xdut.xint1.xdac_a2 0 1
Eint1_b2 int1_b2 0 xdut.xint1.xdac_b2 0 1

.include benches/convert_run.spice
