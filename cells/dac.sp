.subckt dac en en_b code0 code1 code2 code3 guard starve vdd vss
* Every PMOS has L of 0.2 or more, because at 0.15 an off device leaks about 90 nA/um at ff, 105 C.

* REFERENCE
* A half-size copy of the bias block's constant-gm reference: the same devices at the same
* densities, with Rs doubled. The unit current follows the current that charges the gates
* (about 1.6 times higher at 105 C than at -40 C), so a code stands for a boost charge rather
* than a time. A copy keeps the DAC's ports, which the pulse bench drives without the bias block.
* The header takes a local inverter of en, because en_b falls a stage later than the kick.
xienn enl_b en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xienp enl_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.49 as=0.49 pd=3.94 ps=3.94
xhdr ntop enl_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1 rn rp ntop vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmp2 rp rp ntop vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmn1 rn rn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2 rp rn rrs vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrs1 rrs rrm vss sky130_fd_pr__res_high_po w=1.41 l=5
xrs2 rrm vss vss sky130_fd_pr__res_high_po w=1.41 l=5
* about 40 uA at tt into the ten diode units
xmpo nbias rp ntop vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* REFERENCE START-UP
* kshot is high for about 0.7 ns after en rises and pulls rp down and rn up, as the bias
* block's kick does. kick stays high while rn is low, which covers a slow supply ramp; xsu2
* must pull it fully low, or xsu3 leaks between rn and rp and holds the loop low.
xdl1p endb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl1n endb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlc endb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdl2p end endb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdl2n end endb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnr1 nor1 enl_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr2 kshot end nor1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr3 kshot enl_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnr4 kshot end vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk1 rp kshot vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk3 ntop kshot rn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu2 kick rn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsu3 rp kick ksrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu4 ksrc en rn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE OFF STATE
* ntop is held at vdd between slots: left floating, it was pushed to 2.05 V by the header's
* gate edge after a slot and sat at 1.5 V after power-up, and slot 4 ran 2.4% short of slot 1.
xroff0 ntop en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xroff1 rp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xroff3 rn enl_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DIODE UNITS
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
* Five more diode units take a third of the current, so every branch drops to 2/3 and a long
* pulse grows by 1.5. A short one grows by more (code 8: 1.7 at ss, 1.8 to 2.0 at ff and tt),
* because with the guard on the reference's start-up overshoot is a smaller part of the width.
* Six units put the code found at 105 C past the window at -40 C at ss (20.1 ns), four units
* short of it at ff (slot 1 40 ns).
xgsw ngd guard vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=2.32 as=2.9 pd=21.16 ps=26.45
xg0 nbias nbias ngd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1 nbias nbias ngd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2 nbias nbias ngd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3 nbias nbias ngd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg4 nbias nbias ngd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS LINE KICK
* The en edge lifts nbias close to its final value ahead of the reference. The guard lowers the
* final nbias by 40 mV, so the trim part of the kick is switched off with it.
xkick en nbias sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xkickt en kick_trim sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xkicksw kick_trim guard_b nbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xign guard_b guard vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xigp guard_b guard vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26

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

* MINIMUM BRANCH, TWO UNITS
* Two units keep code 15 under 40 ns at ss, -40 C, where the unit current is lowest, and put
* the calibrated codes near mid range at every corner. Every unit is 1/0.5 at 4 uA (tt). Its
* current sigma is about 5%, which keeps the step from code 7 to code 8 (one unit) beyond
* 5 sigma. The switches sit under the units, so starve sees the same drains at every code,
* and are scaled with the branch to degenerate each unit alike. An idle branch has its sources
* pulled to vdd: left floating, they charge from starve at every start by an amount that
* depends on the previous slot.
xsm nmin vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xum0 starve nbias nmin vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xum1 starve nbias nmin vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
cwbias nbias vss 5f   $ bias line along the unit row
cwrp rp vss 3f
cwstarve starve vss 3f
.ends dac
