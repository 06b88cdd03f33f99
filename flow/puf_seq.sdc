# puf_seq: 50 MHz. Every register of the sequencer works on the falling edge, except the
# reset-release flop (rising edge). The macro captures CE, WE, ADDR, D at the rising edge and
# gives Q within 8 ns of it; the command side comes from falling-edge logic of the same clock.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set macro_in  [get_ports {q[*] pwr_ok}]
set cmd_in    [get_ports {cmd_valid cmd[*] cmd_rsel cmd_bit abort}]
set macro_out [get_ports {pwr_en clr ce we addr[*] d[*] rsel}]
set stat_out  [get_ports {ready cmd_done cmd_err powered timeout stale ones[*] rd_strobe rd_row[*] rd_data[*]}]

# Q: valid 8 ns after the rise (access limit), held until the next read (>= 1 ns after a rise)
set_input_delay  -max 8.0 -clock clk $macro_in
set_input_delay  -min 1.0 -clock clk $macro_in
# commands from falling-edge logic: 4 ns after the fall at most, 0.5 ns at least
set_input_delay  -max 4.0 -clock clk -clock_fall $cmd_in
set_input_delay  -min 0.5 -clock clk -clock_fall $cmd_in
# macro inputs: 2 ns of setup before the rise at the macro, 0.5 ns of hold after it
set_output_delay -max 2.0 -clock clk $macro_out
set_output_delay -min -0.5 -clock clk $macro_out
# status to falling-edge logic: 4 ns before the next fall
set_output_delay -max 4.0 -clock clk -clock_fall $stat_out
set_output_delay -min -0.5 -clock clk -clock_fall $stat_out

# rst_n: asynchronous assertion; its release is taken by one rising-edge flop
set_false_path -from [get_ports rst_n]

set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# 5 % on-chip variation on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late  1.05
