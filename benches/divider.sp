Feedback divider chain: division, retime margins and supply sensitivity of fb at the phase detector

.include $ROOT/benches/crystal_buffer.spice

.param vreg0 = 1.35
.param amp = 0.45
.param fvco = {32*fref}
.param dv18 = 0.02
.param dvreg = 0.02
.param t18 = 76n
.param treg = 92n

* SUPPLIES
* Both rails ramp up from zero together, and each takes a 20 mV step later in the run.
vdd18 vdd18 0 pwl(0 0 1n {vdd} {t18} {vdd} {t18+100p} {vdd+dv18})
vclean vclean 0 pwl(0 0 1n {vdd})
vreg vreg 0 pwl(0 0 1n {vreg0} {treg} {vreg0} {treg+100p} {vreg0+dvreg})
vdiv vreg vreg_div 0

* OSCILLATOR
* Each side of the tank is a sine about vreg behind 200 ohm, half the tank's parallel resistance.
vop vco_p_src vreg sin(0 {amp} {fvco})
von vco_n_src vreg sin(0 {-amp} {fvco})
rop vco_p_src vco_p 200
ron vco_n_src vco_n 200

* DIVIDER CHAIN
xdiv2 vco_p vco_n i_p i_n q_p q_n vreg_div 0 cml_div2
xtocmos i_p i_n clk2g vdd18 0 cml_to_cmos
xtspc1 clk2g c1g vdd18 0 tspc_div2
xtspc2 c1g c500 vdd18 0 tspc_div2
xdiv4 c500 div4 rst_b vdd18 0 cmos_div4
xretime div4 c500 c1g q_p q_n fb vreg vdd18 0 fb_retime

* TOP-LEVEL WIRES
cw_vco_p vco_p 0 6f
cw_vco_n vco_n 0 6f
cw_q_p q_p 0 3f
cw_q_n q_n 0 3f
cw_clk2g clk2g 0 3f
cw_fb fb 0 10f
cw_ref ref 0 10f

* RESET
vrst rst_drive 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xrst rst_drive 0 0 vdd18 vdd18 rst_b sky130_fd_sc_hd__inv_2

* REFERENCE AND PHASE DETECTOR
vref ref_src 0 pulse(0 {vdd} 3n 200p 200p {0.5/fref-200p} {1/fref})
xxtal ref_src ref vclean 0 crystal_buffer
xpfd ref fb up up_b dn dn_b vdd18 0 pfd

.tran {0.02/fvco} 110n

.control
set num_threads=1
run
rusage totcputime

* LEVELS
meas tran vdd_low find v(vdd18) at=70n
meas tran vdd_high find v(vdd18) at=90n
meas tran vreg_low find v(vreg) at=70n
let th18 = vdd_low/2
let th18s = vdd_high/2
let threg = vreg_low/2
let tref1 = -1
let tref2 = -1
meas tran tref1 when v(xpfd.ref_in)=$&th18 rise=2
meas tran tref2 when v(xpfd.ref_in)=$&th18 rise=3
let tvco = (tref2 - tref1)/32

* DIVISION
* A failed measure keeps its old value, so each time is cleared to -1 first and a time still
* negative afterwards fails the count.
let ok = 1
if tref1 < 0 or tref2 < 0
  let ok = 0
end
let k = 1
let tprev = -1
meas tran tprev when v(xpfd.fb_in)=$&th18 rise=1 td=15n
if tprev < 0
  let ok = 0
end
repeat 10
  let k = k + 1
  let tnext = -1
  meas tran tnext when v(xpfd.fb_in)=$&th18 rise=$&k td=15n
  if tnext < 0
    let ok = 0
  end
  let period = tnext - tprev
  if abs(period - 32*tvco) > 0.5*tvco
    let ok = 0
  end
  let tprev = tnext
end
let count_ok = ok
print count_ok

* FB LESS REF AT THE PHASE DETECTOR
let fb_a = -1
let fb_b = -1
let fb_c = -1
let fb_d = -1
meas tran fb_a when v(xpfd.fb_in)=$&th18 rise=1 td=60n
meas tran fb_b when v(xpfd.fb_in)=$&th18 rise=1 td=68n
meas tran fb_c when v(xpfd.fb_in)=$&th18s rise=1 td=84n
meas tran fb_d when v(xpfd.fb_in)=$&th18s rise=1 td=100n
let from_a = fb_a - 4n
let from_b = fb_b - 4n
let from_c = fb_c - 4n
let from_d = fb_d - 4n
let skew_a = -1
let skew_b = -1
let skew_c = -1
let skew_d = -1
meas tran skew_a trig v(xpfd.ref_in) val=$&th18 rise=1 td=$&from_a targ v(xpfd.fb_in) val=$&th18 rise=1 td=60n
meas tran skew_b trig v(xpfd.ref_in) val=$&th18 rise=1 td=$&from_b targ v(xpfd.fb_in) val=$&th18 rise=1 td=68n
meas tran skew_c trig v(xpfd.ref_in) val=$&th18s rise=1 td=$&from_c targ v(xpfd.fb_in) val=$&th18s rise=1 td=84n
meas tran skew_d trig v(xpfd.ref_in) val=$&th18s rise=1 td=$&from_d targ v(xpfd.fb_in) val=$&th18s rise=1 td=100n
* The start-up bias drift over one fb period is taken out of each step.
if fb_a > 0 and fb_b > 0 and fb_c > 0 and fb_d > 0 and skew_a > -0.5 and skew_b > -0.5 and skew_c > -0.5 and skew_d > -0.5
  let drift = skew_b - skew_a
  let fb_sens_vdd18_fs_mv = abs(skew_c - skew_b - 2*drift)/0.02*1e12
  let fb_sens_vreg_fs_mv = abs(skew_d - skew_c - 2*drift)/0.02*1e12
  print fb_sens_vdd18_fs_mv
  print fb_sens_vreg_fs_mv
else
  echo "fb less ref: an edge is missing, so the supply sensitivities are not printed"
end

* DIVIDER DELAY
* Read as the loop model reads it: the rising oscillator edge before the CML /2 edge before the
* rising q3 that launches fb at 60 ns.
let fb_out = -1
let q3_up = -1
let q_up = -1
let vco_up = -1
meas tran fb_out when v(fb)=$&th18 rise=1 td=60n
let from_q3 = fb_out - 2n
meas tran q3_up when v(xretime.q3)=$&threg rise=1 td=$&from_q3
let q_diff = v(q_p) - v(q_n)
let vco_diff = v(vco_p) - v(vco_n)
let from_q = q3_up - 2*tvco
meas tran q_up when q_diff=0 rise=1 td=$&from_q
let from_vco = q_up - tvco
meas tran vco_up when vco_diff=0 rise=1 td=$&from_vco
if fb_out > 0 and q3_up > 0 and q_up > 0 and vco_up > 0
  let div_delay_ps = (fb_out - vco_up)*1e12
  print div_delay_ps
else
  echo "divider delay: an edge is missing"
end

* CLOCK DUTY
let ck_r1 = -1
let ck_high = -1
let ck_period = -1
meas tran ck_r1 when v(clk2g)=$&th18 rise=1 td=60n
meas tran ck_high trig v(clk2g) val=$&th18 rise=1 td=60n targ v(clk2g) val=$&th18 fall=1 td=$&ck_r1
meas tran ck_period trig v(clk2g) val=$&th18 rise=1 td=60n targ v(clk2g) val=$&th18 rise=2 td=60n
if ck_r1 > 0 and ck_high > 0 and ck_period > 0
  let clk2g_duty_pct = 100*ck_high/ck_period
  print clk2g_duty_pct
else
  echo "clk2g: no clock edge"
end

* DIVIDER CURRENT
meas tran idiv avg i(vdiv) from=60n to=76n
let div_ma = idiv*1e3
print div_ma

* RETIME WINDOWS
* setupN is the time from a data edge at flop N to the clock edge that takes it, holdN the time
* from the clock edge before to the data edge, both on the flop's own buffered clock.
let setup1_ps = 1e6
let hold1_ps = 1e6
let setup2_ps = 1e6
let hold2_ps = 1e6
let setup3_ps = 1e6
let hold3_ps = 1e6
let found = 1
foreach edge rise fall
  let d1 = -1
  let d2 = -1
  let d3 = -1
  let c1n = -1
  let c1p = -1
  let c2n = -1
  let c2p = -1
  let c3n = -1
  let c3p = -1
  meas tran d1 when v(div4)=$&th18 $edge=1 td=60n
  meas tran d2 when v(xretime.q1)=$&th18 $edge=1 td=60n
  meas tran d3 when v(xretime.d3)=$&threg $edge=1 td=60n
  let p1 = d1 - 2n
  let p2 = d2 - 1n
  let p3 = d3 - 0.5n
  meas tran c1n when v(xretime.xff1.ckd)=$&th18 rise=1 td=$&d1
  meas tran c1p when v(xretime.xff1.ckd)=$&th18 rise=1 td=$&p1
  meas tran c2n when v(xretime.xff2.ckd)=$&th18 rise=1 td=$&d2
  meas tran c2p when v(xretime.xff2.ckd)=$&th18 rise=1 td=$&p2
  meas tran c3n when v(xretime.xff3.ckd)=$&threg rise=1 td=$&d3
  meas tran c3p when v(xretime.xff3.ckd)=$&threg rise=1 td=$&p3
  if d1 < 0 or d2 < 0 or d3 < 0 or c1n < 0 or c1p < 0 or c2n < 0 or c2p < 0 or c3n < 0 or c3p < 0
    let found = 0
  end
  let w = (c1n - d1)*1e12
  if w < setup1_ps
    let setup1_ps = w
  end
  let w = (d1 - c1p)*1e12
  if w < hold1_ps
    let hold1_ps = w
  end
  let w = (c2n - d2)*1e12
  if w < setup2_ps
    let setup2_ps = w
  end
  let w = (d2 - c2p)*1e12
  if w < hold2_ps
    let hold2_ps = w
  end
  let w = (c3n - d3)*1e12
  if w < setup3_ps
    let setup3_ps = w
  end
  let w = (d3 - c3p)*1e12
  if w < hold3_ps
    let hold3_ps = w
  end
end
if found > 0
  print setup1_ps
  print hold1_ps
  print setup2_ps
  print hold2_ps
  print setup3_ps
  print hold3_ps
else
  echo "retime windows: an edge is missing"
end
.endc

.end
