VCO core, coil, bank drivers and tail bias with the divider, buffer and detector loads

.include $ROOT/benches/vco_fixture.spice

* COILS ALONE
* The fixture's coil and one at Q = 10, each driven alone for the start-up margin.
xcoil_alone coil_alone_p coil_alone_n coil_alone_ct coil qfix={qfix_set}
xcoil_q10 coil_q10_p coil_q10_n coil_q10_ct coil qfix=10
vcoil_alone coil_alone_ct 0 1.35
vcoil_q10 coil_q10_ct 0 1.35
itest vco_n vco_p dc 0 ac 1
itest_alone coil_alone_n coil_alone_p dc 0 ac 1
itest_q10 coil_q10_n coil_q10_p dc 0 ac 1

* TAIL OFF
* Closed only for the start-up margin's second AC run.
stail_off dac_gate 0 tail_off 0 tail_switch
vtail_off tail_off 0 dc 0
.model tail_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13

.control
set num_threads=1
option method=trap

setplot const
let single = vector(9)

* TOP TRIM CODE
op
let vdd_now = v(vdd18)
set vdd_value = "$&vdd_now"
let const.single[6] = 1000*i(vsense_ct)

* START-UP MARGIN
* AC runs at the top trim code, band 15 and 0.5 V, the most capacitance, with the tank balanced.
* The tank's admittance less the fixture coil's own leaves the core and its loads. A second run
* with the tail's gate grounded leaves their loss without the pair's gain. The pair's negative
* conductance at the tank's resonance is set against the whole tank loss with the coil at Q = 10.
alter vband3 dc = $vdd_value
alter vctrl_set dc = 0.5
ac lin 121 2.5e9 5.5e9
let y_tank = 1/(v(vco_p) - v(vco_n))
let y_coil = 1/(v(coil_alone_p) - v(coil_alone_n))
let y_q10 = 1/(v(coil_q10_p) - v(coil_q10_n))
let b_tank = imag(y_tank)
let g_active = real(y_tank) - real(y_coil)
let g_q10 = real(y_q10)
meas ac f_resonance when b_tank=0 cross=1
meas ac g_active_at find g_active at=f_resonance
meas ac g_q10_at find g_q10 at=f_resonance
let const.single[0] = g_active_at
let const.single[4] = g_q10_at
let const.single[5] = f_resonance
set f_res = "$&f_resonance"
alter vtail_off dc = 1
ac lin 121 2.5e9 5.5e9
let g_rest = real(1/(v(vco_p) - v(vco_n))) - real(1/(v(coil_alone_p) - v(coil_alone_n)))
meas ac g_rest_at find g_rest at=$f_res
let const.single[8] = g_rest_at
alter vtail_off dc = 0
setplot const
let g_pair = single[8] - single[0]
let single[4] = g_pair/(single[4] + single[8])
let single[0] = 1000*g_pair
let single[5] = 1e-9*single[5]
let single[8] = 1000*single[8]
alter vband3 dc = 0
alter vctrl_set dc = 0.9

* BOTTOM TRIM CODE
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
op
let const.single[7] = 1000*i(vsense_ct)
alter vtrim0 dc = $vdd_value
alter vtrim1 dc = $vdd_value
alter vtrim2 dc = $vdd_value
alter vtrim3 dc = $vdd_value
alter vtrim4 dc = $vdd_value

setplot const
let fmin_band = vector(16)
let fmid_band = vector(16)
let fmax_band = vector(16)
let step_band = vector(16)
let stop_band = vector(16)
let ivco_band = vector(16)

* TRIM FOR THE TABLE
* The table is taken at the trim code that gives about 0.45 V at band 7, which is where
* the amplitude trim leaves the tank. The top code's amplitude is scaled with the tail
* current Iu*(10 + code) to a first code, and one run there refines it.
let step_time = 1/(52*4.8e9)
let stop_time = 4.0e-9 + 21/(0.93*3.8e9)
set step_value = "$&step_time"
set stop_value = "$&stop_time"
tran $step_value $stop_value 0 $step_value
let vd = v(vco_p) - v(vco_n)
meas tran edge_first when vd=0 rise=1 td=3.5n
meas tran edge_last when vd=0 rise=21 td=3.5n
meas tran swing_high max v(vco_p) from=3.5n
meas tran swing_low min v(vco_p) from=3.5n
let const.single[1] = 20/(edge_last - edge_first)
let amp_now = (swing_high - swing_low)/2
let trim_op = floor(41*0.45/amp_now - 10 + 0.5)
set trim_value = "$&trim_op"

foreach pass 1 2
  let trim_op = $trim_value
  if trim_op gt 31
    let trim_op = 31
  end
  if trim_op lt 0
    let trim_op = 0
  end
  set trim_value = "$&trim_op"
  let level = (trim_op - 2*floor(trim_op/2))*$vdd_value
  alter vtrim0 dc = $&level
  let level = (floor(trim_op/2) - 2*floor(trim_op/4))*$vdd_value
  alter vtrim1 dc = $&level
  let level = (floor(trim_op/4) - 2*floor(trim_op/8))*$vdd_value
  alter vtrim2 dc = $&level
  let level = (floor(trim_op/8) - 2*floor(trim_op/16))*$vdd_value
  alter vtrim3 dc = $&level
  let level = floor(trim_op/16)*$vdd_value
  alter vtrim4 dc = $&level
  if $pass eq 1
    tran $step_value $stop_value 0 $step_value
    meas tran swing_high max v(vco_p) from=3.5n
    meas tran swing_low min v(vco_p) from=3.5n
    let amp_now = (swing_high - swing_low)/2
    let trim_op = floor((10 + $trim_value)*0.45/amp_now - 10 + 0.5)
    set trim_value = "$&trim_op"
  end
end

* BAND TABLE
* Every band at 0.9, 0.5 and 1.3 V. The step is 1/52 of the previous band's period
* less 4%, so every run keeps at least 50 steps a cycle, and the frequency is counted
* over 20 cycles from 3.5 ns, once the amplitude is within 0.1% of its final value.
set f_prev = "5.0e9"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code_now = $code
  let level = (code_now - 2*floor(code_now/2))*$vdd_value
  alter vband0 dc = $&level
  let level = (floor(code_now/2) - 2*floor(code_now/4))*$vdd_value
  alter vband1 dc = $&level
  let level = (floor(code_now/4) - 2*floor(code_now/8))*$vdd_value
  alter vband2 dc = $&level
  let level = floor(code_now/8)*$vdd_value
  alter vband3 dc = $&level
  let step_time = 1/(52*1.04*$f_prev)
  let stop_time = 4.0e-9 + 21/(0.93*$f_prev)
  let const.step_band[$code] = step_time
  let const.stop_band[$code] = stop_time
  set step_value = "$&step_time"
  set stop_value = "$&stop_time"
  foreach vctrl_value 0.9 0.5 1.3
    alter vctrl_set dc = $vctrl_value
    tran $step_value $stop_value 0 $step_value
    let vd = v(vco_p) - v(vco_n)
    meas tran edge_first when vd=0 rise=1 td=3.5n
    meas tran edge_last when vd=0 rise=21 td=3.5n
    meas tran supply avg i(vsense_ct) from=3.5n
    let f_run = 20/(edge_last - edge_first)
    if $vctrl_value eq 0.9
      let const.fmid_band[$code] = f_run
      let const.ivco_band[$code] = supply
      set f_prev = "$&f_run"
    end
    if $vctrl_value eq 0.5
      let const.fmin_band[$code] = f_run
    end
    if $vctrl_value eq 1.3
      let const.fmax_band[$code] = f_run
    end
  end
end

* LOCK BAND
* The band whose 0.9 V frequency is nearest 4.0 GHz.
setplot const
let distance = abs(fmid_band - 4.0e9)
let lock = 0
let k = 1
while k lt 16
  if distance[k] lt distance[lock]
    let lock = k
  end
  let k = k + 1
end
let lock_step = step_band[lock]
let lock_stop = stop_band[lock]
let lock_fmid = fmid_band[lock]
let lock_ivco = ivco_band[lock]
set lock_value = "$&lock"
set step_value = "$&lock_step"
set stop_value = "$&lock_stop"
let level = (lock - 2*floor(lock/2))*$vdd_value
alter vband0 dc = $&level
let level = (floor(lock/2) - 2*floor(lock/4))*$vdd_value
alter vband1 dc = $&level
let level = (floor(lock/4) - 2*floor(lock/8))*$vdd_value
alter vband2 dc = $&level
let level = floor(lock/8)*$vdd_value
alter vband3 dc = $&level

* OSCILLATOR GAIN
* Central differences of 0.1 V about 0.5, 0.9 and 1.3 V, with the lock band's step.
let kvco_runs = vector(10)
foreach vctrl_value 0.45 0.55 0.85 0.95 1.25 1.35
  alter vctrl_set dc = $vctrl_value
  tran $step_value $stop_value 0 $step_value
  let vd = v(vco_p) - v(vco_n)
  meas tran edge_first when vd=0 rise=1 td=3.5n
  meas tran edge_last when vd=0 rise=21 td=3.5n
  let f_run = 20/(edge_last - edge_first)
  let slot = floor(($vctrl_value - 0.45)*10 + 0.5)
  set slot_value = "$&slot"
  let const.kvco_runs[$slot_value] = f_run
end
alter vctrl_set dc = 0.9

* PUSHING
* Steps of 50 mV on vreg and on the bank drivers' rail, each against the lock band's
* 0.9 V run of the table.
alter vreg dc = 1.40
tran $step_value $stop_value 0 $step_value
let vd = v(vco_p) - v(vco_n)
meas tran edge_first when vd=0 rise=1 td=3.5n
meas tran edge_last when vd=0 rise=21 td=3.5n
let const.single[2] = 20/(edge_last - edge_first)
alter vreg dc = 1.35

let level = $vdd_value + 0.05
alter vdd18_bank dc = $&level
tran $step_value $stop_value 0 $step_value
let vd = v(vco_p) - v(vco_n)
meas tran edge_first when vd=0 rise=1 td=3.5n
meas tran edge_last when vd=0 rise=21 td=3.5n
let const.single[3] = 20/(edge_last - edge_first)
alter vdd18_bank dc = $vdd_value

* FIGURES
setplot const
let f_low_ghz = 1e-9*vecmin(fmin_band)
let f_high_ghz = 1e-9*vecmax(fmax_band)

let overlap_pct = 1e9
let reach = 1e9
let k = 0
while k lt 16
  if k lt 15
    let next = k + 1
    let gap = fmid_band[k] - fmid_band[next]
    let share = 100*(fmax_band[next] - fmin_band[k])/gap
    if gap le 0
      let share = -abs(share)
    end
    if share lt overlap_pct
      let overlap_pct = share
    end
  end
  if k eq 0
    let local_step = fmid_band[0] - fmid_band[1]
  end
  if k eq 15
    let local_step = fmid_band[14] - fmid_band[15]
  end
  if k gt 0
    if k lt 15
      let before = k - 1
      let after = k + 1
      let local_step = (fmid_band[before] - fmid_band[after])/2
    end
  end
  let below = fmid_band[k] - fmin_band[k]
  let above = fmax_band[k] - fmid_band[k]
  let side = below
  if above lt below
    let side = above
  end
  let side = side/local_step
  if local_step le 0
    let side = -abs(side)
  end
  if side lt reach
    let reach = side
  end
  let k = k + 1
end
let band_reach_step = reach

let kvco_05_mhz_v = 1e-6*(kvco_runs[1] - kvco_runs[0])/0.1
let kvco_09_mhz_v = 1e-6*(kvco_runs[5] - kvco_runs[4])/0.1
let kvco_13_mhz_v = 1e-6*(kvco_runs[9] - kvco_runs[8])/0.1
let kvco_all = vector(3)
let kvco_all[0] = kvco_05_mhz_v
let kvco_all[1] = kvco_09_mhz_v
let kvco_all[2] = kvco_13_mhz_v
let kvco_ratio = vecmax(kvco_all)/vecmin(kvco_all)
if vecmin(kvco_all) le 0
  let kvco_ratio = 1e3
end

let push_vreg_mhz_v = 1e-6*abs(single[2] - lock_fmid)/0.05
let push_bank_mhz_v = 1e-6*abs(single[3] - lock_fmid)/0.05
let core_conductance_ms = single[0]
let tank_loss_ms = single[8]
let startup_margin = single[4]
let margin_f_ghz = single[5]

let tail_top_ma = single[6]
let tail_bottom_ma = single[7]

let lock_band = $lock_value
let trim_table = $trim_value
let vco_ma = 1000*abs(lock_ivco)
let f_search_shift_mhz = 1e-6*(fmid_band[7] - single[1])

let f09_b00_ghz = 1e-9*fmid_band[0]
let f09_b01_ghz = 1e-9*fmid_band[1]
let f09_b02_ghz = 1e-9*fmid_band[2]
let f09_b03_ghz = 1e-9*fmid_band[3]
let f09_b04_ghz = 1e-9*fmid_band[4]
let f09_b05_ghz = 1e-9*fmid_band[5]
let f09_b06_ghz = 1e-9*fmid_band[6]
let f09_b07_ghz = 1e-9*fmid_band[7]
let f09_b08_ghz = 1e-9*fmid_band[8]
let f09_b09_ghz = 1e-9*fmid_band[9]
let f09_b10_ghz = 1e-9*fmid_band[10]
let f09_b11_ghz = 1e-9*fmid_band[11]
let f09_b12_ghz = 1e-9*fmid_band[12]
let f09_b13_ghz = 1e-9*fmid_band[13]
let f09_b14_ghz = 1e-9*fmid_band[14]
let f09_b15_ghz = 1e-9*fmid_band[15]
let f05_b00_ghz = 1e-9*fmin_band[0]
let f05_b01_ghz = 1e-9*fmin_band[1]
let f05_b02_ghz = 1e-9*fmin_band[2]
let f05_b03_ghz = 1e-9*fmin_band[3]
let f05_b04_ghz = 1e-9*fmin_band[4]
let f05_b05_ghz = 1e-9*fmin_band[5]
let f05_b06_ghz = 1e-9*fmin_band[6]
let f05_b07_ghz = 1e-9*fmin_band[7]
let f05_b08_ghz = 1e-9*fmin_band[8]
let f05_b09_ghz = 1e-9*fmin_band[9]
let f05_b10_ghz = 1e-9*fmin_band[10]
let f05_b11_ghz = 1e-9*fmin_band[11]
let f05_b12_ghz = 1e-9*fmin_band[12]
let f05_b13_ghz = 1e-9*fmin_band[13]
let f05_b14_ghz = 1e-9*fmin_band[14]
let f05_b15_ghz = 1e-9*fmin_band[15]
let f13_b00_ghz = 1e-9*fmax_band[0]
let f13_b01_ghz = 1e-9*fmax_band[1]
let f13_b02_ghz = 1e-9*fmax_band[2]
let f13_b03_ghz = 1e-9*fmax_band[3]
let f13_b04_ghz = 1e-9*fmax_band[4]
let f13_b05_ghz = 1e-9*fmax_band[5]
let f13_b06_ghz = 1e-9*fmax_band[6]
let f13_b07_ghz = 1e-9*fmax_band[7]
let f13_b08_ghz = 1e-9*fmax_band[8]
let f13_b09_ghz = 1e-9*fmax_band[9]
let f13_b10_ghz = 1e-9*fmax_band[10]
let f13_b11_ghz = 1e-9*fmax_band[11]
let f13_b12_ghz = 1e-9*fmax_band[12]
let f13_b13_ghz = 1e-9*fmax_band[13]
let f13_b14_ghz = 1e-9*fmax_band[14]
let f13_b15_ghz = 1e-9*fmax_band[15]

print f_low_ghz f_high_ghz overlap_pct band_reach_step
print kvco_05_mhz_v kvco_09_mhz_v kvco_13_mhz_v kvco_ratio
print push_vreg_mhz_v push_bank_mhz_v
print startup_margin core_conductance_ms tank_loss_ms margin_f_ghz
print tail_top_ma tail_bottom_ma
print lock_band trim_table vco_ma f_search_shift_mhz
print f09_b00_ghz f09_b01_ghz f09_b02_ghz f09_b03_ghz f09_b04_ghz f09_b05_ghz f09_b06_ghz f09_b07_ghz
print f09_b08_ghz f09_b09_ghz f09_b10_ghz f09_b11_ghz f09_b12_ghz f09_b13_ghz f09_b14_ghz f09_b15_ghz
print f05_b00_ghz f05_b01_ghz f05_b02_ghz f05_b03_ghz f05_b04_ghz f05_b05_ghz f05_b06_ghz f05_b07_ghz
print f05_b08_ghz f05_b09_ghz f05_b10_ghz f05_b11_ghz f05_b12_ghz f05_b13_ghz f05_b14_ghz f05_b15_ghz
print f13_b00_ghz f13_b01_ghz f13_b02_ghz f13_b03_ghz f13_b04_ghz f13_b05_ghz f13_b06_ghz f13_b07_ghz
print f13_b08_ghz f13_b09_ghz f13_b10_ghz f13_b11_ghz f13_b12_ghz f13_b13_ghz f13_b14_ghz f13_b15_ghz
.endc
.end
