# Bias mirror headroom and the cascode gate

The first cut made the cascode gate vcn in a branch whose own cascode was biased by vcn, a loop
with a second state at zero current. A later version lengthened that branch's diode to 6 um to
lift the mirror drains off the edge of saturation (0.09 V to 0.12 V above ground before).

The loop is removed. The reference current ibias now flows through a 21 kOhm rppd (XRB) before it
reaches the mirror gate g, and the ibias pin itself is the cascode gate. The drop across XRB sets
the drain of the reference device XM0 through its cascode XMC0, which matches the output cascodes,
so the reference and output mirror devices see the same drain voltage. Five devices and the 5 uA
branch are gone.

The drop is a compromise between the mirror device and the reference cascode: a larger drop lifts
the XM0 drain and pushes XMC0 towards triode. Margins VDS minus VDSAT at ss_1p08V_m20C:

| Device | Margin |
|---|---|
| XM0 | 58 mV |
| XMC0 | 95 mV |
| XM1A | 64 mV |
| XMC1A | 238 mV (ib1 at 0.57 V) |

At ss_1p08V_85C the reference cascode XMC0 sits at its saturation edge (-4 mV), because its
threshold falls with temperature while the drop does not. The outputs still hold: 20.085 uA
and 10.055 uA there. From a supply ramp (0 to vdd in 200 ns, read at 1 us, OTA-like PMOS diode
loads) every output is within 0.85% of 20 uA or 10 uA at the four corners in both ranges; the
largest error is 20.165 uA at ff_1p32V_m20C.
