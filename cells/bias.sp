.subckt bias en en_b trise trise_b vb1 vb2 vbsink vdd vss

* HEADERS
* The boost group has its own rail, so its 1 mA step does not move the reference rail.
* Each PMOS group takes its VSG from a diode on its own rail, so each drop cancels in its ratios.
xhdr vddb en_b vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xhdrb vddbb en_b vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* CONSTANT-GM REFERENCE
* PMOS unit is 8 um at L 0.25 for 25 uA (3.1 uA/um, VSG near 1.0 V); the short L keeps vp fast
xmp1 vn vp vddb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp2 vp vp vddb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* K = 4, 50 uA a side at 5 uA/um (gm/ID near 12, as M1); Rs is 1.4 kohm of the same poly as RL
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmn2 vp vn vrs vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrs vrs vss vss sky130_fd_pr__res_high_po w=1.41 l=5

* MIRROR GATES
* vpm serves the main sources and the vb1 boost, vpb the other boost sources, each from its own
* diode on the boost rail. The vb2 and vbsink boosts kick vpb when they turn off, and the vb1
* boost's kick on vpm is mostly cancelled, so the main branches hold the lines while the gates
* settle. Both diode currents come from vp through an NMOS mirror (vq), which keeps vn clear of
* the steps. vq carries 100 uA into 60 um of mirror gates, so it is up about 2 ns after en; at
* 25 uA the boost started 4 ns late at ss, -40 C.
xpq vq vp vddb vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xnq vq vq vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xnqm vpm vq vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmpm vpm vpm vddbb vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xnqb vpb vq vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmpb vpb vpb vddbb vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* START-UP KICK
* kshot is high for about 0.7 ns after en rises, until the delayed copy (end) catches up.
* It pulls vp and vpb down and vn up, past their final values, because the loop settles
* fast from the high-current side and slowly from the low one.
xdl1p endb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl1n endb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdlc endb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdl2p end endb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdl2n end endb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnr1 nor1 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr2 kshot end nor1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr3 kshot en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnr4 kshot end vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk1 vp kshot vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk2 vpb kshot vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk4 vpm kshot vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk3 vddb kshot vn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STATIC START-UP
* kick stays high while vn is low, which covers a slow supply ramp with en already high
xsu1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu2 kick vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu3 vp kick ksrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu4 ksrc en vn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OFF STATE
* The rails float while off and drift with the idle time, by 0.3 to 0.6 V between a long idle
* and a 350 ns off time, so minimum PMOS hold them at vdd, since only leakage acts on them.
xrk1 vddb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrk2 vddbb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff1 vp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2 vpb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff8 vpm en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff3 vn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff4 vq en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff5 vb1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff6 vb2 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff7 vbsink en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VB1, LNA GATE
* 70 uA into a 5 um copy of one M1 finger (1:32, 14 uA/um at VDS 0.8 V for 19 uA/um in M1
* at 1.2 V); the switches match those of the boost copies. The branch is kept weak on purpose:
* at 280 uA it charged gate1 within the bypass hold at any code, so calibration found code 0
* at tt and the buffer gate, which it does not watch, missed the settle time. The diode stays
* a single 5 um finger, as in M1: a 7 um one sits in another model bin and set vb1 30 mV low.
xp1 p1 vpm vddbb vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xs1p vb1 en_b p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1n vb1 en d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1 d1 vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* VB1 BOOST
* six copies of the vb1 branch, 420 uA while trise is high. The source shares vpm with the main
* source, so the mirror diodes and their NMOS mirrors drop out of the offset that the boost
* leaves on vb1 and gate1 (their mismatch set about half of it on vpb).
xp1b p1b vpm vddbb vdd sky130_fd_pr__pfet_01v8 w=144 l=0.25 nf=36 ad=20.88 as=22.04 pd=154.4 ps=163
xs1pb vb1 trise_b p1b vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
xs1nb vb1 trise d1b vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xd1b d1b vb1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* A dummy takes back the NMOS switch's channel charge, which kicked vb1 8 mV low when trise
* fell, more than the weak main branch restores within the bypass hold. It is 18 um, not half
* the switch, because it also makes up on vb1 for the part of the vpm kick that the cancel
* below leaves, so gate1 is centred at the strobe at tt.
xs1dum vb1 trise_b vb1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16

* VPM KICK CANCEL
* When trise falls, the vb1 boost source's drain rises to the rail and kicks vpm up, which left
* vb2 19 mV low 0.5 ns later and gate2 4 mV low at the strobe (tt). A local inverter of trise_b
* takes part of that charge back through a small MIM. A full cancel (2.1 um) left gate2 2.1 mV
* high at the strobe, which is the bypass switch's own kick as it opens, so the MIM is smaller
* and the vb1 dummy above makes up the rest on gate1. Driving the MIM from trise itself skewed
* the trise edges by 30 ps.
xkin kend trise_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkip kend trise_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkc vpm kend sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55

* VBSINK, BUFFER SINK GATE
* 100 uA into a 5 um diode, 20 uA/um as in the sink
xps ps vpm vddbb vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xssp vbsink en_b ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xssn ds en vbsink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xds ds vbsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* VBSINK BOOST
* four copies of the vbsink branch, 400 uA while trise is high
xpsb psb vpb vddbb vdd sky130_fd_pr__pfet_01v8 w=128 l=0.25 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
xsspb vbsink trise_b psb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xssnb dsb trise vbsink vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xdsb dsb vbsink vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9

* VB2, BUFFER GATE
* 400 uA into a 20 um copy of the follower standing on Rx, so vb2 is VGS above 0.37 V,
* where the buffer output sits. The branch is eight times the first cut's, so the line
* settles on it within the bypass hold once the boost has ended.
xp2 p2 vpm vddbb vdd sky130_fd_pr__pfet_01v8 w=128 l=0.25 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
xs2p vb2 en_b p2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xs2d d2 en_b vb2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xd2 d2 vb2 x2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
xrx1 x2 vss vss sky130_fd_pr__res_high_po w=1.41 l=15
xrx2 x2 vss vss sky130_fd_pr__res_high_po w=1.41 l=15
xrx3 x2 vss vss sky130_fd_pr__res_high_po w=1.41 l=15
xrx4 x2 vss vss sky130_fd_pr__res_high_po w=1.41 l=15

* VB2 BOOST
* one copy of the vb2 branch, 400 uA while trise is high
xp2b p2b vpb vddbb vdd sky130_fd_pr__pfet_01v8 w=128 l=0.25 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
xs2pb vb2 trise_b p2b vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xs2db d2b trise_b vb2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xd2b d2b vb2 x2b vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
* a dummy half the switches' width takes back their channel charge, which kicks vb2 when
* trise falls
xs2dum vb2 trise vb2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrxb1 x2b vss vss sky130_fd_pr__res_high_po w=1.41 l=15
xrxb2 x2b vss vss sky130_fd_pr__res_high_po w=1.41 l=15
xrxb3 x2b vss vss sky130_fd_pr__res_high_po w=1.41 l=15
xrxb4 x2b vss vss sky130_fd_pr__res_high_po w=1.41 l=15

* WIRE LOADS
cwp vp vss 10f     $ vp runs to every mirror
cwpm vpm vss 8f    $ vpm to the main sources and the vb1 boost
cwpb vpb vss 8f    $ vpb to the vb2 and vbsink boosts
cwb1 vb1 vss 5f    $ vb1 to bias_sw
cwb2 vb2 vss 5f    $ vb2 to bias_sw
cwbs vbsink vss 5f $ vbsink to the buffer sink
cwk kend vss 2f    $ kend to the cancel MIM
.ends bias
