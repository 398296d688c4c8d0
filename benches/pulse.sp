komgatelna pulse: wake-up pulse width against code, guard and slot
.option num_threads=1
* trtol=1 resolves the slow ramp of the delay node with a 1 ns step limit, and gear keeps
* the current in the fixed starve source free of trapezoidal ringing
.option trtol=1 method=gear
.csparam vdd_run={vdd}

* SUPPLIES
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}

* LOGIC-SIDE DRIVERS
* The bench sources stand for the logic's outputs. Each reaches the analog pins through
* the same kit buffer as in the whole circuit.
vsw sw_d 0 pulse(0 {vdig} 20n 100p 100p 150n 500n)
vc0 code0_d 0 dc 0
vc1 code1_d 0 dc 0
vc2 code2_d 0 dc 0
vc3 code3_d 0 dc {vdig}
vgd guard_d 0 dc 0
xbsw sw_d 0 0 vdig vdig sw_en sky130_fd_sc_hd__buf_2
xbc0 code0_d 0 0 vdig vdig code0 sky130_fd_sc_hd__buf_2
xbc1 code1_d 0 0 vdig vdig code1 sky130_fd_sc_hd__buf_2
xbc2 code2_d 0 0 vdig vdig code2 sky130_fd_sc_hd__buf_2
xbc3 code3_d 0 0 vdig vdig code3 sky130_fd_sc_hd__buf_2
xbgd guard_d 0 0 vdig vdig guard sky130_fd_sc_hd__buf_2
cwsw sw_en 0 10f

* DEVICES UNDER TEST
xdrivers sw_en en en_b vdd 0 drivers
xdac en en_b code0 code1 code2 code3 guard starve vdd 0 dac
xpulse en starve trise trise_b bypass bypass_b vdd 0 pulse

* A SECOND DAC SINKING FROM A FIXED 1 V, FOR ITS START-UP
xdac2 en en_b code0 code1 code2 code3 guard starve2 vdd 0 dac
vstarve2 starve2 0 dc 1

* HEADER AND BIAS GATES ON EN AND EN_B
* 0.6 pF of LNA and buffer headers on en_b, 0.1 pF of bias header on each
xlhdr en_b 0 sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xlben en_b 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xlbe en 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* SWITCH GATES ON THE PULSE OUTPUTS
* The gate widths of the real loads, with their channels held at mid supply: trise takes the
* NMOS boost switches and the vb2 dummy, trise_b the PMOS boost switches, the vb1 dummy and the
* vpm cancel's inverter, bypass and bypass_b the transmission gates, their dummies and the
* sink-filter bypass.
vsd sd 0 dc 0.9
xltn sd trise sd 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=2.9 pd=23 ps=23
xltp sd trise sd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=18 ps=18
xltbp sd trise_b sd vdd sky130_fd_pr__pfet_01v8 w=66 l=0.15 nf=22 ad=9.57 as=9.57 pd=73 ps=73
xltbn sd trise_b sd 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=2.61 pd=18.6 ps=18.6
xltkn sd trise_b sd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xltkp sd trise_b sd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlbn sd bypass sd 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=3.48 as=3.48 pd=26 ps=26
xlbn2 sd bypass sd 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9 ps=9
xlbp sd bypass sd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=18 ps=18
xlbbp sd bypass_b sd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=4.64 pd=35 ps=35
xlbbn sd bypass_b sd 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=1.74 as=1.74 pd=14 ps=14
xlbbn2 sd bypass_b sd 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9 ps=9
cwtrise trise 0 6f
cwtriseb trise_b 0 6f
cwbypass bypass 0 8f
cwbypassb bypass_b 0 8f

.control
set num_threads=1
let vhalf = 0.5 * vdd_run
let widths = vector(16)
let widths_guard = vector(16)
let holds = vector(16)
save v(trise) v(trise_b) v(bypass) v(bypass_b) v(sw_en) v(en) v(en_b) i(vstarve2)

* FOUR SLOTS AT CODE 8
tran 20p 2010n 0 1n
let wslot = vector(4)
let islot = 0
repeat 4
  let t0 = 10n + islot * 500n
  let w = -1
  meas tran w trig v(trise) val=$&vhalf td=$&t0 rise=1 targ v(trise) val=$&vhalf td=$&t0 fall=1
  if w lt 0
    echo "error: no trise pulse in slot $&islot"
    quit 1
  end
  let wslot[islot] = w
  let islot = islot + 1
end
let width_c8_slot1_ns = wslot[0] * 1e9
let width_c8_slot4_ns = wslot[3] * 1e9
let slot_drift_pct = 100 * (wslot[3] - wslot[0]) / wslot[0]
print width_c8_slot1_ns width_c8_slot4_ns slot_drift_pct

* DAC current within 2% of its value 100 ns after en
let ifinal = -1
meas tran ifinal find i(vstarve2) at=120n
let iband = abs(0.02 * ifinal)
let outside = (abs(i(vstarve2) - ifinal) gt iband) * (time lt 120n)
let tdac = vecmax(outside * time)
let ten = -1
meas tran ten when v(en)=$&vhalf rise=1
if (tdac lt 0) | (ten lt 0)
  echo "error: DAC start-up not measured"
  quit 1
end
let dac_settle_ns = (tdac - ten) * 1e9
print dac_settle_ns
destroy all

* CODE SWEEP, ONE SLOT EACH, GUARD OFF THEN ON
let gd = 0
repeat 2
  let code = 0
  repeat 16
    let b0 = code - 2 * floor(code / 2)
    let b1 = floor(code / 2) - 2 * floor(code / 4)
    let b2 = floor(code / 4) - 2 * floor(code / 8)
    let b3 = floor(code / 8)
    let v0 = b0 * vdd_run
    let v1 = b1 * vdd_run
    let v2 = b2 * vdd_run
    let v3 = b3 * vdd_run
    let vg = gd * vdd_run
    alter vc0 dc = $&v0
    alter vc1 dc = $&v1
    alter vc2 dc = $&v2
    alter vc3 dc = $&v3
    alter vgd dc = $&vg
    tran 20p 100n 0 1n
    let w = -1
    meas tran w trig v(trise) val=$&vhalf rise=1 targ v(trise) val=$&vhalf fall=1
    if w lt 0
      echo "error: no trise pulse at code $&code guard $&gd"
      quit 1
    end
    let wb = -1
    meas tran wb trig v(trise) val=$&vhalf rise=1 targ v(bypass) val=$&vhalf fall=1
    if wb lt 0
      echo "error: no bypass pulse at code $&code guard $&gd"
      quit 1
    end
    if gd = 0
      let widths[code] = w
      let holds[code] = wb - w
    else
      let widths_guard[code] = w
    end
    destroy all
    let code = code + 1
  end
  let gd = gd + 1
end

* FIGURES
let width_ns = widths * 1e9
let width_guard_ns = widths_guard * 1e9
print width_ns width_guard_ns
let width_c0_ns = width_ns[0]
let width_c8_ns = width_ns[8]
let width_c15_ns = width_ns[15]
let width_c8_guard_ns = width_guard_ns[8]
let guard_ratio = width_c8_guard_ns / width_c8_ns
let ratios = widths_guard / widths
let guard_ratio_min = vecmin(ratios)
let guard_ratio_max = vecmax(ratios)
let steps = widths[1,15] - widths[0,14]
let min_step_ns = vecmin(steps) * 1e9
let monotonic = min_step_ns gt 0
let hold_ns = holds * 1e9
print hold_ns
let bypass_hold_min_ns = vecmin(hold_ns)
let bypass_hold_max_ns = vecmax(hold_ns)
print bypass_hold_min_ns bypass_hold_max_ns
print width_c0_ns width_c8_ns width_c15_ns width_c8_guard_ns guard_ratio
print guard_ratio_min guard_ratio_max min_step_ns monotonic
.endc
.end
