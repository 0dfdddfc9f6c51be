# ----------------------------------------------------------------------------
# constraint.sdc    first routed block: one clock on CLK
# ----------------------------------------------------------------------------

create_clock -name CLK -period 10.0 [get_ports CLK]
set_input_delay  0.5 -clock CLK [get_ports a*]
set_output_delay 0.5 -clock CLK [get_ports {y* y_n*}]
