.subckt vco_core vco_p vco_n vctrl drive0 drive1 drive2 drive3
+ trim0 trim1 trim2 trim3 trim4 dac_gate bias_high bias_low bias_bank vss

* CROSS PAIR
xcross_p vco_p vco_n tail vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=36 ad=10.4 as=11 pd=82.4 ps=87   $ a wider pair raises push_vreg faster than the start-up margin
xcross_n vco_n vco_p tail vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=36 ad=10.4 as=11 pd=82.4 ps=87

* TAIL DAC
* I = Iu*(10 + code) with Iu about 145 uA, 7.1 x the reference diode's width. The top code is
* near 5.9 mA at tt, above the 4.5 mA plan, because the start-up margin at ss needs it with the
* drawn core's loss. Every mirror device is 0.5 um long for flicker.
* The switches are low-threshold. Their sources sit near 0.6 V, so a regular device with its
* gate at 1.71 V is close to threshold at ss and -40 C. Its channel then follows the tail node,
* which follows vreg, and vreg pushed the frequency by 55 MHz/V there.
xtail_fixed tail dac_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=282 l=0.5 nf=20 ad=40.92 as=45 pd=289.2 ps=318   $ 10 units
xtail_unit0 tail_drain0 dac_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=28.2 l=0.5 nf=2 ad=4.092 as=8.172 pd=28.92 ps=57.84   $ 145 uA at a 0.55 V tail
xtail_unit1 tail_drain1 dac_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=56.4 l=0.5 nf=4 ad=8.172 as=12.24 pd=57.84 ps=86.64
xtail_unit2 tail_drain2 dac_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=112.8 l=0.5 nf=8 ad=16.32 as=20.4 pd=115.6 ps=144
xtail_unit3 tail_drain3 dac_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=225.6 l=0.5 nf=16 ad=32.76 as=36.84 pd=231.6 ps=260.4
xtail_unit4 tail_drain4 dac_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=451.2 l=0.5 nf=32 ad=65.4 as=69.48 pd=462 ps=490.8
xtail_switch0 tail trim0 tail_drain0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 43 mV at 145 uA and tt
xtail_switch1 tail trim1 tail_drain1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xtail_switch2 tail trim2 tail_drain2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xtail_switch3 tail trim3 tail_drain3 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
xtail_switch4 tail trim4 tail_drain4 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2

* ANALOG VARACTORS
* Two pairs with their wells on vctrl and gates biased at 0.74 and 1.48 V, so the sum of
* their C-V slopes stays within about 1.2:1 from 0.5 to 1.3 V. Coupling caps are 6x the
* varactor to keep most of the swing on the gate, which widens each pair's slope.
xanalog_low_cp vco_p analog_low_p sky130_fd_pr__cap_mim_m3_1 w=19.81 l=19.81   $ 800 fF
xanalog_low_cn vco_n analog_low_n sky130_fd_pr__cap_mim_m3_1 w=19.81 l=19.81
xanalog_low_vp analog_low_p vctrl vss sky130_fd_pr__cap_var_hvt w=1 l=0.25 m=58   $ 135 fF in transition
xanalog_low_vn analog_low_n vctrl vss sky130_fd_pr__cap_var_hvt w=1 l=0.25 m=58
xanalog_low_rp analog_low_p bias_low vss sky130_fd_pr__res_high_po w=0.35 l=10.0   $ 10.7k, 10 ns
xanalog_low_rn analog_low_n bias_low vss sky130_fd_pr__res_high_po w=0.35 l=10.0
xanalog_high_cp vco_p analog_high_p sky130_fd_pr__cap_mim_m3_1 w=19.81 l=19.81
xanalog_high_cn vco_n analog_high_n sky130_fd_pr__cap_mim_m3_1 w=19.81 l=19.81
xanalog_high_vp analog_high_p vctrl vss sky130_fd_pr__cap_var_hvt w=1 l=0.25 m=58
xanalog_high_vn analog_high_n vctrl vss sky130_fd_pr__cap_var_hvt w=1 l=0.25 m=58
xanalog_high_rp analog_high_p bias_high vss sky130_fd_pr__res_high_po w=0.35 l=10.0
xanalog_high_rn analog_high_n bias_high vss sky130_fd_pr__res_high_po w=0.35 l=10.0

* BANK
* The low-threshold varactor is used here because its minimum-capacitance region is flat
* where the high-threshold one still falls 2-3%/V, which would push the frequency from
* vbank. A drive at 0 V puts the gate 1.16 V above the well (full capacitance), a drive
* at vbank puts it 0.64 V below (minimum). Coupling caps are 3x the varactor.
xbank0_cp vco_p bank0_p sky130_fd_pr__cap_mim_m3_1 w=11.26 l=11.26   $ 262 fF
xbank0_cn vco_n bank0_n sky130_fd_pr__cap_mim_m3_1 w=11.26 l=11.26
xbank0_vp bank0_p drive0 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 m=22   $ unit, 1.1% step at 4 GHz
xbank0_vn bank0_n drive0 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 m=22
xbank0_rp bank0_p bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=63.8   $ 63k, 20 ns
xbank0_rn bank0_n bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=63.8
xbank1_cp vco_p bank1_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 524 fF
xbank1_cn vco_n bank1_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xbank1_vp bank1_p drive1 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 m=44
xbank1_vn bank1_n drive1 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 m=44
xbank1_rp bank1_p bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=31.4   $ 31.5k
xbank1_rn bank1_n bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=31.4
xbank2_cp vco_p bank2_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=2   $ 1.05 pF
xbank2_cn vco_n bank2_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=2
xbank2_vp bank2_p drive2 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 m=88
xbank2_vn bank2_n drive2 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 m=88
xbank2_rp bank2_p bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=15.3   $ 15.8k
xbank2_rn bank2_n bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=15.3
xbank3_cp vco_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4   $ 2.1 pF
xbank3_cn vco_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4
xbank3_vp bank3_p drive3 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 m=176
xbank3_vn bank3_n drive3 vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 m=176
xbank3_rp bank3_p bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=7.13   $ 7.9k
xbank3_rn bank3_n bias_bank vss sky130_fd_pr__res_high_po w=0.35 l=7.13
.ends vco_core
