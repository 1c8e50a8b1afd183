# trim_engine: TCLK from the tester at 10 MHz (ports as in rtl/trim_engine.sv)
create_clock -name tclk -period 100 [get_ports tclk]

# tester-driven pins: inputs change 10 to 30 ns after the TCLK rise, outputs are strobed 30 ns before the next
set_input_delay  -clock tclk -max 30 [get_ports {fuse[*] dec}]
set_input_delay  -clock tclk -min 10 [get_ports {fuse[*] dec}]
set_output_delay -clock tclk -max 30 [all_outputs]
set_output_delay -clock tclk -min 0  [all_outputs]
# dec settles within a cycle of ck and is sampled a full cycle after ck falls: the single-cycle budget above covers it

# rst_n, trim_en: asynchronous, released through en_sync while the flops they clear hold their reset value: a 10 ns bound to those flops, none to code and ck (levels)
set_input_delay -clock tclk 0 [get_ports {rst_n trim_en}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {rst_n trim_en}] -to [all_registers]
set_false_path -hold -from [get_ports {rst_n trim_en}]
set_false_path -from [get_ports {rst_n trim_en}] -to [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
