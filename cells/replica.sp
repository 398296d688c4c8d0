.subckt replica vb1 en_b out vdd vss

* HEADER
* a full copy of the LNA header, on only while rep_en is high. The core's layout draws the header
* and M1 as 5 um fingers, and the kit's corner shift of the threshold follows an instance's own
* width (larger for a 5 um device than for one of 200 um), so the copies are written as fingers
* too: mult scales the mismatch to the whole width, m repeats the finger. Written as one nf=40
* device the copy read 12 mV low against the extracted drain at ss_cold and 10 mV high at ff_hot.
xhdr rtop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.875 as=0.875 pd=5.35 ps=5.35 mult=84 m=84

* LOAD
* RL's two units, shunted by a string of three units of nearly their length (254 ohm each
* against 260 at tt), so the load is 0.85 of RL. Head and body weigh alike in every unit, so the
* ratio holds within 0.1% over the corners; shortening RL's own units instead loses about half
* of the step to the fixed contact head. The units are the kit's fixed-width model, which is what
* the layout of RL extracts to. delta follows the drain's drop: 43 mV at ss_cold, 78 mV at ff_hot
* against the extracted core.
xrl1 out rtop vss sky130_fd_pr__res_high_po_5p73 l=3.3
xrl2 out rtop vss sky130_fd_pr__res_high_po_5p73 l=3.3
xsh1 out s1 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xsh2 s1 s2 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xsh3 s2 rtop vss sky130_fd_pr__res_high_po_5p73 l=3.1

* GAIN DEVICE COPY
* A full copy of M1, 40 fingers. The drain's own mismatch (M1's threshold times gm RL) sets the
* floor; a half-size copy would raise the sigma from about 8 mV to about 11 mV.
xm1 out vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.875 as=0.875 pd=5.35 ps=5.35 mult=40 m=40

* WIRE LOADS
cwo out vss 4f    $ replica drain to the comparator filter
.ends replica
