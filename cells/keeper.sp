.subckt keeper node off vss
* Holds a gated drain near ground while off is high, so that a slot after a long idle starts where
* a slot after 350 ns does. Five long devices in series keep the pull under 1 uA, and the two
* keepers add 0.9 uA to standby at ff, 105 C, where the headers leak most.
xkn1 node off k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn2 k1 off k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn3 k2 off k3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn4 k3 off k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn5 k4 off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends keeper
