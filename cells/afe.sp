.subckt afe rf_in rf_out sw_en rep_en strobe code0 code1 code2 code3 guard pass vdd vss
* Lg frozen at the best in-band S11 of the extracted core at tt (-15.5 dB; layout2, ac swept 8.6 to 9.2 nH)
.param lg=8.9n

* LG MODEL, Q = 10 AT 2.44 GHZ, OFF CHIP
llg rf_in lg_mid {lg}
rlg lg_mid pad {2*3.14159265*2.44e9*lg/10}

* RF CORE
xcore pad rf_out drain vb1 vb2 vbsink en_b bypass bypass_b vdd vss core

* OFF-STATE KEEPERS
* A floating drain keeps a level that depends on the idle time (the LNA drain sits at 1.16 V
* after a long idle and at 0.27 V after 350 ns off), so both drains are held low while off.
xkeep drain en_b vss keeper
xkeepr rep_out rep_en_b vss keeper

* BIAS AND WAKE-UP PULSE
xdrivers sw_en en en_b vdd vss drivers
xbias en en_b trise trise_b vb1 vb2 vbsink vdd vss bias
xdac en en_b code0 code1 code2 code3 guard starve vdd vss dac
xpulse en starve trise trise_b bypass bypass_b vdd vss pulse

* CALIBRATION
xrepinv rep_en vss vss vdd vdd rep_en_b sky130_fd_sc_hd__inv_2
xreplica vb1 rep_en_b rep_out vdd vss replica
xcomp rep_out drain strobe pass vdd vss comp

* WIRE LOADS
* drain to the comparator and replica runs about 60 um beside the core
cw_drain drain vss 8f
cw_rep rep_out vss 4f
* trise runs to the boost switches in the bias block, bypass along the core
cw_trise trise vss 6f
cw_triseb trise_b vss 6f
cw_bypass bypass vss 8f
cw_bypassb bypass_b vss 8f
.ends afe
