.subckt replica vb1 en_b out vdd vss

* HEADER
* a quarter of the LNA header, 21 of its 84 fingers
xhdr rtop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=105 l=0.15 nf=21 ad=15.2 as=15.95 pd=111.1 ps=116.4

* LOAD
* four RL units in series against a quarter of M1; each unit is 10% shorter than RL, so the
* replica reads high of the LNA drain by delta, about 50 mV
xrl1 out r1 vss sky130_fd_pr__res_high_po w=5.73 l=1.44
xrl2 r1 r2 vss sky130_fd_pr__res_high_po w=5.73 l=1.44
xrl3 r2 r3 vss sky130_fd_pr__res_high_po w=5.73 l=1.44
xrl4 r3 rtop vss sky130_fd_pr__res_high_po w=5.73 l=1.44

* GAIN DEVICE COPY
* eight of M1's thirty-two 5 um fingers, at M1's current density
xm1 out vb1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* WIRE LOADS
cwo out vss 4f    $ replica drain to the comparator filter
.ends replica
