set period 20.833

create_clock -name clk -period $period [get_ports clk]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# code comes from the user's register on the rising edge, with 4 ns allowed for its delay and
# wiring, and is taken on the falling edge in clock 12
set_input_delay 4.0 -clock clk [get_ports {code[*]}]

# each enable feeds a core latch that is transparent in the opposite phase, so it must arrive
# within half a clock of the edge that launched it
set_output_delay [expr {$period / 2}] -clock clk [get_ports {share xfer rst}]
set_output_delay [expr {$period / 2}] -clock clk -clock_fall [get_ports dac_bit]

# resetn is the user's and has no relation to clk. Either of its edges is right whichever
# clock edge takes it first, so it gets no timing check.
set_false_path -from [get_ports resetn]
