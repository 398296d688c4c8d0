komgatelna startup: bias reference, switch edges and gate errors at power-up and in gated slots

.include $ROOT/cells/core.sp
.option num_threads=1

* TIMING
* Power-up: the supply ramps over 1 us with sw_en high, and sw_en stays high 150 ns after the
* ramp. Slots 1 to 4 start every 500 ns from 1.5 us; slot 5 follows 10 us off. The pulse
* generator runs with the guard off at a long code (code), so the gates have settled on the
* boost before it ends at every corner. Slot 6 runs at a code near the one calibration finds
* at tt (code_strobe), so the switches open before the comparator's strobe 15 ns into the slot.
.param tr=100p
.param ton=150n
.param code=14
.param code_strobe=11
.param tswap=13.5u
.param b0={vdd * (code - 2*floor(code/2))}
.param b1={vdd * (floor(code/2) - 2*floor(code/4))}
.param b2={vdd * (floor(code/4) - 2*floor(code/8))}
.param b3={vdd * floor(code/8)}
.param s0={vdd * (code_strobe - 2*floor(code_strobe/2))}
.param s1={vdd * (floor(code_strobe/2) - 2*floor(code_strobe/4))}
.param s2={vdd * (floor(code_strobe/4) - 2*floor(code_strobe/8))}
.param s3={vdd * floor(code_strobe/8)}
.csparam vdd_run={vdd}

* SUPPLY AND CONTROLS
vdd vdd 0 pwl(0 0 1u {vdd})
vsw sw_src 0 pwl(0 0 1u {vdd} 1.15u {vdd} {1.15u+tr} 0
+ 1.5u 0 {1.5u+tr} {vdd} {1.5u+ton} {vdd} {1.5u+ton+tr} 0
+ 2.0u 0 {2.0u+tr} {vdd} {2.0u+ton} {vdd} {2.0u+ton+tr} 0
+ 2.5u 0 {2.5u+tr} {vdd} {2.5u+ton} {vdd} {2.5u+ton+tr} 0
+ 3.0u 0 {3.0u+tr} {vdd} {3.0u+ton} {vdd} {3.0u+ton+tr} 0
+ 13.15u 0 {13.15u+tr} {vdd} {13.15u+ton} {vdd} {13.15u+ton+tr} 0
+ 13.65u 0 {13.65u+tr} {vdd} {13.65u+ton} {vdd} {13.65u+ton+tr} 0)
rsw sw_src sw_en 100
cwsw sw_en 0 10f
* the code changes in the off time before slot 6, while the DAC is off
vc0 code0 0 pwl(0 0 1u {b0} {tswap} {b0} {tswap+tr} {s0})
vc1 code1 0 pwl(0 0 1u {b1} {tswap} {b1} {tswap+tr} {s1})
vc2 code2 0 pwl(0 0 1u {b2} {tswap} {b2} {tswap+tr} {s2})
vc3 code3 0 pwl(0 0 1u {b3} {tswap} {b3} {tswap+tr} {s3})
vgd guard 0 dc 0
* replica off; rep_en_b follows the supply
vrepb rep_en_b 0 pwl(0 0 1u {vdd})

* DRIVERS, PULSE GENERATOR AND BIAS UNDER TEST
xdrivers sw_en en en_b vdd 0 drivers
xdac en en_b code0 code1 code2 code3 guard starve vdd 0 dac
xpulse en starve trise trise_b bypass bypass_b vdd 0 pulse
xbias en en_b trise trise_b vb1 vb2 vbsink vdd 0 bias
cw_trise trise 0 6f
cw_triseb trise_b 0 6f
cw_bypass bypass 0 8f
cw_bypassb bypass_b 0 8f

* LOADS
* The core and the replica are the real loads on vb1, vb2, vbsink, en_b and the switch lines.
* The RF pad sees the 50 ohm source through the Lg model, and the output the mixer-input model.
xcore pad rf_out drain vb1 vb2 vbsink en_b bypass bypass_b vdd 0 core
rsrc src_out 0 50
llg lg_mid pad 8.9n
rlg src_out lg_mid 13.65   $ Lg and its Q of 10 at 2.44 GHz, as in the afe
cmix rf_out 0 200f
rmix rf_out 0 5k
xreplica vb1 rep_en_b rep_out vdd 0 replica

.control
set num_threads=1
save v(vdd) v(sw_en) v(en) v(en_b) v(trise) v(trise_b) v(bypass) v(bypass_b) v(xbias.vrs)
+ v(vb1) v(vb2) v(vbsink) v(xcore.gate1) v(xcore.gate2) v(xcore.xbuf.sgate)
* The step is held by a tight error bound, not by a cap: a 100 ps cap with the default trtol
* read the switch edges up to 14 ps off, and this gives the figures of a 100 ps cap at this
* bound (within 0.1 ps and 0.01 mV at tt) in a fifth of the time.
option trtol=1 reltol=1e-4
tran 20p 13.85u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata startup.dat v(vdd) v(sw_en) v(en) v(en_b) v(trise) v(trise_b) v(bypass) v(bypass_b)
+ v(xbias.vrs) v(vb1) v(vb2) v(vbsink) v(xcore.gate1) v(xcore.gate2) v(xcore.xbuf.sgate)
.endc
.end
