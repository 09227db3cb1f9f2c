* sulcus agree: the whole modulator from its supply ramp, then 256 clocks of a -6 dBFS sine
.param wide=1
.param tclk={1/(48e6*(1+wide))}
.param tramp=100n
.param tclock0={tramp+20n}
.param settle=32
.param clocks=256
.param tsine={tclock0+50p+settle*tclk}
.param tstop={tsine+(clocks+1)*tclk}
.param vin0=0 vin1=0 vin2=0
.param tstep1={tstop} tstep2={tstop}
.param amplitude=0.2
.param fsine={0.5*(sqrt(5)-1)/64/tclk}
.csparam tstop={tstop}
.csparam tclk={tclk}
.csparam tsine={tsine}
.csparam fsine={fsine}
.csparam amplitude={amplitude}
.csparam clocks={clocks}

* FIXTURE

.control
save v(xdut.ck) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sp) v(xdut.sn)
save v(xdut.vg1p) v(xdut.vg1n) v(xdut.xint2.vg2p) v(xdut.xint2.vg2n)
let step_max = tclk/20
tran 20p $&tstop 0 $&step_max
echo "tclk $&tclk" > agree_params.txt
echo "tsine $&tsine" >> agree_params.txt
echo "fsine $&fsine" >> agree_params.txt
echo "amplitude $&amplitude" >> agree_params.txt
echo "clocks $&clocks" >> agree_params.txt
let ck = v(xdut.ck)
let dout = v(dout)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let sp = v(xdut.sp)
let sn = v(xdut.sn)
let vg1p = v(xdut.vg1p)
let vg1n = v(xdut.vg1n)
let vg2p = v(xdut.xint2.vg2p)
let vg2n = v(xdut.xint2.vg2n)
set wr_singlescale
set wr_vecnames
wrdata agree_wave.txt ck dout x1p x1n x2p x2n sp sn vg1p vg1n vg2p vg2n
.endc
.end
