current_design bril_ctrl

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# No input is timed to clk in the product. Each is given half a period, which
# leaves 500 ns of setup and of hold (recovery and removal on rst_n) and keeps
# the paths in repair rather than behind a false path.
# cmp is read only at the decision, two cycles after the replica charge stops.
# en is read by the two-flop synchronizer alone.
# rst_n can be released at any time. In the cycle after release only the
# synchronizer's first stage can change, so a release near an edge is harmless.
set_input_delay [expr {$clk_period / 2}] -clock clk [get_ports {cmp en rst_n}]

# OUTPUTS
# The switches and level shifters follow these within the cycle, and the
# sequence counts whole cycles, so a tenth of a period is ample.
set outputs [get_ports {code[*] done chg_start chg_stop dis cal_en}]
set_output_delay -max [expr {$clk_period / 10}] -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs

# gclk is brought out only for the analog benches to watch, and has no output delay.
