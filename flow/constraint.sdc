# cph_ctrl at 1 MS/s; numbers from benches/digit_delay.sp (make digit-delay CORNER=...)
current_design cph_ctrl
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
# setup: jitter of the bench clock between edges; hold: the tree's skew beyond the derate
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5 % derate on cells and nets, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# digits come from the stages' dfxtp_1 (Q), the clock from the chip's clock buffer
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q [get_ports {d[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {clk rst_n}]

# odd stages' digits change after CLK falls (PH1B rises, flip-flop clock-to-Q): 0.72 ns ff_hot with
# 5 fF, 2.25 ns ss_cold with 50 fF; even stages' after CLK rises: 0.68 .. 2.23 ns
# the netlist flattens d[8:1][1:0] to d[15:0]: stage k's pair is d[2k-1:2k-2]
set odd  [get_ports {d[0] d[1] d[4] d[5] d[8] d[9] d[12] d[13]}]
set even [get_ports {d[2] d[3] d[6] d[7] d[10] d[11] d[14] d[15]}]
set_input_delay -clock clk -clock_fall -min 0.6 $odd
set_input_delay -clock clk -clock_fall -max 2.5 $odd
set_input_delay -clock clk -min 0.6 $even
set_input_delay -clock clk -max 2.5 $even

# rst_n: asserted at any time, released by the chip's reset synchroniser (a kit flip-flop on clk's
# rising edge), so its release keeps recovery and removal checks on both edges
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_input_delay -clock clk -max 10.0 [get_ports rst_n]

# code and valid: a reader on clk's next rising edge, with 100 ns for its route and setup; no
# earlier change than the edge itself (reader hold time at most zero)
set_output_delay -clock clk -max 100.0 [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] valid}]
set_load 0.02 [all_outputs]
