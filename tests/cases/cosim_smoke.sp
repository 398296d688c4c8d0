cal_sar through d_cosim: reset, a priming slot, four trials, expected code 9

.option num_threads=1
.param vdd=1.8

* SUPPLY AND STIMULUS
vdd vdd 0 {vdd}
vclk clk_a 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
vrst rst_a 0 pwl(0 0 52n 0 52.1n {vdd})
vsw sw_a 0 0
* pass is high through the priming slot, which must not decide on it; trial 0 (sampled at
* 600 ns) fails and every later trial passes.
vpass pass_a 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 800n 0 800.1n {vdd})

* BRIDGES IN
ain [clk_a rst_a sw_a pass_a] [clk_raw rst_d sw_d pass_d] to_digital
.model to_digital adc_bridge in_low=0.7 in_high=1.1 rise_delay=100p fall_delay=100p

* CLOCK GATE
* Latch open while the clock is low, as in the kit's dlclkp.
aclkinv clk_raw clk_low inverter
agate clk_en_d clk_low null null gate_q null latch
aand [clk_raw gate_q] clk_d and2
.model inverter d_inverter rise_delay=10p fall_delay=10p
.model latch d_dlatch data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p
+ rise_delay=10p fall_delay=10p
.model and2 d_and rise_delay=10p fall_delay=10p

* LOGIC
alogic [clk_d rst_d sw_d pass_d]
+ [sw_en_d rep_en_d strobe_d code0_d code1_d code2_d code3_d guard_d cal_done_d cal_fail_d clk_en_d]
+ sar
.model sar d_cosim simulation="ivlng" sim_args=["cal_sar.vvp"] delay=100p

* BRIDGES OUT
aout [sw_en_d rep_en_d strobe_d code0_d code1_d code2_d code3_d guard_d cal_done_d cal_fail_d]
+ [sw_en rep_en strobe code0 code1 code2 code3 guard cal_done cal_fail] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p

* Loads on the bridge outputs
rload0 sw_en 0 100k
rload1 strobe 0 100k
rload2 cal_done 0 100k

.control
set num_threads=1
tran 100p 2.9u
meas tran t_sw when v(sw_en)=0.9 rise=2
meas tran t_first_strobe when v(strobe)=0.9 rise=1
meas tran t_strobe when v(strobe)=0.9 rise=1
meas tran t_trial4 when v(sw_en)=0.9 rise=5
meas tran t_done when v(cal_done)=0.9 rise=1
meas tran c0 find v(code0) at=2.8u
meas tran c1 find v(code1) at=2.8u
meas tran c2 find v(code2) at=2.8u
meas tran c3 find v(code3) at=2.8u
meas tran fail find v(cal_fail) at=2.8u
meas tran guard_end find v(guard) at=2.8u
meas tran rep_end find v(rep_en) at=2.8u
meas tran first_code3 find v(code3) at=600n
let code = (c0 gt 0.9) + 2 * (c1 gt 0.9) + 4 * (c2 gt 0.9) + 8 * (c3 gt 0.9)
let strobe_delay_ns = (t_strobe - t_sw) * 1e9
let first_strobe_ns = t_first_strobe * 1e9
let done_ns = t_done * 1e9
let trial4_ns = t_trial4 * 1e9
let cal_fail = fail gt 0.9
let guard = guard_end gt 0.9
let rep_en = rep_end gt 0.9
let first_trial_bit3 = first_code3 gt 0.9
print code strobe_delay_ns first_strobe_ns trial4_ns done_ns cal_fail guard rep_en first_trial_bit3
.endc
.end
