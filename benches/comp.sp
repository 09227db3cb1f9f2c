* Comparator offset and decision time
.param latch=0

* supply and clock
Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 0.3n 100p 100p 5.1083n 10.4167n)
Rclk clks clk 50

* integrator outputs, through the closed-loop output resistance of the OTAs
* The summing network takes x1 crossed, so x1n carries the positive half of vdiff.
Vcm cm 0 0.6
Vx1p x1ps cm 0
Vx1n x1ns cm 0
Vx2p x2ps cm 0
Vx2n x2ns cm 0
Rx1p x1ps x1p 200
Rx1n x1ns x1n 200
Rx2p x2ps x2p 200
Rx2n x2ns x2n 200
Vss vss 0 0

* place the summing network and comparator first
* Mismatch is drawn instance by instance in netlist order. Keep Xsum and Xcomp first
* and in this order, so that each seed keeps its comparator draw.
Xsum x1p x1n x2p x2n sp sn vdd vss sulcus_sum
Xcomp sp sn ck q qb vdd vss sulcus_comp

* drive and load ck as in sulcus_clkgen
* The phase ramp and its two threshold inverters load ck through the ramp resistor. The drivers
* of the phase lines and the DAC are left out, since they do not reach ck or the comparator.
XB1 clkn clk vdd vss sg13g2_inv_2
XB2 ck clkn vdd vss sg13g2_inv_4
XRD ck rd vss rppd w=0.5u l=10u b=0
XCD rd vss cap_cmim w=5u l=5u
XHP h rd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XHN h rd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLP b rd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN b rd vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XT t ck vdd vss sg13g2_inv_2
XCB1 clkn vss cparasitic c=3f
XCB2 ck vss cparasitic c=10f
XCRD rd vss cparasitic c=2f
XCT t vss cparasitic c=2f

* load ck with the clock input of the decimator flop
* Its first two stages have the sizes of sg13g2_inv_1, so two of those load ck as the flop does.
XDN dckn ck vdd vss sg13g2_inv_1
XDP dckp dckn vdd vss sg13g2_inv_1

* load q as in sulcus_clkgen
* The bit reaches one gate pair in each phase 2 decode, the decode's inverter and, through it,
* the dout inverter; the pairs' outputs are left open.
XQB qbl q vdd vss sg13g2_inv_1
XSPQ sdn q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSNQ sdn q vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XCPQ cdn qbl vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCNQ cdn qbl vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XO dout qbl vdd vss sg13g2_inv_2
XCQ q vss cparasitic c=5f
XCQB qbl vss cparasitic c=3f
XLD dout vss cparasitic c=20f

* SR latch starts in a defined state
.ic v(xcomp.set)={latch * vdd} v(xcomp.reset)={(1 - latch) * vdd}

* start the comparator in reset and the bit latch in the latch state
* Without these the operating point fails plain Newton and falls back to gmin stepping.
.nodeset v(xcomp.xn)={vdd} v(xcomp.xp)={vdd} v(xcomp.outn)={vdd} v(xcomp.outp)={vdd}
.nodeset v(xcomp.bufn)={vdd} v(xcomp.bufp)={vdd} v(xcomp.ckb)={vdd}
.nodeset v(q)={latch * vdd} v(qb)={(1 - latch) * vdd}

.control
* find the offset by bisection over 2^steps input codes, 10 uV apart
* Each step reads the sign of the StrongARM outputs 1.6 ns after ck rises, which is
* valid before the outputs have fully regenerated and keeps each step short. Steps
* alter the sources in place, since alterparam and reset would parse the deck again.
* Steps use the time grid of the decision-time runs, because the threshold moves by
* about one code when the grid changes and the 10 uV runs must see the one found here.
let vmin = -0.04
let vmax = 0.04
let steps = 13
let lsb = (vmax - vmin) / 2^steps
echo "range $&vmin $&vmax $&steps" > search.txt
let lo = 0
let hi = 2^steps
let step = 0
while step < steps
  let mid = (lo + hi) / 2
  let half = (vmin + mid * lsb) / 2
  alter vx1n dc = $&half
  alter vx2p dc = $&half
  let half = -half
  alter vx1p dc = $&half
  alter vx2n dc = $&half
  tran 20p 2.0n 0 20p
  let last = length(time) - 1
  let decision = v(xcomp.outp)[last] gt v(xcomp.outn)[last]
  echo "search $&step $&mid $&decision" >> search.txt
  if decision
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
  destroy all
end

* decision time at both signs of each overdrive, latch started in the losing state
* Runs are grouped by the starting state of the latch, so the deck is parsed again
* only once. The step is limited to 20 ps because, without the activity of the
* clock generator, 40 ps steps through regeneration put the decision about 10 ps early.
let offset = vmin + (lo + 0.5) * lsb
let overdrive = vector(4)
let overdrive[0] = 1m
let overdrive[1] = 10u
let overdrive[2] = -1m
let overdrive[3] = -10u
let latch = 0
let run = 0
foreach name p1m p10u n1m n10u
  let start = overdrive[run] lt 0
  if start ne latch
    let latch = start
    alterparam latch = $&latch
    reset
  end
  let half = (offset + overdrive[run]) / 2
  alter vx1n dc = $&half
  alter vx2p dc = $&half
  let half = -half
  alter vx1p dc = $&half
  alter vx2n dc = $&half
  tran 20p 6.6n 0 20p
  wrdata tdec_$name v(ck) v(xcomp.set) v(xcomp.reset) v(q) v(sp) v(sn)
  destroy all
  let run = run + 1
end
.endc
.end
