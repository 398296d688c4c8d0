komgatelna startup: bias reference, switch edges and gate errors at power-up and in gated slots

.include $ROOT/cells/core.sp
.option num_threads=1

* TIMING
* Power-up: the supply ramps over 1 us with sw_en high, and sw_en stays high 150 ns after the
* ramp. Slots 1 to 4 start every 500 ns from 1.5 us and run the guard off at a long code (code),
* so the gates have settled on the boost before it ends at every corner. Four probe slots follow
* from 3.5 us, and slot 5 follows 10 us off. Slot 6 runs the strobe code (code_strobe), the
* longest code whose bypass ends strobe_lead before the comparator's strobe 15 ns into the slot
* at this corner; the probe slots find it by halving. Codes change only while sw_en is low.
.param tr=100p
.param ton=150n
.param code=14
.param strobe_lead=2n
.csparam vdd_run={vdd}
.csparam code_run={code}
.csparam strobe_lead_run={strobe_lead}

* SUPPLY AND CONTROLS
vdd vdd 0 pwl(0 0 1u {vdd})
vsw sw_src 0 pwl(0 0 1u {vdd} 1.15u {vdd} {1.15u+tr} 0
+ 1.5u 0 {1.5u+tr} {vdd} {1.5u+ton} {vdd} {1.5u+ton+tr} 0
+ 2.0u 0 {2.0u+tr} {vdd} {2.0u+ton} {vdd} {2.0u+ton+tr} 0
+ 2.5u 0 {2.5u+tr} {vdd} {2.5u+ton} {vdd} {2.5u+ton+tr} 0
+ 3.0u 0 {3.0u+tr} {vdd} {3.0u+ton} {vdd} {3.0u+ton+tr} 0
+ 3.5u 0 {3.5u+tr} {vdd} {3.5u+ton} {vdd} {3.5u+ton+tr} 0
+ 4.0u 0 {4.0u+tr} {vdd} {4.0u+ton} {vdd} {4.0u+ton+tr} 0
+ 4.5u 0 {4.5u+tr} {vdd} {4.5u+ton} {vdd} {4.5u+ton+tr} 0
+ 5.0u 0 {5.0u+tr} {vdd} {5.0u+ton} {vdd} {5.0u+ton+tr} 0
+ 15.15u 0 {15.15u+tr} {vdd} {15.15u+ton} {vdd} {15.15u+ton+tr} 0
+ 15.65u 0 {15.65u+tr} {vdd} {15.65u+ton} {vdd} {15.65u+ton+tr} 0)
rsw sw_src sw_en 100
cwsw sw_en 0 10f
* Each code bit follows the supply times a 0 or 1 that the control script sets between slots.
vk0 k0 0 dc {code - 2*floor(code/2)}
vk1 k1 0 dc {floor(code/2) - 2*floor(code/4)}
vk2 k2 0 dc {floor(code/4) - 2*floor(code/8)}
vk3 k3 0 dc {floor(code/8)}
bc0 code0 0 v = v(vdd) * v(k0)
bc1 code1 0 v = v(vdd) * v(k1)
bc2 code2 0 v = v(vdd) * v(k2)
bc3 code3 0 v = v(vdd) * v(k3)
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
xkeep drain en_b 0 keeper
xkeepr rep_out rep_en_b 0 keeper

.control
set num_threads=1
let vhalf = 0.5 * vdd_run
save v(vdd) v(sw_en) v(en) v(en_b) v(trise) v(trise_b) v(bypass) v(bypass_b) v(xbias.vrs)
+ v(vb1) v(vb2) v(vbsink) v(xcore.gate1) v(xcore.gate2) v(xcore.xbuf.sgate)
* The step is held by a tight error bound, not by a cap: a 100 ps cap with the default trtol
* read the switch edges up to 14 ps off, and this gives the figures of a 100 ps cap at this
* bound (within 0.1 ps and 0.01 mV at tt) in a fifth of the time. The 5 ns cap only matters in
* the 10 us off time.
option trtol=1 reltol=1e-4 klu

* PROBE SLOTS
* The run stops before each probe slot to set its code, and once more before slot 5 and slot 6.
* Each probe adds its bit to the code when that slot's bypass ends at least strobe_lead before
* the strobe, so the code found is the longest that does (0 when none does).
stop when time = 3.45u
stop when time = 3.95u
stop when time = 4.45u
stop when time = 4.95u
stop when time = 5.45u
stop when time = 15.5u
tran 20p 15.85u 0 5n
let strobe_lead_ns = strobe_lead_run * 1e9
echo "strobe_lead_ns = $&strobe_lead_ns" > strobe_probes.txt
let found = 0
let bit = 8
let probe = 0
repeat 4
  let trial = found + bit
  let k0 = trial - 2 * floor(trial / 2)
  let k1 = floor(trial / 2) - 2 * floor(trial / 4)
  let k2 = floor(trial / 4) - 2 * floor(trial / 8)
  let k3 = floor(trial / 8)
  alter vk0 dc = $&k0
  alter vk1 dc = $&k1
  alter vk2 dc = $&k2
  alter vk3 dc = $&k3
  resume
  let t0 = 3.49u + probe * 500n
  let t_sw = -1
  let t_bypass = -1
  meas tran t_sw when v(sw_en)=$&vhalf rise=1 td=$&t0
  meas tran t_bypass when v(bypass)=$&vhalf fall=1 td=$&t0
  if (t_sw lt t0) | (t_bypass lt t_sw)
    echo "error: probe slot $&probe not measured"
    quit 1
  end
  let lead = t_sw + 15n - t_bypass
  let lead_ns = lead * 1e9
  echo "probe $&trial $&lead_ns" >> strobe_probes.txt
  if lead ge strobe_lead_run
    let found = trial
  end
  let bit = bit / 2
  let probe = probe + 1
end
let k0 = code_run - 2 * floor(code_run / 2)
let k1 = floor(code_run / 2) - 2 * floor(code_run / 4)
let k2 = floor(code_run / 4) - 2 * floor(code_run / 8)
let k3 = floor(code_run / 8)
alter vk0 dc = $&k0
alter vk1 dc = $&k1
alter vk2 dc = $&k2
alter vk3 dc = $&k3
resume
let k0 = found - 2 * floor(found / 2)
let k1 = floor(found / 2) - 2 * floor(found / 4)
let k2 = floor(found / 4) - 2 * floor(found / 8)
let k3 = floor(found / 8)
alter vk0 dc = $&k0
alter vk1 dc = $&k1
alter vk2 dc = $&k2
alter vk3 dc = $&k3
echo "code_strobe = $&found" >> strobe_probes.txt
resume
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata startup.dat v(vdd) v(sw_en) v(en) v(en_b) v(trise) v(trise_b) v(bypass) v(bypass_b)
+ v(xbias.vrs) v(vb1) v(vb2) v(vbsink) v(xcore.gate1) v(xcore.gate2) v(xcore.xbuf.sgate)
.endc
.end
