* sulcus first integrator
* Every transistor takes the kit's post-layout setting (pre_layout=0) and the junctions of its
* drawn device. LVS takes this file as it is, and scripts/wire_loads.py adds the wire loads of the
* drawn block's extraction to the copy that signoff/sulcus_schematic.toml simulates.
* The C1 range switches take two fingers of 36 um: each drawn finger is a device of its own in the
* extracted netlist, and the whole-modulator transients cost in proportion to the device count
* (doc/cpu_time.rst).
.subckt sulcus_int1 vinp vinn ox1p ox1n x1p x1n cmo1 cmi1 vgp vgn vrefp vrefn p1 p1b p2s p2sb p2c p2cb vcm ib1 wide wideb vdd vss

* input resistors, two segments a side, drawn ABBA with dummies
XR1P1 vinp r1p vss rppd w=2u l=28.75u b=0   $ R1 = 7.5k: sets k1 = 0.347 with C1 and full scale with C_D
XR1P2 r1p vgp vss rppd w=2u l=28.75u b=0
XR1N1 vinn r1n vss rppd w=2u l=28.75u b=0
XR1N2 r1n vgn vss rppd w=2u l=28.75u b=0

* integrating capacitors, top plate on the virtual ground
XC1P1 vgp x1p cap_cmim w=25.75u l=25.75u   $ 4 x 1 pF = C1 in the wide range
XC1P2 vgp x1p cap_cmim w=25.75u l=25.75u
XC1P3 vgp x1p cap_cmim w=25.75u l=25.75u
XC1P4 vgp x1p cap_cmim w=25.75u l=25.75u
XC1N1 vgn x1n cap_cmim w=25.75u l=25.75u
XC1N2 vgn x1n cap_cmim w=25.75u l=25.75u
XC1N3 vgn x1n cap_cmim w=25.75u l=25.75u
XC1N4 vgn x1n cap_cmim w=25.75u l=25.75u

* narrow-range half of the bank, switched on the virtual-ground side
XC1P5 c1bp x1p cap_cmim w=25.75u l=25.75u   $ 4 more pF double C1 at wide = 0
XC1P6 c1bp x1p cap_cmim w=25.75u l=25.75u
XC1P7 c1bp x1p cap_cmim w=25.75u l=25.75u
XC1P8 c1bp x1p cap_cmim w=25.75u l=25.75u
XC1N5 c1bn x1n cap_cmim w=25.75u l=25.75u
XC1N6 c1bn x1n cap_cmim w=25.75u l=25.75u
XC1N7 c1bn x1n cap_cmim w=25.75u l=25.75u
XC1N8 c1bn x1n cap_cmim w=25.75u l=25.75u

* range switch
* The switch is a long NMOS alone: at 0.6 V and ss cold a PMOS with its well at vdd adds little.
XMRP c1bp wideb vgp vss sg13_lv_nmos w=72u l=0.5u ng=2 pre_layout=0 ad=13.68p as=24.48p pd=72.76u ps=145.4u   $ 0.24 kohm at 0.6 V at ss cold: the bank redistributes in 1 ns
XMRN c1bn wideb vgn vss sg13_lv_nmos w=72u l=0.5u ng=2 pre_layout=0 ad=13.68p as=24.48p pd=72.76u ps=145.4u   $ as XMRP

* idle half of the bank
* In the wide range the switched half is tied across itself to x1, so it carries no charge and
* its plate has a DC path. Left floating, it stops the operating point at ss cold.
XMKP c1bp wide x1p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 pre_layout=0 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum, only sets the DC level
XMKN c1bn wide x1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 pre_layout=0 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ as XMKP

* amplifier, inverting from each virtual ground to its own output
XOTA vgn vgp ox1p ox1n vcm ib1 cmo1 cmi1 wide vdd vss sulcus_ota1

* feedback DAC, pins crossed so a one bit lowers the first integrator
XDAC vgn vgp vrefp vrefn p1 p1b p2s p2sb p2c p2cb wide vdd vss sulcus_dac

.ends sulcus_int1
