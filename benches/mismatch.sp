* sulcus mismatch: offsets and DAC asymmetry of one sample
.param wide=1
.param tclk={1/(48e6*(1+wide))}
.param tedge=0.3n
.param clocks=20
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
* The input steps to +0.25 and then -0.25 FS after two clocks, so that the integrator's steps
* carry the input's charge as well as the dump's and C1 drops out of the charge of a dump.
Vinp inp_dc 0 0.6
Vinn inn_dc 0 0.6
Vstep_p inp_source inp_dc PWL(0 0 {tedge+2*tclk} 0 {tedge+2*tclk+1n} 0.05 {tedge+11*tclk} 0.05 {tedge+11*tclk+1n} -0.05)
Vstep_n inn_source inn_dc PWL(0 0 {tedge+2*tclk} 0 {tedge+2*tclk+1n} -0.05 {tedge+11*tclk} -0.05 {tedge+11*tclk+1n} 0.05)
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
* closed loop from zero input
* The transient's own operating point keeps the default solver ladder, because some samples
* converge by gmin stepping and others by source stepping, and the flip-flop state each one lands
* in sets the first decisions of the loop.
* chgtol is raised to 50 fC, which loosens the step control on the small charges of the logic, the
* comparator and the switch fingers. The DAC and integrator capacitors hold far more, and no
* operating point uses it. This moves the comparator threshold by up to 0.5 mV and the other
* figures by less than 0.01 % FS.
option klu chgtol=5e-14
save v(clk) v(dout) v(xdut.sp) v(xdut.sn) v(xdut.vg1p) v(xdut.vg1n) v(xdut.x1p) v(xdut.x1n)
save v(xdut.x2p) v(xdut.x2n) i(vrefp_source) i(vrefn_source) v(vinp) v(vinn) i(vsense_p) i(vsense_n)
tran 20p $&tstop 0 100p

* OTA1 offset from the first point
let vos1 = v(xdut.vg1p)[0] - v(xdut.vg1n)[0]
let x1d = v(xdut.x1p)[0] - v(xdut.x1n)[0]
echo "vos1_v $&vos1" > mismatch_params.txt
echo "x1_v $&x1d" >> mismatch_params.txt
echo "tclk $&tclk" >> mismatch_params.txt
echo "wide $&wide_pin" >> mismatch_params.txt
echo "tedge $&tedge" >> mismatch_params.txt

* integrator steps and reference currents for the DAC charge of each dump, and the summing node at each decision
set wr_singlescale
set wr_vecnames
wrdata mismatch_wave.txt v(clk) v(dout) v(xdut.sp) v(xdut.sn) i(vsense_p) i(vsense_n) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vrefp_source) i(vrefn_source)

* R1 of each side over the eight whole clocks at +0.25 FS
* A second operating point at a DC input fell back to the transient operating point in some
* samples, so R1 is read from the transient itself. The means over whole clocks leave out the
* charge that the resistors' own capacitance carries.
let r1_start = tedge + 3 * tclk
let r1_stop = tedge + 11 * tclk
let across_p = v(vinp) - v(xdut.vg1p)
let across_n = v(vinn) - v(xdut.vg1n)
meas tran drop_p avg across_p from=$&r1_start to=$&r1_stop
meas tran drop_n avg across_n from=$&r1_start to=$&r1_stop
meas tran sense_p avg i(vsense_p) from=$&r1_start to=$&r1_stop
meas tran sense_n avg i(vsense_n) from=$&r1_start to=$&r1_stop
let r1p = drop_p / sense_p
let r1n = drop_n / sense_n
echo "r1p_ohm $&r1p" >> mismatch_params.txt
echo "r1n_ohm $&r1n" >> mismatch_params.txt
.endc
.end
