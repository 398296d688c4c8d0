komgatelna wake_run: whole circuit at a fixed code with the guard on, from the off-state operating point
.include $ROOT/cells/core.sp
.include $ROOT/cells/afe.sp
.option num_threads=1
* ngspice sets trtol=1 by itself only in decks with XSPICE devices, and this deck has none. At
* the default of 7 the tone read the gain 1.3 dB low, and reltol=1e-4 reads it within 0.05 dB of
* a ten times tighter control (doc/convergence.md).
.option trtol=1 reltol=1e-4 klu

* a tone of -40 dBm available from 50 ohm
.param emf=6.32m
.param code=8
.param tslot=500n ton=150n
.param tfirst=25n
.param slots=1
.param tend={tfirst + (slots - 1)*tslot + ton + 5n}
.param bit0={vdig * (code - 2*floor(code/2))}
.param bit1={vdig * (floor(code/2) - 2*floor(code/4))}
.param bit2={vdig * (floor(code/4) - 2*floor(code/8))}
.param bit3={vdig * floor(code/8)}
* sw to sw_en of the routed logic, as in the wake bench
.param logic_sw_delay=0.695n
.csparam tend={tend}
.csparam vdd_run={vdd}
.csparam vdig_run={vdig}
.csparam emf_run={emf}
.csparam code_run={code}

* SUPPLIES
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}

* SOC SIDE: SWITCH
* The dc values hold Switch high for the on-state operating point; the transient starts from the
* pulses' first values, the off state.
vsw sw_src 0 dc {vdig} pulse(0 {vdig} {tfirst - 0.1n} 200p 200p {ton} {tslot})
rsw sw_src sw 50

* RF SOURCE, TONE ONLY IN THE ON WINDOWS
venv env 0 pulse(0 1 {tfirst} 0.5n 0.5n {ton + 1n} {tslot})
btone tone 0 v = {emf} * sin(2*pi*2.44e9*time) * v(env)
rsrc tone rf_in 50

* ANALOG TOP AND MIXER-INPUT MODEL
xafe rf_in rf_out sw_en rep_en strobe code0 code1 code2 code3 guard pass vdd 0 afe
cmix rf_out 0 200f
rmix rf_out 0 5k

* CALIBRATED LOGIC OUTPUTS
* The levels are those that the logic holds after calibration: the found code, the guard on,
* the replica and the strobe off, and sw passed through to sw_en. sw_en_d stands for the logic's
* output: sw delayed by the routed path, with the 100 ps edges of the wake bench's output bridge.
vc0 code0_d 0 {bit0}
vc1 code1_d 0 {bit1}
vc2 code2_d 0 {bit2}
vc3 code3_d 0 {bit3}
vgd guard_d 0 {vdig}
vrep rep_en_d 0 0
vstb strobe_d 0 0
vswd sw_en_d 0 dc {vdig} pulse(0 {vdig} {tfirst + logic_sw_delay - 50p} 100p 100p {ton + 100p} {tslot})

* INTERFACE CELLS
xbsw sw_en_d 0 0 vdig vdig sw_en sky130_fd_sc_hd__buf_2
xbrep rep_en_d 0 0 vdig vdig rep_en sky130_fd_sc_hd__buf_2
xbstb strobe_d 0 0 vdig vdig strobe sky130_fd_sc_hd__buf_2
xbc0 code0_d 0 0 vdig vdig code0 sky130_fd_sc_hd__buf_2
xbc1 code1_d 0 0 vdig vdig code1 sky130_fd_sc_hd__buf_2
xbc2 code2_d 0 0 vdig vdig code2 sky130_fd_sc_hd__buf_2
xbc3 code3_d 0 0 vdig vdig code3 sky130_fd_sc_hd__buf_2
xbgd guard_d 0 0 vdig vdig guard sky130_fd_sc_hd__buf_2
xbps pass 0 0 vdig vdig pass_buf sky130_fd_sc_hd__buf_2
cwsw sw_en 0 10f
cwstb strobe 0 10f
cwps pass_buf 0 5f

.control
set num_threads=1
* ON-STATE OPERATING POINT
op
let rf_on = v(rf_out)
echo "rf_on = $&rf_on" > onstate.txt

* TRANSIENT FROM THE OFF STATE
save v(rf_out) v(sw) v(sw_en) v(xafe.trise) i(vvdd)
* The step is left to the truncation error, so it is fine only while the tone is on.
tran 0.5n $&tend
let rf_out = v(rf_out)
let sw = v(sw)
let sw_en = v(sw_en)
let trise = v(xafe.trise)
let i_vdd = i(vvdd)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata run.txt rf_out sw sw_en trise i_vdd
echo "vdd = $&vdd_run" > params.txt
echo "vdig = $&vdig_run" >> params.txt
echo "emf = $&emf_run" >> params.txt
echo "code = $&code_run" >> params.txt
.endc
.end
