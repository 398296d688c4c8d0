.subckt buf drain gate out vbsink bypass bypass_b en_b vdd vss

* COUPLING
* Cc2 0.66 pF, about seven times the gate2 node, so about 1 dB lost
xcc2 gate drain sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* FOLLOWER AND HEADER
* gm/ID 12 at 21 uA/um (2.1 mA, gm 25 mS); 1:5 copy of the vb2 diode
xmf ftop gate out vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xhdr ftop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

* SINK
* The vbsink diode and its source are mirrored 24 times into the output, and Rf and Cf2
* filter their noise above 64 MHz. Rf is shorted while bypass is high, so the filter charges
* from the boosted vbsink line and not through Rf from the 100 uA branch.
xrfs vbsink sgate vss sky130_fd_pr__res_high_po_1p41 l=16
xcfs sgate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* The switch is low-Vt, because vbsink is 0.85 V at ss, -40 C, 1.71 V, where a standard NMOS is
* nearly off. At 8 um it is about 400 ohm, short against Rf. A half-size dummy takes back its
* channel charge from sgate.
xbys vbsink bypass sgate vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbyd sgate bypass_b sgate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:24 against the 5 um vbsink diode, which makes up for its lower VDS (0.37 V against 0.82 V)
xms out sgate vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
.ends buf
