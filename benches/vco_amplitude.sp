VCO top-code amplitude against the detector trip, and device stress with the regulator bypassed

.include $ROOT/benches/vco_fixture.spice

.control
set num_threads=1
option method=trap

setplot const
let walk_f = vector(16)
let low_band_f = 0

op
let vdd_now = v(vdd18)
set vdd_value = "$&vdd_now"

* TRIM FOR THE TABLE
* The same estimate as the tuning deck, so trim_table is the same code. The walk, the
* band 15 run and the lock band run keep this step of 1/52 of a 4.8 GHz period, which
* holds at least 50 steps a cycle on every band at 0.9 V and below.
let step_time = 1/(52*4.8e9)
let stop_time = 5.5e-9 + 21/(0.93*3.8e9)
set step_value = "$&step_time"
set stop_value = "$&stop_time"
tran $step_value $stop_value 0 $step_value
meas tran swing_high max v(vco_p) from=5n
meas tran swing_low min v(vco_p) from=5n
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
    meas tran swing_high max v(vco_p) from=5n
    meas tran swing_low min v(vco_p) from=5n
    let amp_now = (swing_high - swing_low)/2
    let trim_op = floor((10 + $trim_value)*0.45/amp_now - 10 + 0.5)
    set trim_value = "$&trim_op"
  end
end

* LOCK BAND
* The band whose 0.9 V frequency at trim_table is nearest 4.0 GHz, as in the tuning
* table. The walk starts at band 7 and moves one band a run toward 4.0 GHz until the
* frequency crosses it or the codes run out.
set band_value = 7
set lock_value = 7
set walk_direction = 0
set walk_done = 0
foreach walk_pass 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if $walk_done eq 0
    let code_now = $band_value
    let level = (code_now - 2*floor(code_now/2))*$vdd_value
    alter vband0 dc = $&level
    let level = (floor(code_now/2) - 2*floor(code_now/4))*$vdd_value
    alter vband1 dc = $&level
    let level = (floor(code_now/4) - 2*floor(code_now/8))*$vdd_value
    alter vband2 dc = $&level
    let level = floor(code_now/8)*$vdd_value
    alter vband3 dc = $&level
    tran $step_value $stop_value 0 $step_value
    let vd = v(vco_p) - v(vco_n)
    meas tran edge_first when vd=0 rise=1 td=5n
    meas tran edge_last when vd=0 rise=21 td=5n
    let f_run = 20/(edge_last - edge_first)
    let const.walk_f[$band_value] = f_run
    let side = 2*(f_run gt 4.0e9) - 1
    if $walk_direction eq 0
      set walk_direction = "$&side"
    end
    if side eq $walk_direction
      set lock_value = $band_value
      let code_next = $band_value + $walk_direction
      set band_value = "$&code_next"
      if code_next lt 0
        set walk_done = 1
      end
      if code_next gt 15
        set walk_done = 1
      end
    else
      let choice = $band_value
      if abs(const.walk_f[$lock_value] - 4.0e9) le abs(f_run - 4.0e9)
        let choice = $lock_value
      end
      set lock_value = "$&choice"
      set walk_done = 1
    end
  end
end
setplot const
let lock = $lock_value

* LOW BAND STEP
* Band 15 at 0.5 V and trim_table is the lowest frequency of the table and sets the step
* of the top-code and trip runs. Ten cycles are enough to choose a step.
alter vband0 dc = $vdd_value
alter vband1 dc = $vdd_value
alter vband2 dc = $vdd_value
alter vband3 dc = $vdd_value
alter vctrl_set dc = 0.5
let low_stop = 5.5e-9 + 11/(0.93*3.3e9)
set low_stop_value = "$&low_stop"
tran $step_value $low_stop_value 0 $step_value
let vd = v(vco_p) - v(vco_n)
meas tran edge_first when vd=0 rise=1 td=5n
meas tran edge_last when vd=0 rise=11 td=5n
let const.low_band_f = 10/(edge_last - edge_first)

* TOP CODE AGAINST THE TRIP
* Band 15 at 0.5 V (most capacitance), top trim code, coil Q forced to 10, started
* from a 5 fC kick. The trip is then found from two runs at codes placed either side
* of 0.40 V, interpolating the detector's vpeak - vthresh to zero. This is done with
* vreg at its nominal 1.35 V and again at the rail, as in bypass.
setplot const
let low_step = 1/(52*1.04*low_band_f)
set low_step_value = "$&low_step"
let amp_case = vector(2)
let trip_case = vector(2)
let trip_amp = vector(2)
let trip_diff = vector(2)
set case_index = 0
foreach vreg_case 1.35 $vdd_value
  alterparam qfix_set = 10
  alterparam kick_amp = 50u
  reset
  alter vreg dc = $vreg_case
  alter vctrl_set dc = 0.5
  alter vband0 dc = $vdd_value
  alter vband1 dc = $vdd_value
  alter vband2 dc = $vdd_value
  alter vband3 dc = $vdd_value
  tran $low_step_value 30n 0 $low_step_value
  meas tran swing_high max v(vco_p) from=26n to=30n
  meas tran swing_low min v(vco_p) from=26n to=30n
  let amp_top = (swing_high - swing_low)/2
  let const.amp_case[$case_index] = amp_top

  let trip_codes = vector(2)
  let trip_codes[0] = floor(41*0.43/amp_top - 10 + 0.5)
  let trip_codes[1] = floor(41*0.37/amp_top - 10 + 0.5)
  if trip_codes[1] ge trip_codes[0]
    let trip_codes[1] = trip_codes[0] - 2
  end
  let trip_codes = (trip_codes gt 31)*31 + (trip_codes le 31)*trip_codes
  let trip_codes = (trip_codes ge 0)*trip_codes
  let code_high = trip_codes[0]
  let code_low = trip_codes[1]
  set trip_code_high = "$&code_high"
  set trip_code_low = "$&code_low"
  alterparam kick_amp = 5m
  reset
  alter vreg dc = $vreg_case
  alter vctrl_set dc = 0.5
  alter vband0 dc = $vdd_value
  alter vband1 dc = $vdd_value
  alter vband2 dc = $vdd_value
  alter vband3 dc = $vdd_value
  foreach slot 0 1
    let code_now = $trip_code_high
    if $slot eq 1
      let code_now = $trip_code_low
    end
    let level = (code_now - 2*floor(code_now/2))*$vdd_value
    alter vtrim0 dc = $&level
    let level = (floor(code_now/2) - 2*floor(code_now/4))*$vdd_value
    alter vtrim1 dc = $&level
    let level = (floor(code_now/4) - 2*floor(code_now/8))*$vdd_value
    alter vtrim2 dc = $&level
    let level = (floor(code_now/8) - 2*floor(code_now/16))*$vdd_value
    alter vtrim3 dc = $&level
    let level = floor(code_now/16)*$vdd_value
    alter vtrim4 dc = $&level
    tran $low_step_value 20n 0 $low_step_value
    meas tran swing_high max v(vco_p) from=15n to=20n
    meas tran swing_low min v(vco_p) from=15n to=20n
    let detector_gap = v(vpeak) - v(vthresh)
    meas tran detector_diff avg detector_gap from=15n to=20n
    let const.trip_amp[$slot] = (swing_high - swing_low)/2
    let const.trip_diff[$slot] = detector_diff
  end
  setplot const
  let const.trip_case[$case_index] = trip_amp[0] + (0 - trip_diff[0])*(trip_amp[1] - trip_amp[0])/(trip_diff[1] - trip_diff[0])
  set case_index = 1
end

* STRESS IN BYPASS
* vreg at the rail and the coil at its own Q. The code is the one that just clears the
* bypass trip on the lock band at 0.9 V, scaled from a run at trim_table, and band 0 at
* 1.3 V then gives the largest swing that the band search can meet at that code.
* Band 0 at 1.3 V is the highest frequency of the table (below 4.6 GHz at every
* corner), so its step comes from a bound of 5.2 GHz instead of a run.
setplot const
let stress_result = vector(4)
alterparam qfix_set = 0
reset
alter vreg dc = $vdd_value
let level = (lock - 2*floor(lock/2))*$vdd_value
alter vband0 dc = $&level
let level = (floor(lock/2) - 2*floor(lock/4))*$vdd_value
alter vband1 dc = $&level
let level = (floor(lock/4) - 2*floor(lock/8))*$vdd_value
alter vband2 dc = $&level
let level = floor(lock/8)*$vdd_value
alter vband3 dc = $&level
let code_now = $trim_value
let level = (code_now - 2*floor(code_now/2))*$vdd_value
alter vtrim0 dc = $&level
let level = (floor(code_now/2) - 2*floor(code_now/4))*$vdd_value
alter vtrim1 dc = $&level
let level = (floor(code_now/4) - 2*floor(code_now/8))*$vdd_value
alter vtrim2 dc = $&level
let level = (floor(code_now/8) - 2*floor(code_now/16))*$vdd_value
alter vtrim3 dc = $&level
let level = floor(code_now/16)*$vdd_value
alter vtrim4 dc = $&level
tran $step_value $stop_value 0 $step_value
meas tran swing_high max v(vco_p) from=8n
meas tran swing_low min v(vco_p) from=8n
let amp_lock = (swing_high - swing_low)/2
let stress_code = floor((10 + $trim_value)*const.trip_case[1]/amp_lock - 10) + 1
let stress_code = (stress_code gt 31)*31 + (stress_code le 31)*stress_code
let stress_code = (stress_code ge 0)*stress_code
set stress_value = "$&stress_code"
let code_now = stress_code
let level = (code_now - 2*floor(code_now/2))*$vdd_value
alter vtrim0 dc = $&level
let level = (floor(code_now/2) - 2*floor(code_now/4))*$vdd_value
alter vtrim1 dc = $&level
let level = (floor(code_now/4) - 2*floor(code_now/8))*$vdd_value
alter vtrim2 dc = $&level
let level = (floor(code_now/8) - 2*floor(code_now/16))*$vdd_value
alter vtrim3 dc = $&level
let level = floor(code_now/16)*$vdd_value
alter vtrim4 dc = $&level
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
alter vband3 dc = 0
alter vctrl_set dc = 1.3
let high_step = 1/(52*5.2e9)
set high_step_value = "$&high_step"
tran $high_step_value 16n 0 $high_step_value
* Terminal pairs of the cross pair, the analog and bank varactors and the trim switches,
* whose gates sit at the rail when on.
let cross_gs = abs(v(vco_n) - v(xcore.tail))
let cross_gd = abs(v(vco_n) - v(vco_p))
let cross_ds = abs(v(vco_p) - v(xcore.tail))
let cross_gs_n = abs(v(vco_p) - v(xcore.tail))
let cross_ds_n = abs(v(vco_n) - v(xcore.tail))
meas tran stress_cross_gs max cross_gs from=10n
meas tran stress_cross_gd max cross_gd from=10n
meas tran stress_cross_ds max cross_ds from=10n
meas tran stress_cross_gs_n max cross_gs_n from=10n
meas tran stress_cross_ds_n max cross_ds_n from=10n
let varactor_high = abs(v(xcore.analog_high_p) - v(vctrl))
let varactor_low = abs(v(xcore.analog_low_p) - v(vctrl))
let varactor_bank = abs(v(xcore.bank3_p) - v(drive3))
meas tran stress_high max varactor_high from=10n
meas tran stress_low max varactor_low from=10n
meas tran stress_bank max varactor_bank from=10n
meas tran stress_swing_high max v(vco_p) from=10n
meas tran stress_swing_low min v(vco_p) from=10n
let stress_all = vector(18)
let stress_all[0] = stress_cross_gs
let stress_all[1] = stress_cross_gd
let stress_all[2] = stress_cross_ds
let stress_all[3] = stress_cross_gs_n
let stress_all[4] = stress_cross_ds_n
let stress_all[5] = stress_high
let stress_all[6] = stress_low
let stress_all[7] = stress_bank
foreach bit 0 1 2 3 4
  let switch_gs = abs(v(trim$bit) - v(xcore.tail_drain$bit))
  let switch_gd = abs(v(trim$bit) - v(xcore.tail))
  meas tran stress_gs max switch_gs from=10n
  meas tran stress_gd max switch_gd from=10n
  let slot = 8 + 2*$bit
  set slot_value = "$&slot"
  let stress_all[$slot_value] = stress_gs
  let slot = 9 + 2*$bit
  set slot_value = "$&slot"
  let stress_all[$slot_value] = stress_gd
end
let stress_cross = vector(5)
let stress_cross[0] = stress_cross_gs
let stress_cross[1] = stress_cross_gd
let stress_cross[2] = stress_cross_ds
let stress_cross[3] = stress_cross_gs_n
let stress_cross[4] = stress_cross_ds_n
let const.stress_result[0] = vecmax(stress_all)
let const.stress_result[1] = vecmax(stress_cross)
let const.stress_result[2] = 500*(stress_swing_high - stress_swing_low)
let const.stress_result[3] = $stress_value

* FIGURES
setplot const
let amp_top_mv = 1000*amp_case[0]
let trip_mv = 1000*trip_case[0]
let amp_top_margin_mv = amp_top_mv - trip_mv
let amp_top_bypass_mv = 1000*amp_case[1]
let trip_bypass_mv = 1000*trip_case[1]
let amp_top_margin_bypass_mv = amp_top_bypass_mv - trip_bypass_mv
let bypass_stress_v = stress_result[0]
let bypass_cross_stress_v = stress_result[1]
let bypass_stress_amp_mv = stress_result[2]
let bypass_stress_code = stress_result[3]
let lock_band = $lock_value
let trim_table = $trim_value

print amp_top_mv trip_mv amp_top_margin_mv
print amp_top_bypass_mv trip_bypass_mv amp_top_margin_bypass_mv
print bypass_stress_v bypass_cross_stress_v bypass_stress_amp_mv bypass_stress_code
print lock_band trim_table
.endc
.end
