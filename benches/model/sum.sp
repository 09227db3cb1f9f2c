* sulcus model: summing network weights and pole with the comparator as its load
.param vclk=0

* supply, and the clock held low so the comparator rests in reset
Vdd vdd 0 {vdd}
Vck ck 0 {vclk}

* integrator outputs through the closed-loop output resistance of the OTAs
Vx1p x1ps 0 dc 0.6 ac 0
Vx1n x1ns 0 dc 0.6 ac 0
Vx2p x2ps 0 dc 0.6 ac 0
Vx2n x2ns 0 dc 0.6 ac 0
Rx1p x1ps x1p 200
Rx1n x1ns x1n 200
Rx2p x2ps x2p 200
Rx2n x2ns x2n 200

Xsum x1p x1n x2p x2n sp sn vdd 0 sulcus_sum
Xcomp sp sn ck q qb vdd 0 sulcus_comp
XCQ q 0 cparasitic c=5f
XCQB qb 0 cparasitic c=5f

* comparator in reset, its latches in a defined state
.nodeset v(xcomp.xn)={vdd} v(xcomp.xp)={vdd} v(xcomp.outn)={vdd} v(xcomp.outp)={vdd}
.nodeset v(xcomp.bufn)={vdd} v(xcomp.bufp)={vdd} v(xcomp.ckb)={vdd}
.nodeset v(xcomp.set)=0 v(xcomp.reset)={vdd} v(q)=0 v(qb)={vdd}
.nodeset v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6 v(sp)=0.6 v(sn)=0.6

.control
op
set wr_singlescale
set wr_vecnames

* first integrator alone, crossed into the summing node
alter @vx1n[acmag] = 0.5
alter @vx1p[acmag] = 0.5
alter @vx1p[acphase] = 180
ac dec 20 1k 10g
let source = v(x1ns) - v(x1ps)
let sum = v(sp) - v(sn)
wrdata sum_x1.txt source sum
destroy all

* second integrator alone
alter @vx1n[acmag] = 0
alter @vx1p[acmag] = 0
alter @vx2p[acmag] = 0.5
alter @vx2n[acmag] = 0.5
alter @vx2n[acphase] = 180
ac dec 20 1k 10g
let source = v(x2ps) - v(x2ns)
let sum = v(sp) - v(sn)
wrdata sum_x2.txt source sum
.endc
.end
