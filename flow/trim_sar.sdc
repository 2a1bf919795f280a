# Trim logic constraints

current_design trim_sar

# Trim clock from the bench, 10 MHz
create_clock -name clk -period 100 [get_ports clk]

# Drive and load as in the macro's top
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n dec}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_load 0.005 [all_outputs]

# The SR latch after the comparator changes dec after a rising clock edge, and the
# registers read it on the falling one. 20 ns covers a slow decision near the threshold.
set_input_delay -clock clk -max 20 [get_ports dec]
set_input_delay -clock clk -min 0.5 [get_ports dec]

# Reset is asserted asynchronously. Its release must come between 10 and 25 ns after a
# rising edge, so clear of the falling edge that starts the search, as the testbenches release it.
set_input_delay -clock clk -max 25 [get_ports rst_n]
set_input_delay -clock clk -min 10 [get_ports rst_n]

# Code, half and done reach the DAC switches and the DONE pin through kit buffers,
# which must have settled by the next rising edge.
set_output_delay -clock clk -max 10 [get_ports {code[*] half done}]
set_output_delay -clock clk -min 0 [get_ports {code[*] half done}]

# The clock gate's latch takes cmp_en while the clock is low and closes on the rising edge.
set_output_delay -clock clk -max 5 [get_ports cmp_en]
set_output_delay -clock clk -min 0 [get_ports cmp_en]
