komgatelna noise: on-state noise figure of the afe over the band

.include $ROOT/cells/core.sp
.include $ROOT/cells/afe.sp

* KLU gives wrong .noise results
.option sparse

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

* RF SOURCE AND MIXER-INPUT LOAD
* The source resistor is noiseless, so the input-referred noise is the afe's own and
* F = 1 + vn^2 / (4 k 290 K 50 ohm) holds at any simulation temperature.
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50 noisy=0
xafe rf_in rf_out sw_en rep_en strobe code0 code1 code2 code3 guard pass vdd 0 afe
cmix rf_out 0 200f
rmix rf_out 0 5k

.control
set num_threads=1
noise v(rf_out) vrf lin 16 2.405e9 2.48e9
setplot noise1
let source_psd = 4 * 1.380649e-23 * 290 * 50
let nf = 10 * log10(1 + inoise_spectrum^2 / source_psd)
let nf_max_db = vecmax(nf)
echo "nf_max_db = $&nf_max_db"

* SWEEP FOR THE DATASHEET PLOTS
noise v(rf_out) vrf lin 41 1.5e9 3.5e9
setplot noise3
let nf_sweep = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata noise_sweep.dat nf_sweep
.endc
.end
