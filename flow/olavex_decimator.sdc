# ==============================================================================
# olavex_decimator.sdc : clock and port constraints of the decimator
# ==============================================================================
current_design olavex_decimator

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period 200.0 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_transition  0.5 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# dout changes after the rising edge through the modulator's output mux and is
# taken on the falling edge. rst_n comes from the same clock domain.
set_input_delay -clock clk -max 20.0 [get_ports {dout rst_n}]
set_input_delay -clock clk -min  0.5 [get_ports {dout rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {dout rst_n}]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
set_output_delay -clock clk -max 40.0 [all_outputs]
set_output_delay -clock clk -min  0.0 [all_outputs]
set_load 0.02 [all_outputs]
