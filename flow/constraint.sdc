current_design cowrie_decoder

# 256 MHz
set clk_period 3.906
create_clock -name clk -period $clk_period [get_ports clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The outputs are taken by registers on the same clock, with a fifth of the period outside.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {code[*] valid over}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] valid over}]

# mod and rst_n change at any time and each enters a two-flop synchronizer, so they have no
# setup or hold relation to clk. Each keeps a 1 ns bound from its pin to its synchronizer, to
# keep that wire short, and no hold or removal check.
set asynchronous [get_ports {mod rst_n}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay 1.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
