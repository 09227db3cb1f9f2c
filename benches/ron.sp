* sulcus ron: range, dump and charge switches at the slow cold corner
.csparam vsupply={vdd}

.include ip/sulcus_int2.spice

* supplies, references and held nodes
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.0
Vrefn vrefn 0 0.2
Vcm vcm 0 0.6
Vinp vinp 0 0.6
Vinn vinn 0 0.6
Vgp vg1p 0 0.6
Vgn vg1n 0 0.6
Vx1p x1p 0 0.6
Vx1n x1n 0 0.6
Vx2p x2p 0 0.6
Vx2n x2n 0 0.6
Ib1 ib1 0 20u
Ib2 ib2 0 20u

* narrow range first, so that the bank switches and slice 2 are on
Vwide wide 0 0
Vwideb wideb 0 {vdd}

* phi2, straight
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2s p2s 0 {vdd}
Vp2sb p2sb 0 0
Vp2c p2c 0 0
Vp2cb p2cb 0 {vdd}

XINT1 vinp vinn ox1p ox1n x1p x1n cm1 cm1 vg1p vg1n vrefp vrefn p1 p1b p2s p2sb p2c p2cb vcm ib1 wide wideb vdd 0 sulcus_int1
XINT2 x1p x1n ox2p ox2n x2p x2n cm2 cm2 vg1p vg1n vcm ib2 wide wideb vdd 0 sulcus_int2

* Each test current flows around one switch and back through the held node, so every switch
* is read with its ends at the level they settle to in operation. The DAC pins are crossed in
* sulcus_int1: its vgp is vg1n and its vgn is vg1p.
Ic1p vg1p xint1.c1bp 10u
Ic1n vg1n xint1.c1bn 10u
Ic2p xint2.vg2p xint2.c2bp 10u
Ic2n xint2.vg2n xint2.c2bn 10u
Irgp vg1p xint2.rgp 10u
Irgn vg1n xint2.rgn 10u
Ia1 vg1n xint1.xdac.a1 10u
Ib1t xint1.xdac.b1 vg1p 10u
Ia2 vg1n xint1.xdac.a2 10u
Ib2t xint1.xdac.b2 vg1p 10u
Ia1x vg1p xint1.xdac.a1 0
Ib1x xint1.xdac.b1 vg1n 0
Ia2x vg1p xint1.xdac.a2 0
Ib2x xint1.xdac.b2 vg1n 0
Ia1c xint1.xdac.a1 vrefp 0
Ib1c vrefn xint1.xdac.b1 0
Ia2c xint1.xdac.a2 vrefp 0
Ib2c vrefn xint1.xdac.b2 0

.control
op
let ron_c1_bank_p_ohm = (v(xint1.c1bp) - v(vg1p))/10u
let ron_c1_bank_n_ohm = (v(xint1.c1bn) - v(vg1n))/10u
let ron_c2_bank_p_ohm = (v(xint2.c2bp) - v(xint2.vg2p))/10u
let ron_c2_bank_n_ohm = (v(xint2.c2bn) - v(xint2.vg2n))/10u
let r_dump_a1_ohm = (v(xint1.xdac.a1) - v(xint1.xdac.a1s))/10u
let r_dump_b1_ohm = (v(xint1.xdac.b1s) - v(xint1.xdac.b1))/10u
let r_dump_a2_ohm = (v(xint1.xdac.a2) - v(xint1.xdac.a2s))/10u
let r_dump_b2_ohm = (v(xint1.xdac.b2s) - v(xint1.xdac.b2))/10u
let ron_dump_s1a_ohm = (v(xint1.xdac.a1s) - v(vg1n))/10u
let ron_dump_s1b_ohm = (v(vg1p) - v(xint1.xdac.b1s))/10u
let ron_dump_s2a_ohm = (v(xint1.xdac.a2s) - v(vg1n))/10u
let ron_dump_s2b_ohm = (v(vg1p) - v(xint1.xdac.b2s))/10u
echo "ron_c1_bank_p_ohm = $&ron_c1_bank_p_ohm"
echo "ron_c1_bank_n_ohm = $&ron_c1_bank_n_ohm"
echo "ron_c2_bank_p_ohm = $&ron_c2_bank_p_ohm"
echo "ron_c2_bank_n_ohm = $&ron_c2_bank_n_ohm"
echo "r_dump_a1_ohm = $&r_dump_a1_ohm"
echo "r_dump_b1_ohm = $&r_dump_b1_ohm"
echo "r_dump_a2_ohm = $&r_dump_a2_ohm"
echo "r_dump_b2_ohm = $&r_dump_b2_ohm"
echo "ron_dump_s1a_ohm = $&ron_dump_s1a_ohm"
echo "ron_dump_s1b_ohm = $&ron_dump_s1b_ohm"
echo "ron_dump_s2a_ohm = $&ron_dump_s2a_ohm"
echo "ron_dump_s2b_ohm = $&ron_dump_s2b_ohm"

* phi2, crossed: a plates to vg1p, b plates to vg1n
alter Vp2s dc = 0
alter Vp2sb dc = $&vsupply
alter Vp2c dc = $&vsupply
alter Vp2cb dc = 0
alter Ia1 dc = 0
alter Ib1t dc = 0
alter Ia2 dc = 0
alter Ib2t dc = 0
alter Ia1x dc = 10u
alter Ib1x dc = 10u
alter Ia2x dc = 10u
alter Ib2x dc = 10u
op
let ron_dump_c1a_ohm = (v(xint1.xdac.a1s) - v(vg1p))/10u
let ron_dump_c1b_ohm = (v(vg1n) - v(xint1.xdac.b1s))/10u
let ron_dump_c2a_ohm = (v(xint1.xdac.a2s) - v(vg1p))/10u
let ron_dump_c2b_ohm = (v(vg1n) - v(xint1.xdac.b2s))/10u
echo "ron_dump_c1a_ohm = $&ron_dump_c1a_ohm"
echo "ron_dump_c1b_ohm = $&ron_dump_c1b_ohm"
echo "ron_dump_c2a_ohm = $&ron_dump_c2a_ohm"
echo "ron_dump_c2b_ohm = $&ron_dump_c2b_ohm"

* phi1: plates near their references at the end of the charge
alter Vp2c dc = 0
alter Vp2cb dc = $&vsupply
alter Vp1 dc = $&vsupply
alter Vp1b dc = 0
alter Ia1x dc = 0
alter Ib1x dc = 0
alter Ia2x dc = 0
alter Ib2x dc = 0
alter Ia1c dc = 10u
alter Ib1c dc = 10u
alter Ia2c dc = 10u
alter Ib2c dc = 10u
op
let ron_charge_p1_ohm = (v(vrefp) - v(xint1.xdac.a1))/10u
let ron_charge_n1_ohm = (v(xint1.xdac.b1) - v(vrefn))/10u
let ron_charge_p2_ohm = (v(vrefp) - v(xint1.xdac.a2))/10u
let ron_charge_n2_ohm = (v(xint1.xdac.b2) - v(vrefn))/10u
echo "ron_charge_p1_ohm = $&ron_charge_p1_ohm"
echo "ron_charge_n1_ohm = $&ron_charge_n1_ohm"
echo "ron_charge_p2_ohm = $&ron_charge_p2_ohm"
echo "ron_charge_n2_ohm = $&ron_charge_n2_ohm"

* wide range: the resonator bypass is on
alter Vwide dc = $&vsupply
alter Vwideb dc = 0
op
let ron_rg_bypass_p_ohm = (v(xint2.rgp) - v(vg1p))/10u
let ron_rg_bypass_n_ohm = (v(xint2.rgn) - v(vg1n))/10u
echo "ron_rg_bypass_p_ohm = $&ron_rg_bypass_p_ohm"
echo "ron_rg_bypass_n_ohm = $&ron_rg_bypass_n_ohm"
.endc
.end
