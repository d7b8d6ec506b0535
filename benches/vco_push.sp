Bank-rail pushing alone: the tuning deck's trim and lock band, then its push_bank step

.include $ROOT/benches/vco_fixture.spice

* WHY A DECK OF ITS OWN
* The crossing row push_bank_fast_hot_low needs push_bank only. The tuning deck (vco.sp) finds
* it after 58 transients, the whole band table among them; this deck takes the same trim code
* and lock band in 7 to 8 transients and then makes the same two pushing runs.

.control
set num_threads=1
option method=trap

op
let vdd_now = v(vdd18)
set vdd_value = "$&vdd_now"

* TRIM FOR THE TABLE
* As in vco.sp: band 7 at the top code, the amplitude scaled with the tail current
* Iu*(10 + code) to a first code, and one run there refines it.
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

* LOCK BAND
* The band whose 0.9 V frequency is nearest 4.0 GHz, as in vco.sp. The frequency falls as the
* band code grows, so a binary search keeps the highest code at or above 4.0 GHz; the nearer
* of it and the next code is the lock band. Each search run takes the trim runs' step, at
* least 52 steps a cycle up to 4.8 GHz. A code never run holds -1.
setplot const
let fmid_band = vector(16)
let fmid_band = fmid_band*0 - 1
set code_value = 0
foreach bit 8 4 2 1 0
  if $bit eq 0
    * the next code after the search, unless it is past the top or already run
    let code_now = $code_value + 1
    if code_now gt 15
      let code_now = $code_value
    end
  else
    let code_now = $code_value + $bit
  end
  set trial_value = "$&code_now"
  if const.fmid_band[$trial_value] lt 0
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
    meas tran edge_first when vd=0 rise=1 td=3.5n
    meas tran edge_last when vd=0 rise=21 td=3.5n
    let const.fmid_band[$trial_value] = 20/(edge_last - edge_first)
  end
  if $bit gt 0
    if const.fmid_band[$trial_value] ge 4.0e9
      set code_value = $trial_value
    end
  end
end
* band 0 when even band 1 is below 4.0 GHz: the search has then run bands 8, 4, 2, 1 and 1
setplot const
if fmid_band[0] lt 0
  let level = 0
  alter vband0 dc = $&level
  alter vband1 dc = $&level
  alter vband2 dc = $&level
  alter vband3 dc = $&level
  tran $step_value $stop_value 0 $step_value
  let vd = v(vco_p) - v(vco_n)
  meas tran edge_first when vd=0 rise=1 td=3.5n
  meas tran edge_last when vd=0 rise=21 td=3.5n
  let const.fmid_band[0] = 20/(edge_last - edge_first)
end
setplot const
let lock = $code_value
let distance_kept = abs(fmid_band[lock] - 4.0e9)
let next = lock + 1
if next le 15
  if fmid_band[next] gt 0
    if abs(fmid_band[next] - 4.0e9) lt distance_kept
      let lock = next
    end
  end
end
if fmid_band[lock] lt 0
  echo "no frequency for the lock band"
  quit 1
end
set lock_value = "$&lock"
let level = (lock - 2*floor(lock/2))*$vdd_value
alter vband0 dc = $&level
let level = (floor(lock/2) - 2*floor(lock/4))*$vdd_value
alter vband1 dc = $&level
let level = (floor(lock/4) - 2*floor(lock/8))*$vdd_value
alter vband2 dc = $&level
let level = floor(lock/8)*$vdd_value
alter vband3 dc = $&level

* PUSHING
* The lock band at 0.9 V, then with the bank drivers' rail 50 mV higher, both with one step: 1/52
* of a period 4% above the band's own frequency and 2% more, near the step that vco.sp takes
* from the band below. The two runs share their step, so the step's own error cancels.
setplot const
let pushing = vector(2)
let f_bound = 1.02*fmid_band[lock]
let step_time = 1/(52*1.04*f_bound)
let stop_time = 4.0e-9 + 21/(0.93*f_bound)
set step_value = "$&step_time"
set stop_value = "$&stop_time"
alter vctrl_set dc = 0.9
tran $step_value $stop_value 0 $step_value
let vd = v(vco_p) - v(vco_n)
meas tran edge_first when vd=0 rise=1 td=3.5n
meas tran edge_last when vd=0 rise=21 td=3.5n
let const.pushing[0] = 20/(edge_last - edge_first)

let level = $vdd_value + 0.05
alter vdd18_bank dc = $&level
tran $step_value $stop_value 0 $step_value
let vd = v(vco_p) - v(vco_n)
meas tran edge_first when vd=0 rise=1 td=3.5n
meas tran edge_last when vd=0 rise=21 td=3.5n
let const.pushing[1] = 20/(edge_last - edge_first)
alter vdd18_bank dc = $vdd_value

* FIGURES
setplot const
let push_bank_mhz_v = 1e-6*abs(pushing[1] - pushing[0])/0.05
let lock_band = $lock_value
let trim_table = $trim_value
let f_lock_ghz = 1e-9*pushing[0]
print push_bank_mhz_v lock_band trim_table f_lock_ghz
.endc
.end
