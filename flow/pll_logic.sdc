# CLOCKS
# The reference divided by 2 outside the logic, at the top of the 122 to 128 MHz range
create_clock -name clk -period 15.6 [get_ports clk]
# The top band can reach 140 MHz at the divider's output during the band search.
create_clock -name fb -period 7.0 [get_ports fb]

set period 15.6
set io_share 0.3

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# The bus's own end takes 30% of the period on either side.
set bus_inputs [get_ports {bus_address* bus_write_data* bus_write_enable}]
set_input_delay -max [expr {$io_share * $period}] -clock clk $bus_inputs
set_input_delay -min 0 -clock clk $bus_inputs

set registered_outputs [get_ports {bus_read_data* band* trim* en start ldo_bypass preset pump_en
  rst_b lock_clear locked cal_fail}]
set_output_delay -max [expr {$io_share * $period}] -clock clk $registered_outputs
set_output_delay -min 0 -clock clk $registered_outputs

# CROSSINGS
# The Gray word is sampled by sync2, so only the spread of its bits matters. Each bit is bound to
# one feedback period from its launch, so that the word read is never more than one count off.
set gray_capture [get_pins fb_sync.first*/D]
set_max_delay 7.0 -ignore_clock_latency -from [get_clocks fb] -to $gray_capture
# The first flop may go metastable, so the word has no hold relation to clk.
set_false_path -hold -from [get_clocks fb] -to $gray_capture

# The reset and the four comparator outputs change at any time and enter through their own
# synchronisers. The input delay only gives them an arrival, and the max delay below replaces
# every setup and recovery check from them with a bound of one feedback period.
set async_inputs [get_ports {reset_n amp_low phase_wide vctrl_high vctrl_low}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 7.0 -ignore_clock_latency -from $async_inputs
# Asynchronous, so no hold or removal relation to either clock
set_false_path -hold -from $async_inputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
