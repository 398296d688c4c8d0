.subckt pulse en starve trise trise_b vdd vss
* Every PMOS has L = 0.2, because at 0.15 an off device leaks about 90 nA/um at ff, 105 C.

* EN INVERTER FOR THE NOR
xien en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiep en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26

* STARVED INVERTER
* Only the falling edge of the delay node is starved. The PMOS resets it unstarved when en
* falls, because the DAC is off between slots and a starved reset would never complete.
xsp delay en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn delay en starve vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* timing capacitor, an NMOS in inversion over the whole swing: flat over temperature and
* only a few percent over process, unlike the MIM, which moves with the resistor corner
xct vss delay vss vss sky130_fd_pr__nfet_01v8 w=6 l=3.4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* THRESHOLD AND SHARPENING
* The threshold is the Vgs of an NMOS fed from a poly resistor, like the DAC diode, so the
* swing down to it follows vdd - Vgs as the unit current does. A plain inverter threshold
* made the width 29% longer at ss_cold than at tt, and 11% longer at -40 C than at 27 C on
* ss. The load is switched by en to draw nothing between slots.
xd1s load en_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1r load late1 vss sky130_fd_pr__res_high_po w=0.35 l=14.5   $ 15 kohm, fast against 5 fF on late1
xd1n late1 delay vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.35 ad=1.22 as=1.22 pd=9.98 ps=9.98
xd2n late2 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p late2 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd3n late late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p late late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26

* NOR OF THE INVERTED EN AND ITS DELAYED COPY
xnn1 nor_out en_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnn2 nor_out late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnp1 nor_mid en_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnp2 nor_out late nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.49 as=0.49 pd=3.94 ps=3.94

* OUTPUT DRIVERS
xban pulse_b nor_out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbap pulse_b nor_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.49 as=0.49 pd=3.94 ps=3.94
xtn trise pulse_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp trise pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbbn pulse_c pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbbp pulse_c pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.49 as=0.49 pd=3.94 ps=3.94
xtbn trise_b pulse_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbp trise_b pulse_c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
cwdelay delay vss 2f
.ends pulse
