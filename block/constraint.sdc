current_design stilt_block

set clk_period 10.0
set io_delay 2.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# count_en_h and rst_n_h are driven from the 3.3 V side, so they get a transition rather than a
# 1.2 V driver
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports iso_en]
set_input_transition 0.2 [get_ports {count_en_h rst_n_h}]
set_load 0.05 [all_outputs]
