komgatelna comp: input-referred offset from a slow ramp, filters included
.option num_threads=1

.param vcm=1.24

* RAMP
* 20 mV/us is 0.2 mV a strobe period, which is the offset's resolution. The span of 8 mV each way
* is 4.9 sigma of offset, and a sample beyond it leaves t_high unmeasured and fails the run. A
* span that differs by a multiple of 0.2 mV shifts the ramp by whole strobe periods and gives the
* same offsets. The 20 ps step stays, because 50 ps moved 11 of the 30 samples by one step.
.param span=8m
.param slope=20k
.param tramp={2 * span / slope}
.param tstart=20n
.param tstop={tstart + tramp + 10.2n}
* the input steps up to this level for the idle current
.param vidle={vcm + 15m}
.param tend={tstop + 219.8n}
.csparam tend={tend}
.csparam tidle={tend - 50n}

* SUPPLIES
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}

* INPUTS
* The sources stand in for the drain and the replica, a few hundred ohms each.
vinn inn_src 0 {vcm}
rinn inn_src inn 300
vinp inp_src 0 pwl(0 {vcm - span} {tstart} {vcm - span} {tstart + tramp} {vcm + span}
+ {tstop} {vidle})
rinp inp_src inp 300

* STROBE, 100 MHZ THROUGH A KIT BUFFER
* The strobe stops after the ramp so that the idle current can settle.
vstb stb_run 0 pulse(0 {vdig} 5n 200p 200p 4.8n 10n)
bstb stb_src 0 v = v(stb_run) * (time < {tstop} ? 1 : 0)
rstb stb_src stb_in 50
xstb stb_in 0 0 vdig vdig strobe sky130_fd_sc_hd__buf_2
cwstb strobe 0 10f

* DEVICE UNDER TEST, LOADED BY A LOGIC INPUT
xdut inp inn strobe out vdd 0 comp
xload out 0 0 vdig vdig out_b sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(inp_src) v(inn_src) v(strobe) v(out) i(vvdd)
tran 20p $&tend
meas tran t_strobe0 when v(strobe)=0.9 rise=1
meas tran t_high when v(out)=0.9 rise=1 from=30n
let period = 10n
let t_decide = t_strobe0 + floor((t_high - t_strobe0) / period) * period
meas tran vp find v(inp_src) at=t_decide
meas tran vn find v(inn_src) at=t_decide
let offset_mv = (vp - vn) * 1000
let delay_ns = (t_high - t_decide) * 1e9
meas tran i_idle avg i(vvdd) from=$&tidle to=$&tend
let idle_na = -i_idle * 1e9
print offset_mv delay_ns idle_na
.endc
.end
