.subckt replica vb1 en_b out vdd vss

* HEADER
* a full copy of the LNA header, on only while rep_en is high
xhdr rtop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=0.15 nf=84 ad=60.9 as=62.35 pd=444.4 ps=454.9

* LOAD
* RL's two units, shunted by a string of three units of nearly their length (254 ohm each
* against 260 at tt), so the load is 0.85 of RL. Head and body weigh alike in every unit, so the
* ratio holds within 0.1% over the corners; shortening RL's own units instead loses about half
* of the step to the fixed contact head. delta follows the drain's drop: 45 mV at ss_cold, 78 mV
* at ff_hot.
xrl1 out rtop vss sky130_fd_pr__res_high_po w=5.73 l=3.3
xrl2 out rtop vss sky130_fd_pr__res_high_po w=5.73 l=3.3
xsh1 out s1 vss sky130_fd_pr__res_high_po w=5.73 l=3.1
xsh2 s1 s2 vss sky130_fd_pr__res_high_po w=5.73 l=3.1
xsh3 s2 rtop vss sky130_fd_pr__res_high_po w=5.73 l=3.1

* GAIN DEVICE COPY
* A full copy of M1, 40 fingers. The drain's own mismatch (M1's threshold times gm RL) sets the
* floor; a half-size copy would raise the sigma from about 8 mV to about 11 mV.
xm1 out vb1 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* WIRE LOADS
cwo out vss 4f    $ replica drain to the comparator filter
.ends replica
