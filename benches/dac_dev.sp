DAC charge into held virtual grounds
.param wide=1
.param period={wide > 0.5 ? 1/96e6 : 1/48e6}
.param half={period/2}
.param edge=100p
.param gap=200p
.param width={half - gap - edge}

* supplies and references
Vdd vdd 0 {vdd}
Vrefp refp 0 1.0
Rrefp refp vrefp 10
Vrefn refn 0 0.2
Rrefn refn vrefn 10
Vwide widesrc 0 {wide * vdd}
Rwide widesrc wide 50

* virtual grounds held at vcm
Vgp vcmp 0 0.6
Rgp vcmp vgp 10
Vgn vcmn 0 0.6
Rgn vcmn vgn 10

* phases, mid-edges 200 ps apart, straight and crossed in turn
Vp1 p1src 0 PULSE(0 {vdd} {gap/2 - edge/2} {edge} {edge} {width} {period})
Vp1b p1bsrc 0 PULSE({vdd} 0 {gap/2 - edge/2} {edge} {edge} {width} {period})
Vp2s p2ssrc 0 PULSE(0 {vdd} {half + gap/2 - edge/2} {edge} {edge} {width} {2*period})
Vp2sb p2sbsrc 0 PULSE({vdd} 0 {half + gap/2 - edge/2} {edge} {edge} {width} {2*period})
Vp2c p2csrc 0 PULSE(0 {vdd} {period + half + gap/2 - edge/2} {edge} {edge} {width} {2*period})
Vp2cb p2cbsrc 0 PULSE({vdd} 0 {period + half + gap/2 - edge/2} {edge} {edge} {width} {2*period})
Rp1 p1src p1 50
Rp1b p1bsrc p1b 50
Rp2s p2ssrc p2s 50
Rp2sb p2sbsrc p2sb 50
Rp2c p2csrc p2c 50
Rp2cb p2cbsrc p2cb 50

Xdut vgp vgn vrefp vrefn p1 p1b p2s p2sb p2c p2cb wide vdd 0 sulcus_dac

.tran 5p {8 * period}

.control
run

* period from the range pin
let per = 1/96e6
if v(wide)[0] < 0.3
  let per = 1/48e6
end
let half = per / 2
let tedge = 100p
let tgap = 200p

* charge per clock into each virtual ground, straight then crossed
let t1 = 4 * per + half
let t2 = 5 * per + half
let t3 = 6 * per + half
meas tran qp_s integ i(Vgp) from=$&t1 to=$&t2
meas tran qn_s integ i(Vgn) from=$&t1 to=$&t2
meas tran qp_c integ i(Vgp) from=$&t2 to=$&t3
meas tran qn_c integ i(Vgn) from=$&t2 to=$&t3
let qdac = (qp_s - qn_s - qp_c + qn_c) / 4
let qmis = (qp_s - qn_s + qp_c - qn_c) / 4
let qcm = (qp_s + qn_s + qp_c + qn_c) / 4

* voltage left on each slice as phi2 ends, and after phi1
let tend2 = 5 * per - tgap / 2 - tedge / 2
let tend1 = 5 * per + half - tgap / 2 - tedge / 2
let d1 = v(xdut.a1) - v(xdut.b1)
let d2 = v(xdut.a2) - v(xdut.b2)
meas tran vres1 find d1 at=$&tend2
meas tran vres2 find d2 at=$&tend2
meas tran vchg1 find d1 at=$&tend1
meas tran vchg2 find d2 at=$&tend1
meas tran ipeak max i(Vgp) from=$&t1 to=$&t2

* charge each control line draws on its edge
let t4 = 4 * per
let t5 = 4 * per + 1n
let t6 = t1 + 1n
let t7 = t2 + 1n
meas tran q_p1 integ i(Vp1) from=$&t4 to=$&t5
meas tran q_p1b integ i(Vp1b) from=$&t4 to=$&t5
meas tran q_p2s integ i(Vp2s) from=$&t1 to=$&t6
meas tran q_p2sb integ i(Vp2sb) from=$&t1 to=$&t6
meas tran q_p2c integ i(Vp2c) from=$&t2 to=$&t7
meas tran q_p2cb integ i(Vp2cb) from=$&t2 to=$&t7

* print
let vdd_now = v(vdd)[0]
let qdac_fc = qdac * 1e15
let qmis_fc = qmis * 1e15
let qcm_fc = qcm * 1e15
let ceff_ff = qdac_fc / 0.8
let res1 = 100 * abs(vres1) / 0.8
let res2 = 100 * abs(vres2) / 0.8
let ipeak_ua = ipeak * 1e6
echo "q_dac_fc = $&qdac_fc"
echo "c_eff_ff = $&ceff_ff"
echo "q_mismatch_fc = $&qmis_fc"
echo "q_cm_fc = $&qcm_fc"
echo "residue1_pct = $&res1"
echo "residue2_pct = $&res2"
echo "vcharge1 = $&vchg1"
echo "vcharge2 = $&vchg2"
echo "ipeak_ua = $&ipeak_ua"
let c_p1 = 1e15 * abs(q_p1) / vdd_now
echo "cgate_p1_ff = $&c_p1"
let c_p1b = 1e15 * abs(q_p1b) / vdd_now
echo "cgate_p1b_ff = $&c_p1b"
let c_p2s = 1e15 * abs(q_p2s) / vdd_now
echo "cgate_p2s_ff = $&c_p2s"
let c_p2sb = 1e15 * abs(q_p2sb) / vdd_now
echo "cgate_p2sb_ff = $&c_p2sb"
let c_p2c = 1e15 * abs(q_p2c) / vdd_now
echo "cgate_p2c_ff = $&c_p2c"
let c_p2cb = 1e15 * abs(q_p2cb) / vdd_now
echo "cgate_p2cb_ff = $&c_p2cb"
.endc
.end
