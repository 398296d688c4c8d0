komgatelna wake: whole circuit, calibration through d_cosim, four operating slots
.include $ROOT/cells/core.sp
.include $ROOT/cells/afe.sp
.option num_threads=1
* trtol=1 is what ngspice sets for XSPICE devices anyway; reltol=1e-4, set in the control
* section, reads the least gain within 0.05 dB of a ten times tighter control, where the default
* read it 0.26 dB low (doc/convergence.md)
.option trtol=1 klu

* a tone of -40 dBm available from 50 ohm; emf_cal is the level while calibration runs
.param emf=6.32m
.param emf_cal={emf}
.param tslot=500n ton=150n
* A trial carries the tone until the comparator has decided, and the code-8 trial (slot 2, which
* gives settle_mid) for its whole on time when tone_mid is 1. The priming slot has a trial's tone,
* so it leaves the state that a trial leaves. Only the first two operating slots carry the tone,
* as the settle and gain figures read no others, and none when op_tone is 0.
.param tdecide=25n
.param tone_mid=1
.param op_tone=1
* sw to sw_en of the routed logic: the rising path of the stock flow at its slow corner
* (ss_n40C_1v60, 5% derate), pin to pin, as the flow bench prints it (sw_path_rise_ns)
.param logic_sw_delay=0.695n
* 1 runs the default reltol, which reads no gain to 0.1 dB (see the control section); a mismatch
* sample does, and so does the in-use bench's calibration run
.param loose_control={MC_MM_SWITCH}
* 1 ends the run about 7 ns after cal_done, for a calibration alone
.param stop_at_done=0
* The priming slot starts on the clock edge after reset, and every later slot on its 500 ns grid:
* the priming slot, up to five trials with cal_done inside the last, and four operating slots.
.param tfirst=25n
.param slots=10
.param tend={tfirst + slots*tslot + 5n}
.csparam tend={tend}
.csparam tfirst_run={tfirst}
.csparam tslot_run={tslot}
.csparam vdd_run={vdd}
.csparam vdig_run={vdig}
.csparam emf_run={emf}
.csparam emf_cal_run={emf_cal}
.csparam stop_done={stop_at_done}
.csparam vhalf_dig={vdig/2}
.csparam loose_run={loose_control}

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
venv_cal env_cal 0 pulse(0 1 {tfirst} 0.5n 0.5n {tdecide} {tslot})
venv_mid env_mid 0 pulse(0 {tone_mid} {tfirst + tslot} 0.5n 0.5n {ton + 1n} {2*tend})
btone tone 0 v = sin(2*pi*2.44e9*time) * (v(cal_done) > {vdig/2} ? {emf * op_tone} * v(env) * v(tone_op)
+ : {emf_cal} * max(v(env_cal), v(env_mid)))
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
rcdl cal_done cal_done_late 10k
ccdl cal_done_late 0 1p

* CALIBRATION LOGIC
aadc [gclk rst_n sw pass_buf] [gclk_l rst_l sw_l pass_l] adc_vdig
* one threshold, so a slow edge never passes through X, which Verilog would count as a second edge
.model adc_vdig adc_bridge(in_low={0.5*vdig} in_high={0.5*vdig} rise_delay=50p fall_delay=50p)
alogic [gclk_l rst_l sw_l pass_l] [sw_en_l rep_en_l strobe_l code0_l code1_l code2_l code3_l guard_l
+ cal_done_l cal_fail_l clk_en_l] null cal_sar
* The bridges add 50 ps in and half of the 100 ps output edge, so d_cosim carries the rest of the
* routed delay. Every output gets it, so the strobe stays 15 ns after sw_en.
.model cal_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"]
+ delay={logic_sw_delay - 100p}
adac [sw_en_l rep_en_l strobe_l code0_l code1_l code2_l code3_l guard_l cal_done_l cal_fail_l
+ clk_en_l] [sw_en_d rep_en_d strobe_d code0_d code1_d code2_d code3_d guard_d cal_done_d
+ cal_fail_d clk_en_d] dac_vdig
.model dac_vdig dac_bridge(out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=100p t_fall=100p)

* TONE IN THE FIRST TWO OPERATING SLOTS
* counts Switch's falling edges after cal_done; the tone stops at the second, after its figures
aswinv sw_l sw_n tone_inv
aq1 cal_done_l sw_n null null tone_q1 null tone_dff
aq2 tone_q1 sw_n null null tone_q2 tone_q2n tone_dff
aton [cal_done_l tone_q2n] tone_op_l tone_and
atonea [tone_op_l] [tone_op] tone_dac
.model tone_inv d_inverter(rise_delay=10p fall_delay=10p)
.model tone_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model tone_and d_and(rise_delay=10p fall_delay=10p)
.model tone_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p)

.control
set num_threads=1
save v(rf_out) v(sw) v(sw_en) v(cal_done) v(cal_fail) v(code0) v(code1) v(code2) v(code3)
+ v(xafe.trise) v(xafe.vb1) i(vvdd) i(vvdig) v(strobe) v(pass_buf) v(gclk) v(cal_done_late)
stop when v(cal_done_late) > $&vhalf_dig
* A mismatch sample is judged on settle_ns alone, which reads the same at the default reltol as
* at 1e-4 and 1e-5, and so do the codes and verdicts (doc/convergence.md). The samples run at the
* default, in about half the time; the corners need 1e-4 for the least gain.
if $&loose_run > 0.5
  option reltol=1e-3
else
  option reltol=1e-4
end
* The step is left to the truncation error, so it is fine only while the tone is on and at the
* clock edges.
tran 0.5n $&tend 0 2n

* END AFTER FOUR OPERATING SLOTS
* The run stops when cal_done is high; unless the calibration alone is wanted, it goes on until
* the off time after the fourth operating slot is in, so the fifth slot that follows four trials
* is not simulated.
let t_done = time[length(time) - 1]
if ($&stop_done < 0.5) & (t_done < tend - 1n)
  let t_end = tfirst_run + (ceil((t_done - tfirst_run) / tslot_run) + 4) * tslot_run + 5n
  delete all
  if t_end < tend
    stop when time = $&t_end
  end
  resume
end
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
