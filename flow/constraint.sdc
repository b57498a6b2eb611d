current_design sampler

create_clock -name CLK -period 2.0 [get_ports CLK]

# FACTOR and PD come from the macro's pins, launched on CLK by the user's logic, which gets half the
# period. FIRE goes to the clock phases, which sample it at the falling edge and need it settled by 0.9 ns.
set_input_delay -clock CLK -max 1.0 [get_ports {FACTOR[*] PD}]
set_input_delay -clock CLK -min 0.1 [get_ports {FACTOR[*] PD}]
set_output_delay -clock CLK -clock_fall -max 0.1 [get_ports FIRE]
set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports FIRE]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [get_ports FIRE]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
