Drawn VCO core with the coil's pi model, its bias, bank drivers and the divider, buffer and detector loads

.include $ROOT/benches/vco_fixture.spice

* FIXTURE BLOCKS
* Only the core is a cell of this configuration, so the blocks around it come from their schematics.
.include $ROOT/circuits/bandgap.spice
.include $ROOT/circuits/beta_bias.spice
.include $ROOT/circuits/coil.spice
.include $ROOT/circuits/vco_bias.spice
.include $ROOT/circuits/bank_driver.spice
.include $ROOT/circuits/loop_filter.spice
.include $ROOT/circuits/cml_div2.spice
.include $ROOT/circuits/cml_buffer.spice
.include $ROOT/circuits/peak_detector.spice
.include $ROOT/circuits/amp_comparator.spice

.control
set num_threads=1
option method=trap

* TRIM
* As in the vco bench: the trim code that gives about 0.45 V at band 7 and 0.9 V, from the
* top code's amplitude scaled with the tail current Iu*(10 + code), then refined once.
op
let vdd_now = v(vdd18)
set vdd_value = "$&vdd_now"
let step_time = 1/(52*4.8e9)
let stop_time = 4.0e-9 + 21/(0.93*3.8e9)
set step_value = "$&step_time"
set stop_value = "$&stop_time"
tran $step_value $stop_value 0 $step_value
meas tran swing_high max v(vco_p) from=3.5n
meas tran swing_low min v(vco_p) from=3.5n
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

* TOP OF THE RANGE
* Band 0 and 1.3 V, the least capacitance, counted over 20 cycles from 3.5 ns.
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
alter vband3 dc = 0
alter vctrl_set dc = 1.3
let step_time = 1/(52*1.04*5.0e9)
let stop_time = 4.0e-9 + 21/(0.93*3.8e9)
set step_value = "$&step_time"
set stop_value = "$&stop_time"
tran $step_value $stop_value 0 $step_value
let vd = v(vco_p) - v(vco_n)
meas tran edge_first when vd=0 rise=1 td=3.5n
meas tran edge_last when vd=0 rise=21 td=3.5n
meas tran swing_high max v(vco_p) from=3.5n
meas tran swing_low min v(vco_p) from=3.5n
let f_high_ghz = 1e-9*20/(edge_last - edge_first)
let amp_high_mv = 1000*(swing_high - swing_low)/2
let trim_code = $trim_value
print f_high_ghz amp_high_mv trim_code
.endc
.end
