komgatelna wake: whole circuit, calibration through d_cosim, four operating slots
.include $ROOT/cells/core.sp
.include $ROOT/cells/afe.sp
.option num_threads=1

* a tone of -40 dBm available from 50 ohm; emf_cal is the level while calibration runs
.param emf=6.32m
.param emf_cal={emf}
.param tslot=500n ton=150n
* The priming slot starts on the clock edge after reset, and every later slot on its 500 ns grid:
* the priming slot, up to five trials with cal_done inside the last, and four operating slots.
.param tfirst=25n
.param slots=10
.param tend={tfirst + slots*tslot + 5n}
.csparam tend={tend}
.csparam vdd_run={vdd}
.csparam vdig_run={vdig}
.csparam emf_run={emf}
.csparam emf_cal_run={emf_cal}

* SUPPLIES
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}

* SOC SIDE: CLOCK, RESET, SWITCH
* Switch runs on the trial grid from the start and is ignored until cal_done.
vclk clk_src 0 pulse(0 {vdig} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdig})
rrst rst_src rst_n 50
vsw sw_src 0 pulse(0 {vdig} {tfirst - 0.1n} 200p 200p {ton} {tslot})
rsw sw_src sw 50

* RF SOURCE, TONE ONLY IN THE ON WINDOWS
venv env 0 pulse(0 1 {tfirst} 0.5n 0.5n {ton + 1n} {tslot})
btone tone 0 v = (v(cal_done) > {vdig/2} ? {emf} : {emf_cal}) * sin(2*pi*2.44e9*time) * v(env)
rsrc tone rf_in 50

* ANALOG TOP AND MIXER-INPUT MODEL
xafe rf_in rf_out sw_en rep_en strobe code0 code1 code2 code3 guard pass vdd 0 afe
cmix rf_out 0 200f
rmix rf_out 0 5k

* INTERFACE CELLS AND CLOCK GATE
xcg clk clk_en_d 0 0 vdig vdig gclk sky130_fd_sc_hd__dlclkp_1
xbsw sw_en_d 0 0 vdig vdig sw_en sky130_fd_sc_hd__buf_2
xbrep rep_en_d 0 0 vdig vdig rep_en sky130_fd_sc_hd__buf_2
xbstb strobe_d 0 0 vdig vdig strobe sky130_fd_sc_hd__buf_2
xbc0 code0_d 0 0 vdig vdig code0 sky130_fd_sc_hd__buf_2
xbc1 code1_d 0 0 vdig vdig code1 sky130_fd_sc_hd__buf_2
xbc2 code2_d 0 0 vdig vdig code2 sky130_fd_sc_hd__buf_2
xbc3 code3_d 0 0 vdig vdig code3 sky130_fd_sc_hd__buf_2
xbgd guard_d 0 0 vdig vdig guard sky130_fd_sc_hd__buf_2
xbps pass 0 0 vdig vdig pass_buf sky130_fd_sc_hd__buf_2
xbdn cal_done_d 0 0 vdig vdig cal_done sky130_fd_sc_hd__buf_2
xbfl cal_fail_d 0 0 vdig vdig cal_fail sky130_fd_sc_hd__buf_2
* wire from the logic's edge to the analog pins
cwsw sw_en 0 10f
cwstb strobe 0 10f
cwps pass_buf 0 5f

* CALIBRATION LOGIC
aadc [gclk rst_n sw pass_buf] [gclk_l rst_l sw_l pass_l] adc_vdig
* one threshold, so a slow edge never passes through X, which Verilog would count as a second edge
.model adc_vdig adc_bridge(in_low={0.5*vdig} in_high={0.5*vdig} rise_delay=50p fall_delay=50p)
alogic [gclk_l rst_l sw_l pass_l] [sw_en_l rep_en_l strobe_l code0_l code1_l code2_l code3_l guard_l
+ cal_done_l cal_fail_l clk_en_l] null cal_sar
.model cal_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"]
adac [sw_en_l rep_en_l strobe_l code0_l code1_l code2_l code3_l guard_l cal_done_l cal_fail_l
+ clk_en_l] [sw_en_d rep_en_d strobe_d code0_d code1_d code2_d code3_d guard_d cal_done_d
+ cal_fail_d clk_en_d] dac_vdig
.model dac_vdig dac_bridge(out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=100p t_fall=100p)

.control
set num_threads=1
save v(rf_out) v(sw) v(sw_en) v(cal_done) v(cal_fail) v(code0) v(code1) v(code2) v(code3)
+ v(xafe.trise) v(xafe.vb1) i(vvdd) i(vvdig) v(strobe) v(pass_buf) v(gclk)
* The step is left to the truncation error, so it is fine only while the tone is on.
tran 0.5n $&tend
let trise = v(xafe.trise)
let vb1 = v(xafe.vb1)
let i_vdd = i(vvdd)
let i_vdig = i(vvdig)
let rf_out = v(rf_out)
let sw = v(sw)
let sw_en = v(sw_en)
let cal_done = v(cal_done)
let cal_fail = v(cal_fail)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let strobe = v(strobe)
let pass_buf = v(pass_buf)
let gclk = v(gclk)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wake.txt rf_out sw sw_en cal_done cal_fail code0 code1 code2 code3 trise vb1 i_vdd i_vdig
+ strobe pass_buf gclk
echo "vdd = $&vdd_run" > params.txt
echo "vdig = $&vdig_run" >> params.txt
echo "emf = $&emf_run" >> params.txt
echo "emf_cal = $&emf_cal_run" >> params.txt
.endc
.end
