.subckt pulse en starve trise trise_b bypass bypass_b vdd vss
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

* BOOST AND BYPASS GATES
* trise is the coded pulse that runs the boost copies. bypass rises with it and falls a fixed
* time later (about 4.6 ns at tt, 3 to 4 line time constants), so the gates settle on the main
* bias branches before the switches open. hold is charged at once while the pulse is high and
* runs down through Rh after it. The boost gate is a NAND with one input tied high, so both
* pulses start after a NAND's delay; it is twice the size because it also drives the pass gate.
xban pulse_b nor_out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbap pulse_b nor_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.49 as=0.49 pd=3.94 ps=3.94
xhp hold pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhn hold pulse_b hold_r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhr hold_r vss vss sky130_fd_pr__res_high_po w=0.35 l=13
xhc vss hold vss vss sky130_fd_pr__nfet_01v8 w=6 l=3.4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhin hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhip hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgbp1 boost_in pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.2 ad=0.97 as=0.97 pd=7.3 ps=7.3
xgbp2 boost_in vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.2 ad=0.97 as=0.97 pd=7.3 ps=7.3
xgbn1 boost_in pulse_b gbmid vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xgbn2 gbmid vdd vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xgsp1 bypass_in pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgsp2 bypass_in hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgsn1 bypass_in pulse_b gsmid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgsn2 gsmid hold_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* TRISE AND TRISE_B
* The true output goes through an inverter and the complement through an always-on pass gate,
* and a weak cross-coupled pair ties the two middle nodes, so both outputs switch together.
* trise_b drives nearly twice the gate width of trise (the PMOS boost switches against the
* NMOS ones and the vb2 dummy), so its stages are scaled up; the edges stay within 25 ps of
* each other at every corner.
xtai trise_m boost_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xtap trise_m boost_in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtpn boost_in vdd trise_bm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpp boost_in vss trise_bm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtx1n trise_m trise_bm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtx1p trise_m trise_bm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtx2n trise_bm trise_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtx2p trise_bm trise_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xton trise trise_m vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtop trise trise_m vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtbn trise_b trise_bm vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtbp trise_b trise_bm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* BYPASS AND BYPASS_B
* When bypass falls, bypass_b rises through the NAND's series pull-down and the pass gate, the
* slower path, so the true output's pull-down is the weaker one (2.5 against 4 um). With equal
* stages bypass_b rose 46 ps after bypass fell at ss_hot on the extracted core's lines.
xsai bypass_m bypass_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsap bypass_m bypass_in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xspn bypass_in vdd bypass_bm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspp bypass_in vss bypass_bm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsx1n bypass_m bypass_bm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsx1p bypass_m bypass_bm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsx2n bypass_bm bypass_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsx2p bypass_bm bypass_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xson bypass bypass_m vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xsop bypass bypass_m vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsbn bypass_b bypass_bm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbp bypass_b bypass_bm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* WIRE LOADS
cwdelay delay vss 2f
cwhold hold vss 2f
.ends pulse
