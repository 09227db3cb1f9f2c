* sulcus modulator top level
.subckt sulcus_mod vinp vinn clk wide vrefp vrefn vcm ibias dout vdd vss
XBIAS ibias wide ib1 ib2 vdd vss sulcus_bias
XCLK clk q wide ck p1 p1b p2s p2sb p2c p2cb wideb dout vdd vss sulcus_clkgen
XINT1 vinp vinn x1p x1n x1p x1n cm1 cm1 vg1p vg1n vrefp vrefn p1 p1b p2s p2sb p2c p2cb vcm ib1 wide wideb vdd vss sulcus_int1
XINT2 x1p x1n x2p x2n x2p x2n cm2 cm2 vg1p vg1n vcm ib2 wide wideb vdd vss sulcus_int2
XSUM x1p x1n x2p x2n sp sn vdd vss sulcus_sum
XCOMP sp sn ck q qb vdd vss sulcus_comp
.ends sulcus_mod
