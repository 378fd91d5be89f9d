# jiafrac_ctrl timing constraints

set ref_period 8.0
set fb_period 4.4

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]

# Cross only through synchronizers and handshakes
set_clock_groups -asynchronous -group {ref_clk} -group {fb_clk}

set_clock_uncertainty 0.1 [all_clocks]

# Derate cells and nets by 5 percent early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the bus and control ports against ref_clk
set ref_inputs [get_ports {psel penable pwrite paddr* pwdata*}]
set_input_delay [expr {0.3 * $ref_period}] -clock ref_clk $ref_inputs
set_output_delay [expr {0.3 * $ref_period}] -clock ref_clk \
    [get_ports {prdata* pready pslverr band* ladder* boost_en preset pump_enable pump_scale* lock state*}]

# Budget the modulus against fb_clk
set_output_delay [expr {0.3 * $fb_period}] -clock fb_clk [get_ports {p[*]}]

# Take the analog flags through two-flop synchronizers
set_input_delay 0 -clock ref_clk [get_ports {amp_ok early late}]
set_false_path -from [get_ports {amp_ok early late}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Release reset through the reset synchronizers
set_false_path -from [get_ports rst_n]
