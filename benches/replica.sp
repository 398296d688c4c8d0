komgatelna replica: replica level against the LNA drain in steady state

.include $ROOT/cells/core.sp
.include $ROOT/cells/afe.sp

* SUPPLY AND CONTROLS
* Everything starts off, so the operating point is the easy off state. sw_en and rep_en rise at
* 1 ns as in a trial slot. The longest pulse (code 15 with guard) leaves gate1 closest to vb1,
* and the window starts after more than six RB1 C (up to 67 ns).
vdd vdd 0 {vdd}
vsw sw_src 0 pwl(0 0 1n 0 1.2n {vdd})
rsw sw_src sw_en 100
vrep rep_src 0 pwl(0 0 1n 0 1.2n {vdd})
rrep rep_src rep_en 100
vstrobe strobe 0 0
vc0 code0 0 {vdd}
vc1 code1 0 {vdd}
vc2 code2 0 {vdd}
vc3 code3 0 {vdd}
vguard guard 0 {vdd}

* RF SOURCE AND MIXER-INPUT LOAD
* no tone: the level of interest is the drain's DC value
rrf rf_in 0 50
xafe rf_in rf_out sw_en rep_en strobe code0 code1 code2 code3 guard pass vdd 0 afe
cmix rf_out 0 200f
rmix rf_out 0 5k

.control
set num_threads=1
save v(xafe.xcomp.inpf) v(xafe.xcomp.innf) v(xafe.trise)
* A 1 ns step cap moves delta_mv by under 0.01 mV against 0.1 ns and runs six times faster. It
* moves the end of trise by up to 0.7 ns, which matters only to the check below.
tran 0.1n 500n 0 1n

* The comparator sees both levels through its own input filters.
meas tran t_trise_end when v(xafe.trise)=0.9 fall=last
meas tran replica_v avg v(xafe.xcomp.inpf) from=480n to=500n
meas tran drain_v avg v(xafe.xcomp.innf) from=480n to=500n
meas tran drain_v_late avg v(xafe.xcomp.innf) from=420n to=440n
let drift_mv = (drain_v_late - drain_v) * 1000
let delta_mv = (replica_v - drain_v) * 1000
let trise_end_ns = t_trise_end * 1e9

* A drain still moving, or a trise that never ended, voids the figure.
if trise_end_ns > 100
  echo "replica: trise still high at $&trise_end_ns ns"
  quit 1
end
if abs(drift_mv) > 0.5
  echo "replica: drain still drifting, $&drift_mv mV over 60 ns"
  quit 1
end
print delta_mv drain_v replica_v trise_end_ns
.endc
.end
