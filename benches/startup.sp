komgatelna startup: bias reference at power-up and in gated slots

.include $ROOT/cells/core.sp

* TIMING
* Power-up: the supply ramps over 1 us with en high, and en stays high 150 ns after the ramp.
* Slots 1 to 4 start every 500 ns from 1.5 us; slot 5 follows 10 us off. trise is held
* for 15 ns in every slot, longer than any coded width, to show the boost leaves vb1 and vb2 in place.
.param tr=150p
.param ton=150n
.param tpulse=15n

* SUPPLY AND CONTROLS
vdd vdd 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 1u {vdd} 1.15u {vdd} {1.15u+tr} 0
+ 1.5u 0 {1.5u+tr} {vdd} {1.5u+ton} {vdd} {1.5u+ton+tr} 0
+ 2.0u 0 {2.0u+tr} {vdd} {2.0u+ton} {vdd} {2.0u+ton+tr} 0
+ 2.5u 0 {2.5u+tr} {vdd} {2.5u+ton} {vdd} {2.5u+ton+tr} 0
+ 3.0u 0 {3.0u+tr} {vdd} {3.0u+ton} {vdd} {3.0u+ton+tr} 0
+ 13.15u 0 {13.15u+tr} {vdd} {13.15u+ton} {vdd} {13.15u+ton+tr} 0)
venb enb_src 0 pwl(0 0 1.15u 0 {1.15u+tr} {vdd}
+ 1.5u {vdd} {1.5u+tr} 0 {1.5u+ton} 0 {1.5u+ton+tr} {vdd}
+ 2.0u {vdd} {2.0u+tr} 0 {2.0u+ton} 0 {2.0u+ton+tr} {vdd}
+ 2.5u {vdd} {2.5u+tr} 0 {2.5u+ton} 0 {2.5u+ton+tr} {vdd}
+ 3.0u {vdd} {3.0u+tr} 0 {3.0u+ton} 0 {3.0u+ton+tr} {vdd}
+ 13.15u {vdd} {13.15u+tr} 0 {13.15u+ton} 0 {13.15u+ton+tr} {vdd})
* trise rises 0.3 ns after en, as the pulse generator's NOR does
vtr tr_src 0 pwl(0 0
+ 1.5003u 0 {1.5003u+tr} {vdd} {1.5003u+tpulse} {vdd} {1.5003u+tpulse+tr} 0
+ 2.0003u 0 {2.0003u+tr} {vdd} {2.0003u+tpulse} {vdd} {2.0003u+tpulse+tr} 0
+ 2.5003u 0 {2.5003u+tr} {vdd} {2.5003u+tpulse} {vdd} {2.5003u+tpulse+tr} 0
+ 3.0003u 0 {3.0003u+tr} {vdd} {3.0003u+tpulse} {vdd} {3.0003u+tpulse+tr} 0
+ 13.1503u 0 {13.1503u+tr} {vdd} {13.1503u+tpulse} {vdd} {13.1503u+tpulse+tr} 0)
vtrb trb_src 0 pwl(0 0 1u {vdd}
+ 1.5003u {vdd} {1.5003u+tr} 0 {1.5003u+tpulse} 0 {1.5003u+tpulse+tr} {vdd}
+ 2.0003u {vdd} {2.0003u+tr} 0 {2.0003u+tpulse} 0 {2.0003u+tpulse+tr} {vdd}
+ 2.5003u {vdd} {2.5003u+tr} 0 {2.5003u+tpulse} 0 {2.5003u+tpulse+tr} {vdd}
+ 3.0003u {vdd} {3.0003u+tr} 0 {3.0003u+tpulse} 0 {3.0003u+tpulse+tr} {vdd}
+ 13.1503u {vdd} {13.1503u+tr} 0 {13.1503u+tpulse} 0 {13.1503u+tpulse+tr} {vdd})
* driver output resistance
ren en_src en 50
renb enb_src en_b 50
rtr tr_src trise 100
rtrb trb_src trise_b 100
* replica off; rep_en_b follows the supply
vrepb rep_en_b 0 pwl(0 0 1u {vdd})

* BIAS UNDER TEST
xbias en en_b trise trise_b vb1 vb2 vbsink vdd 0 bias

* LOADS
* The core and the replica are the real loads on vb1, vb2 and vbsink. The RF pad
* sees the 50 ohm source through the Lg model, and the output the mixer-input model.
xcore pad rf_out drain vb1 vb2 vbsink en_b trise trise_b vdd 0 core
llg pad_src pad 9.5n
rlg pad_src 0 14.6
cmix rf_out 0 200f
rmix rf_out 0 5k
xreplica vb1 rep_en_b rep_out vdd 0 replica

.control
set num_threads=1
save v(vdd) v(en) v(trise) v(xbias.vrs) v(vb1) v(vb2) v(xcore.gate1) v(xcore.gate2)
tran 20p 13.35u 0 100p
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(en) v(trise) v(xbias.vrs) v(vb1) v(vb2) v(xcore.gate1) v(xcore.gate2)
.endc
.end
