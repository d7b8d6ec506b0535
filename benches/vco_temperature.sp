VCO trimmed amplitude, top-code margin and start-up margin at -40, 27 and 125 C on one trim

.include $ROOT/benches/vco_fixture.spice

* COILS ALONE
* As in vco.sp, for the start-up margin.
xcoil_alone coil_alone_p coil_alone_n coil_alone_ct coil qfix={qfix_set}
xcoil_q10 coil_q10_p coil_q10_n coil_q10_ct coil qfix=10
vcoil_alone coil_alone_ct 0 1.35
vcoil_q10 coil_q10_ct 0 1.35
itest vco_n vco_p dc 0 ac 1
itest_alone coil_alone_n coil_alone_p dc 0 ac 1
itest_q10 coil_q10_n coil_q10_p dc 0 ac 1

* TAIL OFF
stail_off dac_gate 0 tail_off 0 tail_switch
vtail_off tail_off 0 dc 0
.model tail_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13

* TEMPERATURE
* The drift is a difference between temperatures at one trim code, so the deck steps the
* temperature itself with option temp, which every later analysis uses. A reset returns to
* the corner's own temperature, so the option is set again after each one.

.control
set num_threads=1
option method=trap
option temp=27

setplot const
let amp_temp = vector(3)
let f_temp = vector(3)
let vco_temp = vector(3)
let margin_temp = vector(3)
let fres_temp = vector(3)
let gon_temp = vector(3)
let gcoil_temp = vector(3)
let top_temp = vector(3)
let trip_temp = vector(3)

op
let vdd_now = v(vdd18)
set vdd_value = "$&vdd_now"

* TRIM AT 27 C
* As the table trim of vco_amplitude.sp: band 7 at 0.9 V, scaled from the top code with the
* tail current Iu*(10 + code), and one refining run.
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

* TRIMMED AMPLITUDE
* Band 7 at 0.9 V with the code held. The amplitude is the differential peak.
set slot_value = 0
foreach temp_value -40 27 125
  option temp=$temp_value
  tran $step_value $stop_value 0 $step_value
  let vd = v(vco_p) - v(vco_n)
  meas tran diff_high max vd from=5n
  meas tran diff_low min vd from=5n
  meas tran edge_first when vd=0 rise=1 td=5n
  meas tran edge_last when vd=0 rise=21 td=5n
  meas tran supply avg i(vsense_ct) from=5n
  let const.amp_temp[$slot_value] = (diff_high - diff_low)/2
  let const.f_temp[$slot_value] = 20/(edge_last - edge_first)
  let const.vco_temp[$slot_value] = abs(supply)
  let slot_next = $slot_value + 1
  set slot_value = "$&slot_next"
end

* START-UP MARGIN
* As in vco.sp: the top code, band 15 and 0.5 V, the core and its loads against the coil's
* loss at Q = 10. The resonance also sets the step of the top-code runs.
alter vtrim0 dc = $vdd_value
alter vtrim1 dc = $vdd_value
alter vtrim2 dc = $vdd_value
alter vtrim3 dc = $vdd_value
alter vtrim4 dc = $vdd_value
alter vband3 dc = $vdd_value
alter vctrl_set dc = 0.5
set slot_value = 0
foreach temp_value -40 27 125
  option temp=$temp_value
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
  set f_res = "$&f_resonance"
  let const.gon_temp[$slot_value] = g_active_at
  let const.gcoil_temp[$slot_value] = g_q10_at
  let const.fres_temp[$slot_value] = f_resonance
  alter vtail_off dc = 1
  ac lin 121 2.5e9 5.5e9
  let g_rest = real(1/(v(vco_p) - v(vco_n))) - real(1/(v(coil_alone_p) - v(coil_alone_n)))
  meas ac g_rest_at find g_rest at=$f_res
  alter vtail_off dc = 0
  let const.margin_temp[$slot_value] = (g_rest_at - const.gon_temp[$slot_value])/(const.gcoil_temp[$slot_value] + g_rest_at)
  let slot_next = $slot_value + 1
  set slot_value = "$&slot_next"
end

* TOP CODE AGAINST THE TRIP
* As amp_top_margin of vco_amplitude.sp, with vreg at 1.35 V: band 15 at 0.5 V, top code,
* coil Q forced to 10, started from a 5 fC kick, and the trip interpolated from two codes
* either side of 0.40 V. Each step is 1/52 of the resonance period less 4%.
setplot const
let trip_amp = vector(2)
let trip_diff = vector(2)
set slot_value = 0
foreach temp_value -40 27 125
  let low_step = 1/(52*1.04*const.fres_temp[$slot_value])
  set low_step_value = "$&low_step"
  alterparam qfix_set = 10
  alterparam kick_amp = 50u
  reset
  option temp=$temp_value
  alter vctrl_set dc = 0.5
  alter vband0 dc = $vdd_value
  alter vband1 dc = $vdd_value
  alter vband2 dc = $vdd_value
  alter vband3 dc = $vdd_value
  tran $low_step_value 30n 0 $low_step_value
  meas tran swing_high max v(vco_p) from=26n to=30n
  meas tran swing_low min v(vco_p) from=26n to=30n
  let amp_top = (swing_high - swing_low)/2
  let const.top_temp[$slot_value] = amp_top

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
  option temp=$temp_value
  alter vctrl_set dc = 0.5
  alter vband0 dc = $vdd_value
  alter vband1 dc = $vdd_value
  alter vband2 dc = $vdd_value
  alter vband3 dc = $vdd_value
  foreach trip_slot 0 1
    let code_now = $trip_code_high
    if $trip_slot eq 1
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
    let const.trip_amp[$trip_slot] = (swing_high - swing_low)/2
    let const.trip_diff[$trip_slot] = detector_diff
  end
  setplot const
  let const.trip_temp[$slot_value] = trip_amp[0] + (0 - trip_diff[0])*(trip_amp[1] - trip_amp[0])/(trip_diff[1] - trip_diff[0])
  let slot_next = $slot_value + 1
  set slot_value = "$&slot_next"
end

* FIGURES
setplot const
let amp_cold_mv = 1000*amp_temp[0]
let amp_room_mv = 1000*amp_temp[1]
let amp_hot_mv = 1000*amp_temp[2]
let amp_temp_drift_pct = 100*(vecmax(amp_temp) - vecmin(amp_temp))/vecmin(amp_temp)
let f_cold_ghz = 1e-9*f_temp[0]
let f_room_ghz = 1e-9*f_temp[1]
let f_hot_ghz = 1e-9*f_temp[2]
let f_temp_drift_mhz = 1e-6*(f_temp[2] - f_temp[0])
let vco_cold_ma = 1000*vco_temp[0]
let vco_room_ma = 1000*vco_temp[1]
let vco_hot_ma = 1000*vco_temp[2]
let startup_margin_cold = margin_temp[0]
let startup_margin_room = margin_temp[1]
let startup_margin_hot = margin_temp[2]
let startup_margin_temp = vecmin(margin_temp)
let top_margin = 1000*(top_temp - trip_temp)
let amp_top_cold_mv = 1000*top_temp[0]
let amp_top_room_mv = 1000*top_temp[1]
let amp_top_hot_mv = 1000*top_temp[2]
let trip_cold_mv = 1000*trip_temp[0]
let trip_room_mv = 1000*trip_temp[1]
let trip_hot_mv = 1000*trip_temp[2]
let amp_top_margin_cold_mv = top_margin[0]
let amp_top_margin_room_mv = top_margin[1]
let amp_top_margin_hot_mv = top_margin[2]
let amp_top_margin_temp_mv = vecmin(top_margin)
let trim_room = $trim_value

print amp_cold_mv amp_room_mv amp_hot_mv amp_temp_drift_pct trim_room
print f_cold_ghz f_room_ghz f_hot_ghz f_temp_drift_mhz
print vco_cold_ma vco_room_ma vco_hot_ma
print startup_margin_cold startup_margin_room startup_margin_hot startup_margin_temp
print amp_top_cold_mv amp_top_room_mv amp_top_hot_mv
print trip_cold_mv trip_room_mv trip_hot_mv
print amp_top_margin_cold_mv amp_top_margin_room_mv amp_top_margin_hot_mv amp_top_margin_temp_mv
.endc
.end
