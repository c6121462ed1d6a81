current_design sar_ctrl

set clk_period 62.5
set half_period [expr {$clk_period / 2.0}]

create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator
# The comparator is clocked from the CLK pin through its own inverter, so its budget counts from the
# pin and not from the tree. It decides in the low phase and holds the decision in its SR latch through
# its reset, so its outputs change only after the falling edge. A decision 25 ns after that edge
# leaves 6.25 ns for the decode.
set comparator [get_ports {CMP_P CMP_N}]
set_input_delay -clock CLK -clock_fall -max 25.0 $comparator
set_input_delay -clock CLK -clock_fall -min 0.0 $comparator

# mode inputs from the chip logic, taken in the park cycle
set modes [get_ports {FAST SWAP_EN CORR2}]
set_input_delay -clock CLK -max $half_period $modes
set_input_delay -clock CLK -min 0.0 $modes

# asynchronous reset
# RST_N only clears the two synchroniser stages, whose output releases the rest, so its recovery
# check is replaced by a bound of half a period and its removal check is dropped.
set_input_delay -clock CLK 0.0 [get_ports RST_N]
set_max_delay $half_period -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# plate drivers, switches and comparator mode
# Each output into the macro must settle within 3 ns of the clock edge that launches it, rising or
# falling, so that the array settles before the comparator fires at the next falling edge.
set analog [get_ports {SAMPLE RST_TOP DRV_EN CMP_FAST P_A[*] P_B[*] N_A[*] N_B[*]}]
set_output_delay -clock CLK 0.0 $analog
set_max_delay 3.0 -to $analog
set_min_delay 0.0 -to $analog

# result to the chip logic, taken at the next rising edge
set result [get_ports {DOUT[*] DHALF FLAG EOC}]
set_output_delay -clock CLK -max $half_period $result
set_output_delay -clock CLK -min 0.0 $result
