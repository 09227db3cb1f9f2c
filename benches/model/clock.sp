* sulcus model: noise of the clock buffer at its switching point and of the phase-2 ramp
.param vclk=0
.param sweep=1
.param low=0
.param high=1.2
.param step=1m
.csparam sweep={sweep}
.csparam low={low}
.csparam high={high}
.csparam step={step}
.csparam vsupply={vdd}

* supply, range and a steady one bit
Vdd vdd 0 {vdd}
Vwide wide 0 {vdd}
Vq q_source 0 {vdd}
Rq q_source q 1k

* clock pin through 50 ohm, held at vclk
Vclk clock_source 0 dc {vclk} ac 1
Rclk clock_source clk 50

XCLK clk q wide ck p1 p1b p2s p2sb p2c p2cb wideb dout vdd 0 sulcus_clkgen
XCLOAD dout 0 cparasitic c=20f

* comparator and the decimator's flop clock input on ck
* The comparator's clock joins ck only in the noise runs and rests low in the sweep, because its
* latch regenerating halfway through the sweep needs gmin stepping. Its inputs are equal, so it
* rests balanced at the switching points.
Xcomp sp sn ckc cq cqb vdd 0 sulcus_comp
Rcomp ck ckc {1e12*sweep+1e-3}
Rrest ckc 0 {1e12*(1-sweep)+1e-3}
Vsp sp 0 0.6
Vsn sn 0 0.6
XDN dckn ck vdd 0 sg13g2_inv_1
XDP dckp dckn vdd 0 sg13g2_inv_1

* start from the clock low, the comparator in reset and its latches defined
.nodeset v(clk)={vclk} v(xclk.clkn)={vdd} v(ck)=0 v(xclk.rd)=0 v(xclk.b)={vdd} v(xclk.h)={vdd}
.nodeset v(q)={vdd} v(wide)={vdd} v(wideb)=0 v(xclk.qb)=0 v(xclk.t)={vdd} v(ckc)=0
.nodeset v(p1)=0 v(p1b)={vdd} v(xclk.s2n)=0 v(p2s)={vdd} v(p2sb)=0 v(xclk.c2n)={vdd} v(p2c)=0 v(p2cb)={vdd}
.nodeset v(dout)={vdd} v(xclk.s2m)=0 v(xclk.s2k)=0
.nodeset v(xcomp.xn)={vdd} v(xcomp.xp)={vdd} v(xcomp.outn)={vdd} v(xcomp.outp)={vdd}
.nodeset v(xcomp.bufn)={vdd} v(xcomp.bufp)={vdd} v(xcomp.ckb)={vdd}
.nodeset v(xcomp.set)=0 v(xcomp.reset)={vdd} v(cq)=0 v(cqb)={vdd}

.control
set wr_singlescale
set wr_vecnames
if sweep > 0.5
  dc Vclk $&low $&high $&step
  let ck = v(ck)
  wrdata clock_dc.txt ck
else
  noise v(ck) Vclk dec 20 1meg 50g 1
  setplot noise2
  let total = onoise_total
  echo "ck $&total" > clock_noise.txt
  setplot noise1
  destroy all
  noise v(xclk.rd) Vclk dec 20 1meg 50g 1
  setplot noise2
  let total = onoise_total
  echo "rd $&total" >> clock_noise.txt
end
.endc
.end
