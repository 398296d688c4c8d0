.subckt bias_sw vb1 gate1 vb2 gate2 bypass bypass_b vdd vss

* LNA GATE
* RB1 28 kohm, with about 1.3 pF on gate1 gives RB C near 35 ns
xrb1 vb1 gate1 vss sky130_fd_pr__res_high_po_0p35 l=27
* The NMOS half is low-Vt: at ss, -40 C, 1.71 V the PMOS half is off at 0.8 V and a standard
* NMOS of this size is 1.4 kohm, against 300 ohm for the low-Vt one
xtn1 vb1 bypass gate1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtp1 vb1 bypass_b gate1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* Half-size dummies take back the channel charge that the switch leaves on gate1 when it opens,
* which the gate would otherwise keep for the RB C time.
xdn1 gate1 bypass_b gate1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdp1 gate1 bypass gate1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* BUFFER GATE
* RB2 51 kohm, with about 0.75 pF on gate2; vb2 is near 1.2 V, so the PMOS half carries it,
* about 300 ohm at ss, -40 C, 1.71 V. Its dummies are half size, as on gate1.
xrb2 vb2 gate2 vss sky130_fd_pr__res_high_po_0p35 l=50
xtn2 vb2 bypass gate2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtp2 vb2 bypass_b gate2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xdn2 gate2 bypass_b gate2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2 gate2 bypass gate2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends bias_sw
