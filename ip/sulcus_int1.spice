* sulcus first integrator
* Every transistor takes the kit's post-layout setting (pre_layout=0) and the junctions of its
* drawn device, and the wire loads at the end come from the block's extraction, so this schematic
* simulates as the drawn block does (scripts/wire_loads.py).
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

* wire loads of the drawn block
* Written by scripts/wire_loads.py from the block's extraction, and compared with it by
* make layout. Couplings under 5 fF are taken to ground.
XCW_c1bn c1bn vss cparasitic c=46.3f
XCW_c1bp c1bp vss cparasitic c=57.5f
XCW_cmi1 cmi1 vss cparasitic c=7.0f
XCW_cmo1 cmo1 vss cparasitic c=13.5f
XCW_ib1 ib1 vss cparasitic c=34.2f
XCW_ox1n ox1n vss cparasitic c=63.1f
XCW_ox1p ox1p vss cparasitic c=53.7f
XCW_p1 p1 vss cparasitic c=12.7f
XCW_p1b p1b vss cparasitic c=13.7f
XCW_p2c p2c vss cparasitic c=32.5f
XCW_p2cb p2cb vss cparasitic c=19.1f
XCW_p2s p2s vss cparasitic c=24.9f
XCW_p2sb p2sb vss cparasitic c=18.2f
XCW_r1n r1n vss cparasitic c=4.5f
XCW_r1p r1p vss cparasitic c=11.1f
XCW_vcm vcm vss cparasitic c=5.3f
XCW_vgn vgn vss cparasitic c=119.1f
XCW_vgp vgp vss cparasitic c=123.3f
XCW_vinn vinn vss cparasitic c=3.4f
XCW_vinp vinp vss cparasitic c=3.6f
XCW_vrefn vrefn vss cparasitic c=17.3f
XCW_vrefp vrefp vss cparasitic c=16.1f
XCW_wide wide vss cparasitic c=23.8f
XCW_wideb wideb vss cparasitic c=16.0f
XCW_x1n x1n vss cparasitic c=108.4f
XCW_x1p x1p vss cparasitic c=123.2f
XCW_c1bn_c1bp c1bn c1bp cparasitic c=17.5f
XCW_c1bn_vgn c1bn vgn cparasitic c=6.5f
XCW_c1bn_wide c1bn wide cparasitic c=5.8f
XCW_c1bn_x1n c1bn x1n cparasitic c=16.4f
XCW_c1bp_vgp c1bp vgp cparasitic c=5.5f
XCW_c1bp_x1p c1bp x1p cparasitic c=14.8f
XCW_ox1n_ox1p ox1n ox1p cparasitic c=7.8f
XCW_r1n_vgn r1n vgn cparasitic c=6.2f
XCW_r1n_vinn r1n vinn cparasitic c=6.6f
XCW_r1p_vinp r1p vinp cparasitic c=6.4f
XCW_vgn_x1n vgn x1n cparasitic c=20.1f
XCW_vgp_x1p vgp x1p cparasitic c=13.1f

.ends sulcus_int1
