VCO core, coil, bank drivers and tail bias with the divider, buffer and detector loads

.param qfix_set=0 kick_amp=5m

* SUPPLIES
* vreg is held at its nominal 1.35 V, and the bank drivers get their own copy of the
* rail so that its pushing can be stepped alone.
vdd18 vdd18 0 {vdd}
vdd18_bank vdd18_bank 0 {vdd}
vreg vreg 0 1.35
vsense_ct vreg coil_ct 0

* CONTROL VOLTAGE
* A 1 Mohm pump stand-in charges the real loop filter, so vctrl is a DC level with
* the filter's impedance at the tank frequency.
vctrl_set vctrl_src 0 0.9
rpump vctrl_src vctrl 1meg
xfilter vctrl 0 loop_filter

* LOGIC INPUTS
ven en 0 {vdd}
vstart start 0 0
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 {vdd}
vband3 band3 0 0
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim4 trim4 0 {vdd}

* OSCILLATOR
xbandgap vbg en vdd18 0 bandgap
xbias iref_tail iref_string en vdd18 0 beta_bias
xcoil vco_p vco_n coil_ct coil qfix={qfix_set}
xcore vco_p vco_n coil_ct vctrl drive0 drive1 drive2 drive3 trim0 trim1 trim2 trim3 trim4 iref_tail iref_string start vdd18 0 vco_core
xbank band0 band1 band2 band3 drive0 drive1 drive2 drive3 vbank start vdd18_bank 0 bank_driver

* LOADS
xdivider vco_p vco_n i_p i_n q_p q_n vreg 0 cml_div2
xbuffer vco_p vco_n clk_out_p clk_out_n start vdd18 0 cml_buffer
xretimer clk_out_p clk_out_n vdd18 0 retimer_load
xdetector vco_p vco_n vpeak vthresh vbg vreg vdd18 0 peak_detector
xcomparator vpeak vthresh amp_low vdd18 0 amp_comparator
.include $ROOT/benches/retimer_load.spice

* WIRE LOADS
cw_vco_p vco_p 0 6f      $ wire, tank to divider, buffer and detector
cw_vco_n vco_n 0 6f      $ wire
cw_vctrl vctrl 0 8f      $ wire
cw_iref iref_tail 0 10f  $ wire
cw_vbg vbg 0 15f         $ wire
cw_string iref_string 0 10f  $ wire

* START
* A short current pulse into one side starts the tank.
ikick vco_p 0 pulse(0 {kick_amp} 0.1n 20p 20p 0.1n 1)

.control
set num_threads=1
option method=trap

setplot const
let single = vector(8)

* START-UP GM
* Operating point at the top trim code, tank balanced.
op
let vdd_now = v(vdd18)
set vdd_value = "$&vdd_now"
let const.single[0] = 1000*@m.xcore.xcross_p.msky130_fd_pr__nfet_01v8_lvt[gm]
let const.single[6] = 1000*i(vsense_ct)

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
let stop_time = 5.5e-9 + 21/(0.93*3.8e9)
set step_value = "$&step_time"
set stop_value = "$&stop_time"
tran $step_value $stop_value 0 $step_value
let vd = v(vco_p) - v(vco_n)
meas tran edge_first when vd=0 rise=1 td=5n
meas tran edge_last when vd=0 rise=21 td=5n
meas tran swing_high max v(vco_p) from=5n
meas tran swing_low min v(vco_p) from=5n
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
    meas tran swing_high max v(vco_p) from=5n
    meas tran swing_low min v(vco_p) from=5n
    let amp_now = (swing_high - swing_low)/2
    let trim_op = floor((10 + $trim_value)*0.45/amp_now - 10 + 0.5)
    set trim_value = "$&trim_op"
  end
end

* BAND TABLE
* Every band at 0.9, 0.5 and 1.3 V. The step is 1/52 of the previous band's period
* less 4%, so every run keeps at least 50 steps a cycle, and the frequency is counted
* over 20 cycles from 5 ns.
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
  let stop_time = 5.5e-9 + 21/(0.93*$f_prev)
  let const.step_band[$code] = step_time
  let const.stop_band[$code] = stop_time
  set step_value = "$&step_time"
  set stop_value = "$&stop_time"
  foreach vctrl_value 0.9 0.5 1.3
    alter vctrl_set dc = $vctrl_value
    tran $step_value $stop_value 0 $step_value
    let vd = v(vco_p) - v(vco_n)
    meas tran edge_first when vd=0 rise=1 td=5n
    meas tran edge_last when vd=0 rise=21 td=5n
    meas tran supply avg i(vsense_ct) from=5n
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
  meas tran edge_first when vd=0 rise=1 td=5n
  meas tran edge_last when vd=0 rise=21 td=5n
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
meas tran edge_first when vd=0 rise=1 td=5n
meas tran edge_last when vd=0 rise=21 td=5n
let const.single[2] = 20/(edge_last - edge_first)
alter vreg dc = 1.35

let level = $vdd_value + 0.05
alter vdd18_bank dc = $&level
tran $step_value $stop_value 0 $step_value
let vd = v(vco_p) - v(vco_n)
meas tran edge_first when vd=0 rise=1 td=5n
meas tran edge_last when vd=0 rise=21 td=5n
let const.single[3] = 20/(edge_last - edge_first)
alter vdd18_bank dc = $vdd_value

* TOP CODE AGAINST THE TRIP
* Band 15 at 0.5 V (most capacitance), top trim code, coil Q forced to 10, started
* from a 5 fC kick. The trip is then found from two runs at codes placed either side
* of 0.40 V, interpolating the detector's vpeak - vthresh to zero. This is done with
* vreg at its nominal 1.35 V and again at the rail, as in bypass.
setplot const
let low_step = 1/(52*1.04*fmin_band[15])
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
let high_step = 1/(52*1.04*const.fmax_band[0])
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
let startup_gm_ms = single[0]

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
print push_vreg_mhz_v push_bank_mhz_v startup_gm_ms
print amp_top_mv trip_mv amp_top_margin_mv tail_top_ma tail_bottom_ma
print amp_top_bypass_mv trip_bypass_mv amp_top_margin_bypass_mv
print bypass_stress_v bypass_cross_stress_v bypass_stress_amp_mv bypass_stress_code
print lock_band trim_table vco_ma f_search_shift_mhz
print f09_b00_ghz f09_b01_ghz f09_b02_ghz f09_b03_ghz f09_b04_ghz f09_b05_ghz f09_b06_ghz f09_b07_ghz
print f09_b08_ghz f09_b09_ghz f09_b10_ghz f09_b11_ghz f09_b12_ghz f09_b13_ghz f09_b14_ghz f09_b15_ghz
print f05_b00_ghz f05_b01_ghz f05_b02_ghz f05_b03_ghz f05_b04_ghz f05_b05_ghz f05_b06_ghz f05_b07_ghz
print f05_b08_ghz f05_b09_ghz f05_b10_ghz f05_b11_ghz f05_b12_ghz f05_b13_ghz f05_b14_ghz f05_b15_ghz
print f13_b00_ghz f13_b01_ghz f13_b02_ghz f13_b03_ghz f13_b04_ghz f13_b05_ghz f13_b06_ghz f13_b07_ghz
print f13_b08_ghz f13_b09_ghz f13_b10_ghz f13_b11_ghz f13_b12_ghz f13_b13_ghz f13_b14_ghz f13_b15_ghz
.endc
.end
