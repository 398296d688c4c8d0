.subckt dac en en_b code0 code1 code2 code3 guard starve vdd vss
* Every PMOS has L = 0.2, because at 0.15 an off device leaks about 90 nA/um at ff, 105 C.
* ngspice draws mismatch in instance order, and the startup bench places this block ahead of the
* bias, so a device added here would re-draw the bias in every mismatch sample there. A change
* keeps the number, kind and order of the devices.

* REFERENCE
* The unit current is (vdd - Vgs)/R with the diode near its zero-TC point (Vov about 0.3 V),
* so it moves under 2% from -40 to 105 C at every process corner. A constant-gm reference
* would rise 1.6 to 2.1 times over the same range. The pulse threshold follows the same
* vdd - Vgs, which leaves the width with the resistor's own +0.05%/K.

* The header takes a local inverter of en, because en_b falls a stage later than the kick.
xienn enl_b en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xienp enl_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.49 as=0.49 pd=3.94 ps=3.94
xhdr ntop enl_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrref ntop nbias vss sky130_fd_pr__res_high_po w=0.69 l=22   $ 11 kohm, 84 uA into ten units
* the diode units get the same source switch as the branches
xsd ndio vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=2.9 as=2.9 pd=21.45 ps=21.45
xd0 nbias nbias ndio vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 nbias nbias ndio vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 nbias nbias ndio vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 nbias nbias ndio vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 nbias nbias ndio vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 nbias nbias ndio vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6 nbias nbias ndio vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7 nbias nbias ndio vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd8 nbias nbias ndio vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd9 nbias nbias ndio vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GUARD
* Six diodes of four unit fingers take about two thirds of the reference, so every unit runs at
* about 0.32 of its current, and the guard branch below adds six units. The guarded current is
* then about 0.32 (22 - code) units against 16 - code without the guard: the pulse grows about
* 2 times at code 0, 1.7 times at code 8 and not at all at code 13. The hot corners calibrate
* near code 0, where the need rises most when the supply falls and after a long idle, and get
* over a nanosecond of margin there. The cold ones calibrate near the top, where one code step
* is up to a third of the width and a longer pulse only delays the opening of the switches.
xgsw ngd guard vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=5.8 as=6.38 pd=52.9 ps=58.19
xg0 nbias nbias ngd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg1 nbias nbias ngd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg2 nbias nbias ngd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg3 nbias nbias ngd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg4 nbias nbias ngd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg5 nbias nbias ngd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=1.16 pd=4.58 ps=9.16

* START-UP KICK
* The en edge lifts nbias close to its final value, so the unit current settles in about 1 ns
* instead of 3 ns through the reference resistor. It is sized for the code without the guard;
* the guard lowers the final nbias by 100 mV, so the guarded start overshoots a little.
xkick en nbias sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xkickt en nbias sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* GUARD BRANCH, SIX UNIT FINGERS
xug starve nbias ng vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=6 ad=0.87 as=1.16 pd=6.87 ps=9.16
xsg ng guard vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=6 ad=1.45 as=1.74 pd=12.9 ps=15.48
xpg ng guard vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OFF STATE
* The clamp on nbias is weak and long because en_b falls after the kick arrives.
xoff nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* starve is precharged to vdd between slots, so no charge is shared with the delay node when
* en rises and the start does not depend on what leaked off starve during the off time
xpre starve en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CODE INVERTERS
* a branch conducts while its bit is low, so the current falls and the width grows with code
xi0n sel0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0p sel0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n sel1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p sel1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n sel2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p sel2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n sel3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p sel3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26

* MINIMUM BRANCH, ONE UNIT
* Every unit is 1/0.5 at 8.4 uA. Its current sigma is about 5%, which keeps the step from
* code 7 to code 8 (one unit) beyond 5 sigma. The switches sit under the units, so starve sees
* the same drains at every code, and are scaled with the branch to degenerate each unit alike.
* An idle branch has its sources pulled to vdd: left floating, they charge from starve at
* every start by an amount that depends on the previous slot.
xsm nmin vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xum0 starve nbias nmin vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT 0, ONE UNIT
xs0 n0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0 n0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu00 starve nbias n0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT 1, TWO UNITS
xs1 n1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 n1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu10 starve nbias n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu11 starve nbias n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT 2, FOUR UNITS
xs2 n2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 n2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu20 starve nbias n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu21 starve nbias n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu22 starve nbias n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu23 starve nbias n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT 3, EIGHT UNITS
xs3 n3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xp3 n3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu30 starve nbias n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu31 starve nbias n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu32 starve nbias n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu33 starve nbias n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu34 starve nbias n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu35 starve nbias n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu36 starve nbias n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu37 starve nbias n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cwbias nbias vss 6f   $ bias line along the unit row
cwstarve starve vss 3f
.ends dac
