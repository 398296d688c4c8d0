.subckt buf drain gate out vbsink en_b vdd vss

* COUPLING
* Cc2 0.66 pF, about seven times the gate2 node, so about 1 dB lost
xcc2 drain gate sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* FOLLOWER AND HEADER
* gm/ID 12 at 21 uA/um (2.1 mA, gm 25 mS); 1:40 copy of the vb2 diode
xmf ftop gate out vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xhdr ftop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

* SINK
* The vbsink diode and its source are mirrored 48 times into the output, as much noise as M1.
* Rf and Cf2 filter them above 64 MHz; the 2.5 ns they add is short against the slot.
xrfs vbsink sgate vss sky130_fd_pr__res_high_po w=1.41 l=16
xcfs sgate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 1:48 against the 2.5 um vbsink diode, which makes up for its lower VDS (0.37 V against 0.82 V)
xms out sgate vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5

* WIRE LOADS
cwo out vss 5f    $ output net to the pin
.ends buf
