.subckt lna pad gate drain en_b vdd vss

* INPUT
* Cin 1.07 pF DC block, 61 ohm at 2.44 GHz, resonated with the gate by the external Lg. It is
* most of gate1's capacitance, so it also sets RB1 C; 23 um keeps that at the old 67 ns (ss_hot).
xcin pad gate sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* GAIN DEVICE
* gm/ID 12 at 19 uA/um (3.7 mA, gm 45 mS, fT 40 GHz); 40 fingers rather than 32 for NF at
* ss_hot, the width also sets Cgs, which bounds the real part of Zin
xm1 drain gate vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
* Cf 43 fF; with M1's Cgd it sets the input match. A smaller Cf gives more gain and less NF,
* and s11 at ff_hot is the limit (-9.8 dB here).
xcf drain gate sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* LOAD AND HEADER
* RL 164 ohm, 0.61 V at 3.7 mA, so the drain sits near 1.16 V at tt
xrl drain rtop vss sky130_fd_pr__res_high_po w=5.73 l=1.6
* header Ron 8 ohm, 5% of RL
xhdr rtop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=0.15 nf=84 ad=60.9 as=62.35 pd=444.4 ps=454.9

* WIRE LOADS
cwg gate vss 3f   $ gate net, Cin to M1
cwd drain vss 5f  $ drain net to Cf, RL and Cc2
.ends lna
