# sar_ctrl at 32 MHz on the down-shifted reference clock
current_design sar_ctrl

set clk_period 31.25
set clk_fall [expr {$clk_period / 2.0}]

# The flow redefines the clock after global routing and drops any waveform,
# so the clock stays at 50 % here. Each budget below is counted from the
# edge that uses it, and the shortest clock high of 13 ns is in the numbers.
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5 % on every cell and net delay, at both library corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drives and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Budgets from the analog side are taken at the logic's clock pin. The clock,
# comp and closed each pass one level_down, so the shifters' delay cancels.

# comp: slowest decision 1.0 ns before the falling edge, 13 ns high at 3.0 V, ss_hot (datasheet, Operation)
set_input_delay -max [expr {$clk_fall - 1.0}] -clock clk [get_ports comp]
# comp: fastest decision 3.8 ns after the strobe, ff_cold (design notes, Threshold that follows the clock's duty)
set_input_delay -min 3.8 -clock clk [get_ports comp]

# closed: set by the stop edge 1.2 ns after the rising edge (datasheet, Operation), given the comparator's budget
set_input_delay -max [expr {$clk_fall - 1.0}] -clock clk [get_ports closed]
set_input_delay -min 1.2 -clock clk [get_ports closed]

# start, mode, rst_n: the channel bench changes them 7.8 ns after a rising edge, 5.2 ns before a 13 ns high ends
set_input_delay -max [expr {$clk_fall - 5.2}] -clock clk [get_ports {start mode[*] rst_n}]
set_input_delay -min 7.6 -clock clk [get_ports {start mode[*] rst_n}]

# Outputs leave at the falling edge and are used at the next rising edge.
# The logic gets the first 3 ns after the falling edge, and the blocks keep
# the rest of the low, 12.6 ns at 50 % duty.
set logic_share 3.0
set rest_of_low [expr {$clk_period - $clk_fall - $logic_share}]

# shifted outputs: level_up, 190 to 450 ps edges (design notes, Up-shifter device count), and the window or array behind it
set_output_delay -max $rest_of_low -clock clk [get_ports {arm sel_clk stop_en win_rst cmp_en bot[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {arm sel_clk stop_en win_rst cmp_en bot[*]}]

# host outputs at VDDD: taken at the next rising edge, as the benches read them after done
set_output_delay -max $rest_of_low -clock clk [get_ports {code[*] done no_event saturated}]
set_output_delay -min 0.0 -clock clk [get_ports {code[*] done no_event saturated}]
