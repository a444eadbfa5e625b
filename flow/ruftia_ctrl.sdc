current_design ruftia_ctrl

set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# a channel control runs up to 1.4 mm along the array's top edge to its level shifter, taken as 0.3 pF
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [get_ports sdo]
set_load 0.3 [get_ports {pd[*] oe[*] te[*] inj[*] step[*]}]

# tester word
# the tester changes sdi and sen on the falling edge with up to 2 ns of skew,
# and a chained macro's sdo changes just after the rising edge, hence -min 0
set_input_delay -clock clk -max 12.0 [get_ports {sdi sen}]
set_input_delay -clock clk -min 0.0 [get_ports {sdi sen}]

# sdo feeds the next macro's sdi, so it must arrive by the 12 ns above
set_output_delay -clock clk -max 8.0 [get_ports sdo]
set_output_delay -clock clk -min 0.0 [get_ports sdo]

# channel controls
# 10 ns leaves the level shifters their 10 ns inside the one clock between
# opening every bus and injector switch and closing the selected one
set_output_delay -clock clk -max 10.0 [get_ports {pd[*] oe[*] te[*] inj[*] step[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {pd[*] oe[*] te[*] inj[*] step[*]}]

# asynchronous reset
# rst_n reaches only the synchroniser, whose release is timed from its own
# register; the input delay gives the port a clock and the max delay bounds it
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
