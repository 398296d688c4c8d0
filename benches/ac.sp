komgatelna ac: on-state gain and input match of the afe

.include $ROOT/cells/core.sp
.include $ROOT/cells/afe.sp

* SUPPLY AND CONTROLS
* sw_en is high for the operating point; the PWL only gives it a real edge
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

* RF SOURCE AND MIXER-INPUT LOAD
* 2 V EMF, so the output in volts is the gain over half the EMF
vrf rf_src 0 dc 0 ac 2
rrf rf_src rf_in 50
xafe rf_in rf_out sw_en rep_en strobe code0 code1 code2 code3 guard pass vdd 0 afe
cmix rf_out 0 200f
rmix rf_out 0 5k

.control
set num_threads=1
ac lin 16 2.405e9 2.48e9

* GAIN AT 2.44 GHZ
* point 7 of the 5 MHz grid is 2.44 GHz
let fpoint = real(frequency[7])
if abs(fpoint - 2.44e9) > 1e3
  echo "ac: frequency grid is off, point 7 is $&fpoint Hz"
  quit 1
end
let gv = db(v(rf_out))
let gv_db = gv[7]

* INPUT MATCH
let zin = v(rf_in) / (-i(vrf))
let s11 = db((zin - 50) / (zin + 50))
let s11_max_db = vecmax(s11)

echo "gv_db = $&gv_db"
echo "s11_max_db = $&s11_max_db"

* SWEEP FOR THE DATASHEET PLOTS
ac lin 81 1.5e9 3.5e9
let gv_sweep = db(v(rf_out))
let zin_sweep = v(rf_in) / (-i(vrf))
let s11_sweep = db((zin_sweep - 50) / (zin_sweep + 50))
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ac_sweep.dat gv_sweep s11_sweep
.endc
.end
