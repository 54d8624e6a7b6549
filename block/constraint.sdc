# ==========================================================================
# constraint.sdc    Static-mode constraints of wakeup_match
# ==========================================================================

set clock_period 10.0
set io_delay     2.0

# The registers' clock starts behind the inverter on clk. From the port the
# tree builder would also buffer the DML clocks and the logic they gate, and
# with the clock on the inverter's own output the flow's inverter cloning
# removes that pin and the tree builder crashes.
create_clock -name clk -period $clock_period [get_pins clock_root/X]
set_clock_uncertainty 0.1 [get_clocks clk]

# Static mode: every DML clock held at its static level
set_case_analysis 0 [get_ports fast]

set inputs [get_ports {rst_n fast rx_addr* rx_valid node_addr* req*}]
set_input_delay  $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_load 0.01 [all_outputs]
