Phase detector and charge pump static phase error

.include $ROOT/benches/crystal_buffer.spice

.param dt=0 tper={1/fref} tfirst=2.5n dvdd=0
.param vctrl=0.9  $ the mid-range default, the row sets its own
.options method=trap reltol=1e-4

* SUPPLY AND CONTROLS
* the drivers have their own source, so i(vsupply) is the phase detector and pump alone
vsupply vdd18 0 {vdd+dvdd}
vdriver vdrv 0 {vdd}
vbgsrc bgsrc 0 1.2
rbg bgsrc vbg 10k  $ bandgap output resistance
cbg vbg 0 1p
ven en 0 {vdd}
vpreset preset 0 0
vperiod period 0 {tper}  $ hands the timing to the control section
vfirst first 0 {tfirst}

* REFERENCE AND FEEDBACK EDGES
* fb is the same edge shifted by dt, through an identical driver
vrefsrc refsrc 0 pulse({vdd} 0 {tfirst} 200p 200p {tper/2-200p} {tper})
vfbsrc fbsrc 0 pulse({vdd} 0 {tfirst+dt} 200p 200p {tper/2-200p} {tper})
xrefdrv refsrc ref vdrv 0 crystal_buffer
xfbdrv fbsrc fb vdrv 0 crystal_buffer

* DEVICE UNDER TEST
xpfd ref fb up up_b dn dn_b vdd18 0 pfd
xpump up up_b dn dn_b vctrl vbg preset en vdd18 0 charge_pump
xfilter vctrl 0 loop_filter
vmeas vctrl 0 {vctrl}

* both flip-flops start cleared
.ic v(xpfd.y_up)={vdd} v(xpfd.y_dn)={vdd}

.control
set num_threads=1

* LEAKAGE
* both outputs low and no edge, with a current tolerance far below the pA leak
option abstol=1e-14
tran 10p 20p
meas tran ileak find i(vmeas) at=0
let leak_na = abs(ileak)*1e9
print leak_na

* TIMES
* the second reference edge comes at tcycle, and one whole period is integrated around it
meas tran tperiod find v(period) at=0
meas tran tfirst find v(first) at=0
let tcycle = tfirst + tperiod
let tstop = tcycle + tperiod - 2e-9
set tstop = "$&tstop"
let tmax = tperiod/200
set tmax = "$&tmax"
let tup1 = tcycle+0.8e-9
set tup1 = "$&tup1"
let tup2 = tcycle+1.8e-9
set tup2 = "$&tup2"
let tdn1 = tcycle-1.2e-9
set tdn1 = "$&tdn1"
let tdn2 = tcycle-0.2e-9
set tdn2 = "$&tdn2"
let qfrom = tcycle-tfirst
set qfrom = "$&qfrom"
let qto = qfrom+tperiod
set qto = "$&qto"

* PUMP CURRENTS
* fb 2 ns late leaves up alone on, fb 2 ns early leaves dn alone on
alterparam dt=2n
reset
tran 10p $tstop 0 $tmax
meas tran iup avg i(vmeas) from=$tup1 to=$tup2
set iup = "$&iup"
alterparam dt=-2n
reset
tran 10p $tstop 0 $tmax
meas tran idn avg i(vmeas) from=$tdn1 to=$tdn2
let up_ua = $iup*1e6
let dn_ua = -idn*1e6
let mismatch_pct = 200*abs(up_ua-dn_ua)/(up_ua+dn_ua)
print up_ua dn_ua mismatch_pct
set icp = "$&up_ua"

* NULL OFFSET
* the net charge of one reference cycle at dt = 0 gives a first estimate, then a line through
* two points 30 ps apart around it finds the zero, well clear of the time-step noise of about 0.1 fC
alterparam dt=0
reset
tran 10p $tstop 0 $tmax
meas tran vsup find v(vdd18) at=1n
let half = vsup/2
meas tran wup trig v(up) val=$&half td=$qfrom rise=1 targ v(up) val=$&half td=$qfrom fall=1
meas tran wdn trig v(dn) val=$&half td=$qfrom rise=1 targ v(dn) val=$&half td=$qfrom fall=1
let reset_ps = 1e12*min(wup, wdn)
print reset_ps
meas tran isupply avg i(vsupply) from=$qfrom to=$qto
let supply_ua = -isupply*1e6
print supply_ua
meas tran q0 integ i(vmeas) from=$qfrom to=$qto
let dta = -q0/(($icp)*1e-6) - 15e-12
let dtb = dta + 30e-12
set dta = "$&dta"
set dtb = "$&dtb"

alterparam dt=$dta
reset
tran 10p $tstop 0 $tmax
meas tran qa integ i(vmeas) from=$qfrom to=$qto
set qa = "$&qa"

alterparam dt=$dtb
reset
tran 10p $tstop 0 $tmax
meas tran qb integ i(vmeas) from=$qfrom to=$qto
let dtnull = ($dta) - ($qa)*30e-12/(qb - ($qa))
let null_offset_ps = dtnull*1e12
let static_error_ps = abs(null_offset_ps)
print null_offset_ps static_error_ps
set dtnull = "$&dtnull"

* SUPPLY STEP AT THE TOP OF THE CONTROL RANGE
* Only at vctrl = 1.3 V, where the up source has least headroom. The charge at the null is taken
* again with vdd18 at its value and 20 mV higher, both with steps of at most tper/8000. The shift
* is well under 1 ps, and at tper/2000 the step noise still moved it by up to 35 fs/mV at ff.
* The line of the null search converts the charge into time.
meas tran vc find v(vctrl) at=1n
if vc > 1.25
  let slope = (qb - ($qa))/30e-12
  set slope = "$&slope"
  let tfine = $tmax/40
  set tfine = "$&tfine"
  alterparam dt=$dtnull
  reset
  tran 10p $tstop 0 $tfine
  meas tran qn integ i(vmeas) from=$qfrom to=$qto
  set qn = "$&qn"
  alterparam dvdd=0.02
  reset
  tran 10p $tstop 0 $tfine
  meas tran qs integ i(vmeas) from=$qfrom to=$qto
  let offset_sens_fs_mv = -(qs - ($qn))/($slope)*1e15/20
  print offset_sens_fs_mv
end
rusage time

.endc
.end
