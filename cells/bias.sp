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

* BOOST MIRROR GATE
* vpb serves the boost sources alone, so their switching never reaches vp or vn. Its diode
* current comes from vp through its own NMOS mirror (vq), which keeps vn clear of the vpb steps.
xmpb vpb vpb vddbb vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpq vq vp vddb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnq vq vq vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnqb vpb vq vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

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
xk3 vddb kshot vn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STATIC START-UP
* kick stays high while vn is low, which covers a slow supply ramp with en already high
xsu1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu2 kick vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu3 vp kick ksrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu4 ksrc en vn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OFF STATE
xoff1 vp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2 vpb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff3 vn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff4 vq en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff5 vb1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff6 vb2 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff7 vbsink en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VB1, LNA GATE
* 70 uA into a 5 um copy of one M1 finger (1:32, 14 uA/um at VDS 0.8 V for 19 uA/um in M1
* at 1.2 V); the switches match those of the boost copy
xp1 p1 vpb vddbb vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xs1p vb1 en_b p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1n vb1 en d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1 d1 vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* VB1 BOOST
* six copies of the vb1 branch, 420 uA while trise is high, so vb1 keeps its final value
xp1b p1b vpb vddbb vdd sky130_fd_pr__pfet_01v8 w=144 l=0.25 nf=36 ad=20.88 as=22.04 pd=154.4 ps=163
xs1pb vb1 trise_b p1b vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
xs1nb vb1 trise d1b vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xd1b d1b vb1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* VBSINK, BUFFER SINK GATE
* 50 uA into a 2.5 um diode, 20 uA/um as in the sink
xps vbsink vp vddb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xds vbsink vbsink vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* VB2, BUFFER GATE
* 50 uA into a 2.5 um copy of the follower (1:40) standing on Rx (7.5 kohm), so vb2 is
* VGS above 0.37 V, where the buffer output sits
xp2 p2 vpb vddbb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xs2p vb2 en_b p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2d d2 en_b vb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 d2 vb2 x2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrx1 x2 xm vss sky130_fd_pr__res_high_po w=1.41 l=15
xrx2 xm vss vss sky130_fd_pr__res_high_po w=1.41 l=15

* VB2 BOOST
* ten copies of the vb2 branch, 450 uA while trise is high; Rx/10 is five segments in parallel
* against two in series
xp2b p2b vpb vddbb vdd sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
xs2pb vb2 trise_b p2b vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xs2db d2b trise_b vb2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xd2b d2b vb2 x2b vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=10 ad=3.625 as=4.35 pd=27.9 ps=33.48
* a quarter-size dummy takes back part of the switches' channel charge, which kicks vb2 when trise falls
xs2dum vb2 trise vb2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
xrxb1 x2b vss vss sky130_fd_pr__res_high_po w=1.41 l=15
xrxb2 x2b vss vss sky130_fd_pr__res_high_po w=1.41 l=15
xrxb3 x2b vss vss sky130_fd_pr__res_high_po w=1.41 l=15
xrxb4 x2b vss vss sky130_fd_pr__res_high_po w=1.41 l=15
xrxb5 x2b vss vss sky130_fd_pr__res_high_po w=1.41 l=15

* WIRE LOADS
cwp vp vss 10f     $ vp runs to every mirror
cwpb vpb vss 5f    $ vpb to the two boost sources
cwb1 vb1 vss 5f    $ vb1 to bias_sw
cwb2 vb2 vss 5f    $ vb2 to bias_sw
cwbs vbsink vss 5f $ vbsink to the buffer sink
.ends bias
