# Trim logic constraints

current_design trim_fsm

# 10 MHz: the timing check's margin over the 1 MHz trim clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# Budget the ports at a fifth of the period
set_input_delay 20 -clock clk [get_ports below]
set_output_delay 20 -clock clk [get_ports {code[*] hold done}]

# Reset and the comparator are asynchronous: TRIM_L resets at once, BELOW goes through the synchroniser
set_false_path -from [get_ports rst_n]
set_false_path -from [get_ports below]
