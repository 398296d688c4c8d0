.subckt lna pad gate drain en_b vdd vss

* INPUT
* Cin 0.98 pF DC block, 66 ohm at 2.44 GHz, resonated with the gate by the external Lg
xcin pad gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* GAIN DEVICE
* gm/ID 12 at 19 uA/um (3.0 mA, gm 37 mS, fT 40 GHz); the width sets Cgs, which bounds
* the real part of Zin
xm1 drain gate vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
* Cf 76 fF; with the 40 fF Cgd of M1 it sets the input match and a gain near 13 dB
xcf drain gate sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* LOAD AND HEADER
* RL 164 ohm, x = w RL Cd = 0.70 with Cd 0.28 pF
xrl drain rtop vss sky130_fd_pr__res_high_po w=5.73 l=1.6
* header Ron 8 ohm, 5% of RL
xhdr rtop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=0.15 nf=84 ad=60.9 as=62.35 pd=444.4 ps=454.9

* WIRE LOADS
cwg gate vss 3f   $ gate net, Cin to M1
cwd drain vss 5f  $ drain net to Cf, RL and Cc2
.ends lna
