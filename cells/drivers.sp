.subckt drivers sw_en en en_b vdd vss
* Every PMOS has L = 0.2, because at 0.15 an off device leaks about 90 nA/um at ff, 105 C.

* FIRST STAGE
xi1n sw_en_b sw_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1p sw_en_b sw_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* EN, ABOUT 0.25 PF
xenn en sw_en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xenp en sw_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* EN_B, ABOUT 870 UM OF HEADER AND SWITCH PMOS
* The headers are on (en_b below 10%) 0.6 ns after sw_en at the slowest corner.
xi2n en_mid sw_en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2p en_mid sw_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xi3n en_b en_mid vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xi3p en_b en_mid vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* WIRE LOADS
cwen en vss 10f      $ en runs to the bias block, the DAC and the pulse generator
cwenb en_b vss 20f   $ en_b runs along the core to both headers
.ends drivers
