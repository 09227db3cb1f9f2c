* sulcus mismatch: offsets and DAC asymmetry of one sample
.param wide=1
.param tclk={1/(48e6*(1+wide))}
.param tedge=0.3n
.param clocks=21
.param tstop={tedge+clocks*tclk}
.csparam tclk={tclk}
.csparam tedge={tedge}
.csparam tstop={tstop}
.csparam wide_pin={wide}

.include ip/sulcus_int2.spice
.include ip/sulcus_mod.spice

* device under test, first in the deck
* Mismatch is drawn instance by instance in netlist order, so the modulator gets the same draw
* here as in the convert bench with the same seed.
XDUT vinp vinn clk wide vrefp vrefn vcm ibias dout vdd 0 sulcus_mod

* supply, references and bias
Vsupply vdd 0 {vdd}
Vrefp_source vrefp_source 0 1.0
Rrefp vrefp_source vrefp 10
Vrefn_source vrefn_source 0 0.2
Rrefn vrefn_source vrefn 10
Vcm_source vcm_source 0 0.6
Rcm vcm_source vcm 100
Ibias vdd ibias 10u
Vwide_source wide_source 0 {wide*vdd}
Rwide wide_source wide 1k

* clock low at the operating point, first rising edge at tedge
Vclock clock_source 0 PULSE(0 {vdd} {tedge} 100p 100p {tclk/2-100p} {tclk})
Rclock clock_source clk 50

* input through 25 ohm a side, with current sense
Vinp inp_source 0 0.6
Vinn inn_source 0 0.6
Rinp inp_source inp_sense 25
Rinn inn_source inn_sense 25
Vsense_p inp_sense vinp 0
Vsense_n inn_sense vinn 0

* decimator input on dout
XCLOAD dout 0 cparasitic c=20f

* operating point guesses, latch included
* A nodeset and not an .ic holds the latch, because forced nodes defeat gmin stepping here.
.nodeset v(xdut.x1p)=0.6 v(xdut.x1n)=0.6 v(xdut.x2p)=0.6 v(xdut.x2n)=0.6
.nodeset v(xdut.xcomp.set)=0 v(xdut.xcomp.reset)={vdd}

.control
* first virtual grounds at zero input: OTA1 offset
op
let vos1 = v(xdut.vg1p) - v(xdut.vg1n)
let x1d = v(xdut.x1p) - v(xdut.x1n)
echo "vos1_v $&vos1" > mismatch_params.txt
echo "x1_v $&x1d" >> mismatch_params.txt

* R1 of each side at 0.1 V differential
alter Vinp dc = 0.65
alter Vinn dc = 0.55
op
let r1p = (v(vinp) - v(xdut.vg1p)) / i(vsense_p)
let r1n = (v(vinn) - v(xdut.vg1n)) / i(vsense_n)
echo "r1p_ohm $&r1p" >> mismatch_params.txt
echo "r1n_ohm $&r1n" >> mismatch_params.txt
echo "tclk $&tclk" >> mismatch_params.txt
echo "wide $&wide_pin" >> mismatch_params.txt
echo "tedge $&tedge" >> mismatch_params.txt
alter Vinp dc = 0.6
alter Vinn dc = 0.6

* The drawn first integrator is flat, so its inner nets are named as extracted (xdac/a1 is xdac_a1).
* DAC charge in both states, plate voltage before and after each dump, and the summing node at each decision
tran 20p $&tstop 0 100p
set wr_singlescale
set wr_vecnames
wrdata mismatch_wave.txt v(clk) v(dout) v(xdut.sp) v(xdut.sn) v(xdut.xint1.xdac_a1) v(xdut.xint1.xdac_b1) v(xdut.xint1.xdac_a2) v(xdut.xint1.xdac_b2)
.endc
.end
