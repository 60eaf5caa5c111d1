# pll_ctrl timing constraints

current_design pll_ctrl

# Clocks
create_clock -name ref_clk -period 40.0 [get_ports ref_clk]

# fb is timed at its fastest, the top band at ff over N = 12. The vco bench read range_high at
# 1518 MHz at ff, so fb reaches 126.5 MHz, or 139 MHz with 10 % margin. We take 7.0 ns (143 MHz).
create_clock -name fb -period 7.0 [get_ports fb]

# Every signal between the two clocks passes a two-flop synchroniser in pll_refmon: the Gray
# heartbeat, in_locked and ack one way, lost_fb the other, and the watch's reset is released
# through two fb flops. The fb side only asks whether the heartbeat moved, so a sample caught
# between two codes is harmless and no skew bound is needed. lost_fb also gates cp_en and locked
# directly, because with the reference stopped nothing on the reference side can act.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb]

# On-chip variation, at both corners
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Drivers and loads (10 fF)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Asynchronous inputs
# near passes two flops in pll_lockdet and done two in pll_seq. count is read only after done has
# passed its synchroniser, when it has held still for two cycles. rst_n is asserted at once and
# released through the reset synchroniser in pll_ctrl. The input delay only keeps check_setup clean,
# because the false path removes every check from these ports.
set async_inputs [get_ports {near done count[*] rst_n}]
set_input_delay -clock ref_clk 0.0 $async_inputs
set_false_path -from $async_inputs

# Register bus and pll_core pins
# The bus host and the analog blocks sit beside the controller, so each side of a port gets a
# fifth of the reference period for its own logic and wiring.
set port_delay [expr 0.2 * 40.0]
set bus_inputs [get_ports {addr[*] wr wdata[*]}]
set_input_delay -clock ref_clk -max $port_delay $bus_inputs
set_input_delay -clock ref_clk -min 0.0 $bus_inputs
set_output_delay -clock ref_clk -max $port_delay [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]
