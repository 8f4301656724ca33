# Timing constraints of the receive logic (rx_logic), read by the stock OpenROAD flow at every
# step. Times in ns.

current_design rx_logic

# Recovered domain: clk_word from the deserializer, 625 MHz / 4
set word_period 6.4
create_clock -name clk_word -period $word_period [get_ports clk_word]

# Reference domain: ref_clk from the bench, 31.25 MHz, +-1000 ppm from the far end and so
# asynchronous to the recovered domain
set ref_period 32.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# Clocks divided from them, each defined on its port (not on the divider's own register):
# word_clk is clk_word / 5, high for two cycles of five; win_clk is ref_clk / 4, high for two.
create_generated_clock -name word_clk -source [get_ports clk_word] -edges {1 5 11} \
    [get_ports word_clk]
create_generated_clock -name win_clk -source [get_ports ref_clk] -divide_by 4 \
    [get_ports win_clk]

set_clock_groups -asynchronous -group {clk_word word_clk} -group {ref_clk win_clk}

# 5 % derate on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# dout[7:0] changes on the falling edge of clk_word. The bounds are those the rows dout_setup
# and dout_hold guarantee, so any deserializer that meets them keeps the slacks here.
set dout_setup_min 1.6
set dout_hold_min  1.6
set_input_delay -clock clk_word -max [expr {$word_period - $dout_setup_min}] [get_ports {dout[*]}]
set_input_delay -clock clk_word -min $dout_hold_min [get_ports {dout[*]}]

# The 40-bit word changes on the clk_word edge that raises the strobe; word_clk rises two
# cycles later and the word next changes three cycles after that, so a receiver on word_clk
# sees 12.8 ns of setup and 19.2 ns of hold. The output delays leave it 3 ns for its setup
# and 1 ns for its hold.
set_output_delay -clock word_clk -max 3.0 [get_ports {word[*] word_valid}]
set_output_delay -clock word_clk -min -1.0 [get_ports {word[*] word_valid}]
set_multicycle_path -setup -start 2 -from [get_clocks clk_word] -to [get_clocks word_clk]
set_multicycle_path -hold -start 4 -from [get_clocks clk_word] -to [get_clocks word_clk]

# The window comparators decide while win_clk is high and are read at the ref_clk edge where
# it falls, two ref_clk cycles after it rose: 20 ns of the 64 ns is left for the comparators.
set_input_delay -clock win_clk -max 20.0 [get_ports {win_hi win_lo}]
set_input_delay -clock win_clk -min 0.5 [get_ports {win_hi win_lo}]
set_multicycle_path -setup -end 2 -from [get_clocks win_clk] -to [get_clocks ref_clk]
set_multicycle_path -hold -end 1 -from [get_clocks win_clk] -to [get_clocks ref_clk]

# The register bus runs on ref_clk; the host gets 30 % of the period on each side.
set bus_delay [expr {0.3 * $ref_period}]
set_input_delay -clock ref_clk -max $bus_delay [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock ref_clk -min 0.5 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_output_delay -clock ref_clk -max $bus_delay [get_ports {reg_rdata[*]}]
set_output_delay -clock ref_clk -min -0.5 [get_ports {reg_rdata[*]}]

# Codes and controls into the analog lane are static while they settle it; they get half a
# ref_clk period.
set control_ports [get_ports {ctle[*] band[*] dac[*] cdr_en int_hold lane_rst_n}]
set_output_delay -clock ref_clk -max [expr {0.5 * $ref_period}] $control_ports
set_output_delay -clock ref_clk -min -0.5 $control_ports

# rst_n is asserted at once and released through a two-flop synchroniser in each domain
set_false_path -from [get_ports rst_n]

set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
    [get_ports {dout[*] win_hi win_lo reg_addr[*] reg_wdata[*] reg_write rst_n}]
