# pll_ctrl timing: clk is the 78.125 MHz reference, fb4 the feedback divided by 128
current_design pll_ctrl

set clk_period 12.8
# 45 MHz: the top of the highest band over 128 (5.60 GHz at ff in bench osc), with margin
set fb4_period 22.2

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name fb4 -period $fb4_period [get_ports fb4]
set_clock_uncertainty 0.1 [all_clocks]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set bus_in  [get_ports {sel we addr[*] wdata[*]}]
set bus_out [get_ports {rdata[*]}]
set analog  [get_ports {en hold preset presetb psel0 psel1 b0 b1 b2 b3}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $bus_in [get_ports rst_n]]
set_load 0.010 $bus_out
set_load 0.020 $analog

# The bus comes from registers of the neighbouring block on the same reference clock.
set_input_delay  -clock clk -max 4.0 $bus_in
set_input_delay  -clock clk -min 0.5 $bus_in
set_output_delay -clock clk -max 4.0 $bus_out
set_output_delay -clock clk -min 0.0 $bus_out

# The analog controls settle the bias, pump and band switches; they must be stable well within a
# reference cycle so that a band step lands on one edge.
set_output_delay -clock clk -max 6.0 $analog
set_output_delay -clock clk -min 0.0 $analog

# rst_n is asynchronous: it clears both reset synchronisers, which release it on their own clocks.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Crossings. Every one ends on the first flop of a two-flop synchroniser. The feedback count crosses
# in Gray code, so its bits must arrive within one clk period of each other; the single-bit toggles
# get the same bound to keep their wires short.
set sync_first [get_pins -hierarchical *_sync_inst.meta*/D]
set_max_delay $clk_period -ignore_clock_latency -to $sync_first
set_false_path -hold -to $sync_first

# refwatch's pending flag is read straight through STATUS while clk may be stopped, so the read
# of those bits is asynchronous; a bus master that polls STATUS sees the old or the new value.
set pending_from [get_cells -hierarchical {*refwatch_inst.lost_toggle* *refwatch_inst.ack_sync_inst.q*}]
set_max_delay $clk_period -ignore_clock_latency -from $pending_from -to $bus_out
set_false_path -hold -from $pending_from -to $bus_out
