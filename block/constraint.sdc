current_design hc_block

set clk_period 5.0
set io_delay 1.0

create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay $io_delay -clock clk [get_ports {si rst_n}]
set_output_delay $io_delay -clock clk [get_ports {voted[*] total[*] mismatch relayed}]
