.subckt vco_core vco_p vco_n ct vctrl drive0 drive1 drive2 drive3
+ trim0 trim1 trim2 trim3 trim4 iref_tail iref_string start vdd18 vss

* CROSS PAIR
xcross_p vco_p vco_n tail vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=36 ad=10.4 as=11 pd=82.4 ps=87   $ gm 20 mS at the top code, ss and 125 C
xcross_n vco_n vco_p tail vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=36 ad=10.4 as=11 pd=82.4 ps=87
cwire_p vco_p vss 10f   $ wire
cwire_n vco_n vss 10f   $ wire
cwire_tail tail vss 10f   $ wire

* CENTRE TAP DECOUPLING
xct_decouple ct vss sky130_fd_pr__cap_mim_m3_1 w=31.43 l=31.43   $ 2 pF for the 2f tail current

* FIXED TANK CAPACITANCE
xfixed vco_p vco_n sky130_fd_pr__cap_mim_m3_1 w=10.67 l=10.67   $ 236 fF across the tank

* START SWITCH DRIVE
xstart_inv_n start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_inv_p start_b start vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* TAIL DAC
* I = Iu*(10 + code) with Iu about 120 uA, 5.9 x the diode's width. The top code is kept
* near 4.9 mA at tt, above the 4.5 mA plan, because start-up gm at ss needs it. Every
* mirror device is 0.5 um long for flicker.
xtail_ref iref_tail iref_tail vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 18.7 uA
xtail_fixed tail dac_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=235 l=0.5 nf=20 ad=34.1 as=37.5 pd=241 ps=265   $ 10 units
xtail_unit0 tail_drain0 dac_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=23.5 l=0.5 nf=2 ad=3.41 as=6.81 pd=24.1 ps=48.2   $ 120 uA at a 0.55 V tail
xtail_unit1 tail_drain1 dac_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=47 l=0.5 nf=4 ad=6.81 as=10.2 pd=48.2 ps=72.2
xtail_unit2 tail_drain2 dac_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=94 l=0.5 nf=8 ad=13.6 as=17 pd=96.3 ps=120
xtail_unit3 tail_drain3 dac_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=188 l=0.5 nf=16 ad=27.3 as=30.7 pd=193 ps=217
xtail_unit4 tail_drain4 dac_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=376 l=0.5 nf=32 ad=54.5 as=57.9 pd=385 ps=409
xtail_switch0 tail trim0 tail_drain0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 25 mV at 120 uA
xtail_switch1 tail trim1 tail_drain1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xtail_switch2 tail trim2 tail_drain2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xtail_switch3 tail trim3 tail_drain3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
xtail_switch4 tail trim4 tail_drain4 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2
xtail_bleed iref_tail vss vss sky130_fd_pr__res_high_po w=0.35 l=512.8   $ 500k, DC path before the diode conducts
cwire_gate iref_tail vss 5f   $ wire

* DAC GATE FILTER
* The mirror gain of about 140 would carry the reference's noise and supply ripple into the
* tail, and through the amplitude into the frequency. The corner is near 5 kHz with 30 pF on
* the gates. The MOS caps sit in inversion, because every gate here is at least 0.63 V above
* vss. Start shorts the resistor so the gates charge within the start wait.
xgate_filter iref_tail dac_gate vss sky130_fd_pr__res_high_po w=0.35 l=1018   $ 1M
xgate_decouple dac_gate vss sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8   $ 6 pF
xgate_decouple_mos vss dac_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 m=6 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ 20 pF, holds the gates against the tail node through their 0.3 pF of overlap
xgate_start iref_tail start dac_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ well under 0.1 mV on 30 pF when it opens

* VARACTOR BIAS STRING
* The string has its own 40 uA reference and its own diode, so the tail reference sits at one
* gate drop and its source has headroom. The reference comes down through a second diode, so
* the taps sit one and two gate drops above vss and hardly move with temperature. Every
* varactor gate is AC coupled and biased from a tap, which keeps the bank and the analog pair
* off vreg. The bleed gives the string a DC path before the diodes conduct, because without
* it the first operating-point iteration lifts the string to hundreds of volts, where the kit
* varactor's cosh overflows.
xstring_base string_base string_base vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2   $ twice the tail diode at twice its current
xstring_bleed string_base vss vss sky130_fd_pr__res_high_po w=0.35 l=256.4   $ 250k
xstring_diode iref_string iref_string string_base vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2   $ 30 uA, 0.85 V with body effect
xstring_top iref_string bank_raw vss sky130_fd_pr__res_high_po w=0.35 l=28.59   $ 28.3k
xstring_mid bank_raw analog_raw vss sky130_fd_pr__res_high_po w=0.35 l=37.75   $ 37.2k, bank bias 1.16 V
xstring_bottom analog_raw string_base vss sky130_fd_pr__res_high_po w=0.35 l=9.25   $ 9.5k, analog bias 0.74 V
cwire_string iref_string vss 5f   $ wire

* TAP FILTERS
* Corners near 8 kHz for the analog taps. The bank varactors sit outside their transition, so
* their tap needs only a 160 kHz corner, and the bank's own coupling caps serve as its filter
* cap. Start shorts each resistor through a transmission gate.
xfilter_high iref_string bias_high vss sky130_fd_pr__res_high_po w=0.35 l=1527   $ 1.5M
xfilter_bank bank_raw bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=101.8   $ 100k
xfilter_low analog_raw bias_low vss sky130_fd_pr__res_high_po w=0.35 l=1527   $ 1.5M
xdecouple_high bias_high vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7   $ 4 pF
xdecouple_high_mos vss bias_high vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 m=2 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ 6.7 pF, so the gates follow vreg ripple through their coupling caps by only 13 %
xdecouple_low bias_low vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xdecouple_low_mos vss bias_low vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 m=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xhigh_start_n iref_string start bias_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ small, little rail coupling once open
xhigh_start_p iref_string start_b bias_high vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbank_start_n bank_raw start bias_bank vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbank_start_p bank_raw start_b bias_bank vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlow_start_n analog_raw start bias_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_start_p analog_raw start_b bias_low vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ANALOG VARACTORS
* Two pairs with their wells on vctrl and gates biased at 0.74 and 1.48 V, so the sum of
* their C-V slopes stays within about 1.2:1 from 0.5 to 1.3 V. Coupling caps are 6x the
* varactor to keep most of the swing on the gate, which widens each pair's slope.
xanalog_low_cp vco_p analog_low_p sky130_fd_pr__cap_mim_m3_1 w=19.81 l=19.81   $ 800 fF
xanalog_low_cn vco_n analog_low_n sky130_fd_pr__cap_mim_m3_1 w=19.81 l=19.81
xanalog_low_vp analog_low_p vctrl vss sky130_fd_pr__cap_var_hvt w=1 l=0.25 vm=58   $ 135 fF in transition
xanalog_low_vn analog_low_n vctrl vss sky130_fd_pr__cap_var_hvt w=1 l=0.25 vm=58
xanalog_low_rp analog_low_p bias_low vss sky130_fd_pr__res_high_po w=0.35 l=10.0   $ 10.7k, 10 ns
xanalog_low_rn analog_low_n bias_low vss sky130_fd_pr__res_high_po w=0.35 l=10.0
xanalog_high_cp vco_p analog_high_p sky130_fd_pr__cap_mim_m3_1 w=19.81 l=19.81
xanalog_high_cn vco_n analog_high_n sky130_fd_pr__cap_mim_m3_1 w=19.81 l=19.81
xanalog_high_vp analog_high_p vctrl vss sky130_fd_pr__cap_var_hvt w=1 l=0.25 vm=58
xanalog_high_vn analog_high_n vctrl vss sky130_fd_pr__cap_var_hvt w=1 l=0.25 vm=58
xanalog_high_rp analog_high_p bias_high vss sky130_fd_pr__res_high_po w=0.35 l=10.0
xanalog_high_rn analog_high_n bias_high vss sky130_fd_pr__res_high_po w=0.35 l=10.0

* BANK
* The low-threshold varactor is used here because its minimum-capacitance region is flat
* where the high-threshold one still falls 2-3%/V, which would push the frequency from
* vbank. A drive at 0 V puts the gate 1.16 V above the well (full capacitance), a drive
* at vbank puts it 0.64 V below (minimum). Coupling caps are 3x the varactor.
xbank0_cp vco_p bank0_p sky130_fd_pr__cap_mim_m3_1 w=11.26 l=11.26   $ 262 fF
xbank0_cn vco_n bank0_n sky130_fd_pr__cap_mim_m3_1 w=11.26 l=11.26
xbank0_vp bank0_p drive0 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=22   $ unit, 1.1% step at 4 GHz
xbank0_vn bank0_n drive0 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=22
xbank0_rp bank0_p bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=63.8   $ 63k, 20 ns
xbank0_rn bank0_n bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=63.8
xbank1_cp vco_p bank1_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 524 fF
xbank1_cn vco_n bank1_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xbank1_vp bank1_p drive1 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=44
xbank1_vn bank1_n drive1 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=44
xbank1_rp bank1_p bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=31.4   $ 31.5k
xbank1_rn bank1_n bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=31.4
xbank2_cp vco_p bank2_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=2   $ 1.05 pF
xbank2_cn vco_n bank2_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=2
xbank2_vp bank2_p drive2 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=88
xbank2_vn bank2_n drive2 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=88
xbank2_rp bank2_p bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=15.3   $ 15.8k
xbank2_rn bank2_n bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=15.3
xbank3_cp vco_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4   $ 2.1 pF
xbank3_cn vco_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4
xbank3_vp bank3_p drive3 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=176
xbank3_vn bank3_n drive3 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=176
xbank3_rp bank3_p bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=7.13   $ 7.9k
xbank3_rn bank3_n bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=7.13

* DRIVE DECOUPLING
* Each bank pair's well node carries the pair's 2f common-mode current. Caps of about the
* coupling-cap size hold it still, so neither the driver's output resistance nor vbank
* moves the frequency through it.
xdrive0_decouple drive0 vss sky130_fd_pr__cap_mim_m3_1 w=11.26 l=11.26   $ 262 fF
xdrive1_decouple drive1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 524 fF
xdrive2_decouple drive2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=2
xdrive3_decouple drive3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4
.ends vco_core
