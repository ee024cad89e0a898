current_design caelum_sinc3

# modulator clock, 10 MHz
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# ports
set data_inputs [list [get_ports bit_in] [get_ports rst_n]]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
# 10 fF: a few gate inputs and their wire
set_load 0.01 $outputs

# delays count from the edge at the clk pin, which the modulator's clock generator shares.
# bit_in changes 1 to 10 ns after the rising edge (strobe, comparator decision, latch and wire);
# rst_n comes from a register on the same clock
set_input_delay -clock clk -max 10.0 $data_inputs
set_input_delay -clock clk -min 1.0 $data_inputs

# code and valid feed registers on clk elsewhere in the chip, 10 ns of wire and setup
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# 5% derate on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05
