* sulcus int1 dump: DAC charge into the first integrator over one clock
.param wide=1
.param tclk={1/(48e6*(1+wide))}
.param tclock0=20n
.param tstop={tclock0+8*tclk}
.csparam tclk={tclk}
.csparam tclock0={tclock0}
.csparam tstop={tstop}
.csparam wide={wide}

.include ip/sulcus_int2.spice

* supply, references, bias
Vsupply vdd 0 {vdd}
Vrefp_source vrefp_source 0 1.0
Rrefp vrefp_source vrefp 10
Vrefn_source vrefn_source 0 0.2
Rrefn vrefn_source vrefn 10
Vcm_source vcm_source 0 0.6
Rcm vcm_source vcm 100
Ibias vdd ibias 10u
Vwide wide_source 0 {wide*vdd}
Rwide wide_source wide 1k
XBIAS ibias wide ib1 ib2 vdd 0 sulcus_bias

* clock, and a registered bit that alternates so x1 stays near zero
Vclock clock_source 0 PULSE(0 {vdd} {tclock0} 100p 100p {tclk/2-100p} {tclk})
Rclock clock_source clk 50
Vq q_source 0 PULSE(0 {vdd} {tclock0+tclk/4} 100p 100p {tclk-100p} {2*tclk})
Rq q_source q 1k
XCLK clk q wide ck p1 p1b p2s p2sb p2c p2cb wideb dout vdd 0 sulcus_clkgen
XCLOAD dout 0 cparasitic c=20f

* zero input through 25 ohm
Vinp inp_source 0 0.6
Vinn inn_source 0 0.6
Rinp inp_source vinp 25
Rinn inn_source vinn 25

* first integrator with its real loads
XINT1 vinp vinn x1p x1n x1p x1n cm1 cm1 vg1p vg1n vrefp vrefn p1 p1b p2s p2sb p2c p2cb vcm ib1 wide wideb vdd 0 sulcus_int1
XINT2 x1p x1n x2p x2n x2p x2n cm2 cm2 vg1p vg1n vcm ib2 wide wideb vdd 0 sulcus_int2
XSUM x1p x1n x2p x2n sp sn vdd 0 sulcus_sum
XCOMP sp sn ck cq cqb vdd 0 sulcus_comp

* start the integrators at zero
.ic v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6
.ic v(xcomp.set)=0 v(xcomp.reset)={vdd}

.control
save v(x1p) v(x1n) v(vg1p) v(vg1n) v(p1) v(p2s) v(clk)
tran 5p $&tstop 0 20p
let x1d = v(x1p) - v(x1n)
let vgd = v(vg1p) - v(vg1n)
* mean step over dumps 4 to 7, read in mid phi1 before and after each
let steps = 0
let index = 4
while index < 8
  let ta = tclock0 + (index - 0.75)*tclk
  let tb = tclock0 + (index + 0.25)*tclk
  meas tran xa find x1d at=$&ta
  meas tran xb find x1d at=$&tb
  let steps = steps + abs(xb - xa)
  let index = index + 1
end
let tphi2a = tclock0 + 3.5*tclk
meas tran vg_peak max vgd from=$&tphi2a to=$&tstop
meas tran vg_low min vgd from=$&tphi2a to=$&tstop
let step_v = steps/4
let step_spec = 2*(0.4/(2*7.5e3*(48e6*(1+wide))))/(4e-12*(2-wide))
let dac_charge_ratio = step_v/step_spec
let vg_excursion_mv = 1e3*max(abs(vg_peak), abs(vg_low))
echo "x1_step_v = $&step_v"
echo "dac_charge_ratio = $&dac_charge_ratio"
echo "vg_excursion_mv = $&vg_excursion_mv"
.endc
.end
