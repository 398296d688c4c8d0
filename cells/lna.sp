.subckt lna pad gate drain en_b vdd vss

* INPUT
* Cin 1.07 pF DC block, 61 ohm at 2.44 GHz, resonated with the gate by the external Lg. It is
* most of gate1's capacitance, so it also sets RB1 C; 23 um keeps that at the old 67 ns (ss_hot).
xcin pad gate sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* GAIN DEVICE
* gm/ID 12 at 19 uA/um (3.9 mA, gm 47 mS, fT 40 GHz); 40 fingers rather than 32 for NF at
* ss_hot, the width also sets Cgs, which bounds the real part of Zin
xm1 drain gate vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
* Cf 43 fF; with M1's Cgd it sets the input match. A smaller Cf gives more gain and less NF,
* and s11 at ff_hot is the limit (-8.8 dB here, against -7); the layout's fringe on Cf moves it back.
xcf gate drain sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* LOAD AND HEADER
* RL 130 ohm, 0.5 V at 3.9 mA, so the drain sits near 1.26 V at tt. With M1's 40 fingers a larger
* RL only moves the drain down and slows its settling at ss_cold, for no gain. Two long units in
* parallel rather than one short one: the contact head's mismatch (6.3% over sqrt(w)) then weighs
* far less, where a single unit's 1% sigma would be 5 mV at the drain against the replica.
xrl1 drain rtop vss sky130_fd_pr__res_high_po_5p73 l=3.3
xrl2 drain rtop vss sky130_fd_pr__res_high_po_5p73 l=3.3
* header Ron 8 ohm, 6% of RL
xhdr rtop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=0.15 nf=84 ad=60.9 as=62.35 pd=444.4 ps=454.9
.ends lna
