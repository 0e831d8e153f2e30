current_design rovcco_dig

# CLOCKS
set clk_period  1e6
set ring_period 500
create_clock -name CLK   -period $clk_period  [get_ports CLK]
create_clock -name RINGP -period $ring_period [get_ports RINGP]
create_clock -name RINGN -period $ring_period [get_ports RINGN]

# The only paths between these clocks are the Gray samplers and the release of RST_N into each ring's own
# reset synchroniser. Both are safe by design, so none is timed.
set_clock_groups -asynchronous -group {CLK} -group {RINGP} -group {RINGN}

# PORTS
set io_delay [expr {0.2 * $clk_period}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay  -clock CLK -max $io_delay [get_ports RST_N]
set_input_delay  -clock CLK -min 0         [get_ports RST_N]
set_output_delay -clock CLK -max $io_delay [get_ports {CODE[*] SUM[*] VALID}]
set_output_delay -clock CLK -min 0         [get_ports {CODE[*] SUM[*] VALID}]
