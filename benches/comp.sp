* Comparator offset and decision time
.param latch=0

* supply, clock and range pin
Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 0.3n 100p 100p 5.1083n 10.4167n)
Rclk clks clk 50
Vwide wides 0 {vdd}
Rwide wides wide 1k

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

* summing network
Xsum x1p x1n x2p x2n sp sn vdd vss sulcus_sum

* comparator and clock generator
Xcomp sp sn ck q qb vdd vss sulcus_comp
Xclk clk q wide ck p1 p1b p2s p2sb p2c p2cb wideb dout vdd vss sulcus_clkgen

* feedback DAC on the phase lines, its virtual grounds held at vcm
Vrefp refps 0 1.0
Vrefn refns 0 0.2
Rrefp refps vrefp 10
Rrefn refns vrefn 10
Rvgp vgp cm 100
Rvgn vgn cm 100
Xdac vgp vgn vrefp vrefn p1 p1b p2s p2sb p2c p2cb wide vdd vss sulcus_dac

* phase line wiring
XL1 p1 vss cparasitic c=20f
XL2 p1b vss cparasitic c=20f
XL3 p2s vss cparasitic c=20f
XL4 p2sb vss cparasitic c=20f
XL5 p2c vss cparasitic c=20f
XL6 p2cb vss cparasitic c=20f
XL7 wideb vss cparasitic c=20f

* decimator input on dout
XDEC dq dqb ck dout vdd vdd vss sg13g2_dfrbp_1
XLD dout vss cparasitic c=20f

* SR latch starts in a defined state
.ic v(xcomp.set)={latch * vdd} v(xcomp.reset)={(1 - latch) * vdd}

.control
* find the offset by bisection over 2^steps input codes, 10 uV apart
* Each step reads the sign of the StrongARM outputs 1.6 ns after ck rises, which is
* valid before the outputs have fully regenerated and keeps each step short. Steps
* alter the sources in place, since alterparam and reset would parse the deck again.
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
  tran 100p 2.0n 0 200p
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
let offset = vmin + (lo + 0.5) * lsb
let overdrive = vector(4)
let overdrive[0] = 1m
let overdrive[1] = -1m
let overdrive[2] = 10u
let overdrive[3] = -10u
let run = 0
foreach name p1m n1m p10u n10u
  let latch = overdrive[run] lt 0
  alterparam latch = $&latch
  reset
  let half = (offset + overdrive[run]) / 2
  alter vx1n dc = $&half
  alter vx2p dc = $&half
  let half = -half
  alter vx1p dc = $&half
  alter vx2n dc = $&half
  tran 20p 6.6n 0 40p
  wrdata tdec_$name v(ck) v(xcomp.set) v(xcomp.reset) v(q) v(sp) v(sn)
  destroy all
  let run = run + 1
end
.endc
.end
