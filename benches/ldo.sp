* Regulator and bandgap: reference, regulation, dropout, ripple rejection, noise, quiescent current, start-up

.param vin={vdd} iload=5m vset=1.35 vbyp=0 tstart=3.07u

* SUPPLY
vsup vdd18 0 dc {vin} ac 1

* CONTROLS
* en and start rise 100 ns after time zero through 1 k, so they have real edges. start is held
* for the 192 cycles of 62.5 MHz that the sequencer waits.
ven en_src 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
ren en_src en 1k
vstart start_src 0 dc 0 pwl(0 0 100n 0 101n {vdd} {100n+tstart} {vdd} {101n+tstart} 0)
rstart start_src start 1k
vbypass bypass_src 0 dc {vbyp}
rbypass bypass_src bypass 1k

* DEVICES UNDER TEST
xbg vbg en vdd18 0 bandgap
xldo vreg vbg en start bypass vdd18 0 ldo vnom={vset}
cw_vbg vbg 0 50f  $ wire to the charge pump

* LOAD
* The oscillator core and the CML divider draw their tail currents from vreg, so the load is a
* kit NMOS mirror fed from its own rail.
vload_rail load_rail 0 1.8
iload_ref load_rail load_gate {iload/10}
xload_ref load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xload vload_d load_gate 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=129 ps=129
vload_meas vreg vload_d 0

.control
set noaskquit

* REFERENCE AT THE CORNER RAIL
op
let vbg_v = v(vbg)
let vreg_rail_v = v(vreg)
print vbg_v vreg_rail_v
let vrail = v(vdd18)
set vrail = "$&vrail"

* REGULATION AT 1.8 V IN
alterparam vin=1.8
reset
op
let vreg_v = v(vreg)
let iload_ma = i(vload_meas)*1e3
let ignd_ua = (-i(vsup) - i(vload_meas))*1e6
print vreg_v iload_ma ignd_ua
alterparam iload=0
reset
op
let iq_ua = -i(vsup)*1e6
print iq_ua
let vreg_0 = v(vreg)
set vreg_0 = "$&vreg_0"
alterparam iload=8m
reset
op
let load_reg_mv = ($vreg_0 - v(vreg))*1e3
print load_reg_mv

* DROPOUT AT 6 MA
alterparam iload=6m
reset
dc vsup 1.8 1.3 -0.002
let vreg_18 = v(vreg)[0]
let vreg_low = 0.99*vreg_18
meas dc vin_drop when v(vreg)=$&vreg_low
let dropout_v = vin_drop - vreg_low
print dropout_v

* RIPPLE REJECTION AT 1.69 V IN, VREG AT ITS UPPER LIMIT
* The feedback tap is set so that vreg sits at 1.40 V at this corner, then the 1 MHz
* rejection is read from a small-signal run.
alterparam iload=5m
alterparam vin=1.69
alterparam vset=1.40
reset
op
let vset_new = 1.40*1.40/v(vreg)
alterparam vset=$&vset_new
reset
op
let vreg_psrr_v = v(vreg)
print vreg_psrr_v
ac dec 10 100k 10meg
meas ac ripple_db find vdb(vreg) at=1meg
let psrr_1mhz_db = -ripple_db
print psrr_1mhz_db

* RIPPLE REJECTION AT THE CORNER RAIL
* The same 1 MHz figure at the corner's own rail with vreg at its nominal setting, which is
* where the loop runs.
alterparam vin=$vrail
alterparam vset=1.35
reset
op
ac dec 10 100k 10meg
meas ac ripple_rail_db find vdb(vreg) at=1meg
let psrr_rail_1mhz_db = -ripple_rail_db
print psrr_rail_1mhz_db

* NOISE AT THE CORNER RAIL
alterparam vin=$vrail
alterparam vset=1.35
reset
noise v(vreg) vsup dec 10 10k 10meg
setplot previous
let noise_100khz_nv = onoise_spectrum[10]*1e9
let noise_1mhz_nv = onoise_spectrum[20]*1e9
print noise_100khz_nv noise_1mhz_nv

* START-UP
* en rises at 100 ns with start held high, and the settling time counts from there to the
* last moment vreg is more than 1% from its steady value with start low.
alterparam iload=4.9m
reset
op
let vreg_final = v(vreg)
set vreg_final = "$&vreg_final"
tran 2n 8u
let band = abs(v(vreg) - $vreg_final) - 0.01*$vreg_final
* At ss and -40 C vreg can still be outside its band at the end of the run. The settling time
* is then left out, and the start-up rows of the startup bench carry the miss.
let t_settle = -1
meas tran t_settle when band=0 cross=last
meas tran vreg_pre find v(vreg) at=3.16u
meas tran vreg_hi max v(vreg) from=3.17u to=8u
meas tran vreg_lo min v(vreg) from=3.17u to=8u
let step_up = vreg_hi - vreg_pre
let step_down = vreg_pre - vreg_lo
let vreg_step_mv = step_down*1e3
if step_up > step_down
  let vreg_step_mv = step_up*1e3
end
print vreg_step_mv
if t_settle > 0
  let vreg_settle_us = (t_settle - 100n)*1e6
  print vreg_settle_us
else
  echo "vreg not settled within the run"
end

* BYPASS
alterparam vin=$vrail
alterparam vbyp=$vrail
reset
op
let vreg_bypass_v = v(vreg)
print vreg_bypass_v
.endc

.end
