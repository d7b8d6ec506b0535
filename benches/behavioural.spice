* BEHAVIOURAL STAND-INS
* Used only while the loop is brought up, one block at a time; never in circuits/.
* Each keeps the ports of its circuit and the name NAME_beh.

* REFERENCES AND REGULATOR
.subckt bandgap_beh vbg en vdd18 vss
bvbg vbg vss v = 1.2*(v(en,vss) > 0.9 ? 1 : 0)
.ends bandgap_beh

.subckt beta_bias_beh iref_tail en vdd18 vss
iref vdd18 iref_tail dc 20u
.ends beta_bias_beh

.subckt ldo_beh vreg vbg en start bypass vdd18 vss
bvreg vout vss v = 1.125*v(vbg,vss)
rout vout vreg 0.5
creg vreg vss 200p
.ends ldo_beh

* PHASE DETECTOR AND PUMP
* Tristate PFD from two XSPICE flip-flops; the reset delay is the flip-flop's own 200 ps.
.subckt pfd_beh ref fb up up_b dn dn_b vdd18 vss
aref [ref fb] [dref dfb] adc_pfd
aup dhigh dref dnul drst dup dup_b dff_pfd
adn dhigh dfb dnul drst ddn ddn_b dff_pfd
arst [dup ddn] drst and_pfd
ahigh dhigh high_pfd
anul dnul low_pfd
aout [dup dup_b ddn ddn_b] [up up_b dn dn_b] dac_pfd
.model adc_pfd adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dac_pfd dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model dff_pfd d_dff(clk_delay=20p set_delay=20p reset_delay=200p rise_delay=10p fall_delay=10p)
.model and_pfd d_and(rise_delay=10p fall_delay=10p)
.model high_pfd d_pullup
.model low_pfd d_pulldown
.ends pfd_beh

.subckt charge_pump_beh up up_b dn dn_b vctrl vbg preset en vdd18 vss
bpump vss vctrl i = (v(en,vss) > 0.9 ? 1 : 0)*80u*((v(up,vss) > 0.9 ? 1 : 0) - (v(dn,vss) > 0.9 ? 1 : 0))
spreset vctrl vpreset preset vss sw_preset
vpreset vpreset vss 0.9
.model sw_preset sw(vt=0.9 vh=0.05 ron=1k roff=1e12)
.ends charge_pump_beh

.subckt loop_filter_beh vctrl vss
r1 vctrl zero 50k
c1 zero vss 7p
c2 vctrl vss 0.29p
.ends loop_filter_beh

* OSCILLATOR
* Phase integrator: the node cycles counts oscillator cycles. Band steps 1.2% per code from 4.40 GHz.
.subckt vco_core_beh vco_p vco_n ct vctrl drive0 drive1 drive2 drive3 trim0 trim1 trim2 trim3 trim4 iref_tail vss
bcode code vss v = (v(drive0,vss) > 0.9 ? 1 : 0) + 2*(v(drive1,vss) > 0.9 ? 1 : 0) + 4*(v(drive2,vss) > 0.9 ? 1 : 0) + 8*(v(drive3,vss) > 0.9 ? 1 : 0)
bfreq freq vss v = 4.40*(1 - 0.012*v(code,vss)) + 0.11*(v(vctrl,vss) - 0.9)
* The current is held off at the operating point, so the count starts at 0.
ccycles cycles vss 1
rcycles cycles vss 1e15
bcycles vss cycles i = 1e9*v(freq,vss)*(time > 0 ? 1 : 0)
bp vco_p vss v = v(ct,vss) + 0.45*sin(2*3.141592653589793*v(cycles,vss))
bn vco_n vss v = v(ct,vss) - 0.45*sin(2*3.141592653589793*v(cycles,vss))
rtail ct vss 375
rbias iref_tail vss 30k
.ends vco_core_beh

.subckt coil_beh p n ct
.ends coil_beh

.subckt bank_driver_beh band0 band1 band2 band3 drive0 drive1 drive2 drive3 vbank vdd18 vss
rvbank vdd18 vbank 1k
r0 band0 drive0 1
r1 band1 drive1 1
r2 band2 drive2 1
r3 band3 drive3 1
.ends bank_driver_beh

.subckt peak_detector_beh vco_p vco_n vpeak vthresh vreg vss
rpeak vpeak vss 1meg
rthresh vthresh vss 1meg
.ends peak_detector_beh

.subckt amp_comparator_beh vpeak vthresh amp_low vdd18 vss
ramp amp_low vss 1meg
.ends amp_comparator_beh

* FEEDBACK DIVIDER
.subckt cml_div2_beh in_p in_n i_p i_n q_p q_n vreg vss
bdiff diff vss v = v(in_p,vss) - v(in_n,vss)
ain [diff] [dclk] adc_div
aff dqb dclk dnul dnul dq dqb dff_div
anul dnul low_div
aout [dq dqb dq dqb] [i_p i_n q_p q_n] dac_div
.model adc_div adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model dff_div d_dff(clk_delay=30p rise_delay=1p fall_delay=1p)
.model low_div d_pulldown
.model dac_div dac_bridge(out_low=1.05 out_high=1.35 t_rise=20p t_fall=20p)
.ends cml_div2_beh

.subckt cml_to_cmos_beh in_p in_n clk2g vdd18 vss
bout clk2g vss v = 0.9 + 0.9*tanh(20*(v(in_p,vss) - v(in_n,vss)))
.ends cml_to_cmos_beh

.subckt tspc_div2_beh clk out vdd18 vss
ain [clk] [dclk] adc_tspc
aff dqb dclk dnul dnul dq dqb dff_tspc
anul dnul low_tspc
aout [dq] [out] dac_tspc
.model adc_tspc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dff_tspc d_dff(clk_delay=60p rise_delay=1p fall_delay=1p)
.model low_tspc d_pulldown
.model dac_tspc dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends tspc_div2_beh

.subckt cmos_div4_beh clk div4 rst_b vdd18 vss
ain [clk rst_b] [dclk drst_b] adc_div4
ainv drst_b drst inv_div4
aff1 dq1b dclk dnul drst dq1 dq1b dff_div4
aff2 dq2b dq1b dnul drst dq2 dq2b dff_div4
anul dnul low_div4
aout [dq2] [div4] dac_div4
.model adc_div4 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model inv_div4 d_inverter(rise_delay=1p fall_delay=1p)
.model dff_div4 d_dff(clk_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p)
.model low_div4 d_pulldown
.model dac_div4 dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends cmos_div4_beh

* One flop clocked by the 2 GHz clock; the staged retimer is the circuit's own.
.subckt fb_retime_beh div4 c500 c1g ck_p ck_n fb vreg vdd18 vss
bdiff diff vss v = v(ck_p,vss) - v(ck_n,vss)
ain [div4] [ddiv4] adc_rt
aclk [diff] [dclk] adc_rt_clk
aff ddiv4 dclk dnul dnul dq dqb dff_rt
anul dnul low_rt
aout [dq] [fb] dac_rt
.model adc_rt adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model adc_rt_clk adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model dff_rt d_dff(clk_delay=50p rise_delay=1p fall_delay=1p)
.model low_rt d_pulldown
.model dac_rt dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends fb_retime_beh

* OUTPUT
.subckt cml_buffer_beh in_p in_n out_p out_n vdd18 vss
rp out_p vdd18 1k
rn out_n vdd18 1k
.ends cml_buffer_beh
