komgatelna iip3: two-tone intermodulation of the afe in the on state

.include $ROOT/cells/core.sp
.include $ROOT/cells/afe.sp

* TONES
* 2.42 and 2.46 GHz sit on the 20 MHz grid with the IM3 products at 2.38 and 2.50 GHz, so
* 50 ns windows hold whole periods of all four. amp is each tone's EMF amplitude.
.param amp=0.02

* SOLVER
* KLU runs the three transients about a quarter faster than the default solver with the same
* figures. The 5 ps step stays, because a 10 ps step moved iip3_dbm by 0.05 dB.
.option klu

* SUPPLY AND CONTROLS
* sw_en is high from the start, so the run begins at the on-state operating point
vdd vdd 0 {vdd}
vsw sw_src 0 {vdd}
rsw sw_src sw_en 100
vrep rep_en 0 0
vstrobe strobe 0 0
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 {vdd}
vguard guard 0 {vdd}

* RF SOURCE AND MIXER-INPUT LOAD
vtone1 rf_mid 0 sin(0 {amp} 2.42e9)
vtone2 rf_src rf_mid sin(0 {amp} 2.46e9)
rrf rf_src rf_in 50
xafe rf_in rf_out sw_en rep_en strobe code0 code1 code2 code3 guard pass vdd 0 afe
cmix rf_out 0 200f
rmix rf_out 0 5k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a 5 ps cap moves iip3_dbm by under 0.05 dB from this 10 ps one (doc/convergence.md)
option reltol=1e-5 method=gear

* three available powers a tone in the small-signal region; the figure is the lowest intercept of
* the three and of both sidebands, and the last 50 ns of each run are kept
foreach pin -40 -35 -30
  let amp_now = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
  alterparam amp = $&amp_now
  reset
  tran 10p 200n 140n 10p
  linearize v(rf_out)
  wrdata tone_{$pin}dBm.dat v(rf_out)
  destroy all
end
.endc
.end
