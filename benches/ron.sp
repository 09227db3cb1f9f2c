DAC switch on-resistance at vcm

* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.0
Vrefn vrefn 0 0.2

* narrow range, so slice 2 is switched too
Vwide wide 0 0

* virtual grounds at vcm
Vgp vgp 0 0.6
Vgn vgn 0 0.6

* phi2 controls, straight first
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2s p2s 0 {vdd}
Vp2sb p2sb 0 0
Vp2c p2c 0 0
Vp2cb p2cb 0 {vdd}

* test current into every plate
Ia1 0 xdut.a1 10u
Ib1 0 xdut.b1 10u
Ia2 0 xdut.a2 10u
Ib2 0 xdut.b2 10u

Xdut vgp vgn vrefp vrefn p1 p1b p2s p2sb p2c p2cb wide vdd 0 sulcus_dac

.control
op
let r_s1a = (v(xdut.a1) - v(xdut.dp)) / 10u
let r_s1b = (v(xdut.b1) - v(xdut.dn)) / 10u
let r_s2a = (v(xdut.a2) - v(xdut.dp)) / 10u
let r_s2b = (v(xdut.b2) - v(xdut.dn)) / 10u
let r_dump_p = (v(xdut.dp) - v(vgp)) / 20u
let r_dump_n = (v(xdut.dn) - v(vgn)) / 20u
let vsup = v(vdd)
echo "ron_s1a_ohm = $&r_s1a"
echo "ron_s1b_ohm = $&r_s1b"
echo "ron_s2a_ohm = $&r_s2a"
echo "ron_s2b_ohm = $&r_s2b"
echo "r_dump_p_ohm = $&r_dump_p"
echo "r_dump_n_ohm = $&r_dump_n"

* crossed
alter Vp2s dc = 0
alter Vp2sb dc = $&vsup
alter Vp2c dc = $&vsup
alter Vp2cb dc = 0
op
let r_c1a = (v(xdut.a1) - v(xdut.dn)) / 10u
let r_c1b = (v(xdut.b1) - v(xdut.dp)) / 10u
let r_c2a = (v(xdut.a2) - v(xdut.dn)) / 10u
let r_c2b = (v(xdut.b2) - v(xdut.dp)) / 10u

echo "ron_c1a_ohm = $&r_c1a"
echo "ron_c1b_ohm = $&r_c1b"
echo "ron_c2a_ohm = $&r_c2a"
echo "ron_c2b_ohm = $&r_c2b"
.endc
.end
