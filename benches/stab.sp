komgatelna stab: on-state S-parameters of the afe, RF pin to output pin

.include $ROOT/cells/core.sp
.include $ROOT/cells/afe.sp

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vsw sw_src 0 dc {vdd} pwl(0 0 1n 0 1.2n {vdd})
rsw sw_src sw_en 100
vrep rep_en 0 0
vstrobe strobe 0 0
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 {vdd}
vguard guard 0 {vdd}

* PORTS AND MIXER-INPUT LOAD
* The mixer model stays on rf_out and so is part of the two-port. Port 2 is DC-blocked
* so that its 50 ohm does not load the buffer's bias; the block is 3 mohm at 50 MHz.
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
xafe rf_in rf_out sw_en rep_en strobe code0 code1 code2 code3 guard pass vdd 0 afe
cmix rf_out 0 200f
rmix rf_out 0 5k
cblock rf_out port2 1u
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
* The start is 20 GHz over 10^(105/40), so the 40-a-decade grid lands on 20 GHz. From 50 MHz it
* stops at 19.905 GHz, and the least mu sits at the top of the band.
sp dec 40 47.4275e6 20e9
set wr_singlescale
set wr_vecnames
wrdata sparams.dat s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
