# ============================================================================
# counters.sdc   counter timing at 375 MHz
# ============================================================================

set period 2.667
set mc_budget 1.2

create_clock -name fpre -period $period [get_ports fpre]

# Ideal until the tree is built; post_cts.tcl sources this file again after
# setting clock_tree_built, so repair sees the real insertion delay.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# P and S are written at an output cycle end from logic clocked by FDIV,
# which FPRE clocks, so they are timed as FPRE inputs.
set ratio_inputs [get_ports {p[*] s[*]}]
set_input_delay -clock fpre -max 1.0 $ratio_inputs
set_input_delay -clock fpre -min 0.0 $ratio_inputs

# P and S change at the FPRE edge that raises FDIV, one period after the edge
# that takes them, and are not taken again before P - 1 more periods. No
# hold check applies, and holding them against the tree's latency would only
# add delay cells in the setup path.
set_false_path -hold -from $ratio_inputs

# MC must settle within mc_budget of the FPRE edge at this block's pin. The
# output delay leaves that budget, and the propagated launch clock charges the
# tree's insertion delay to it. FDIV and VALID are held to the same budget.
set_output_delay -clock fpre -max [expr {$period - $mc_budget}] [all_outputs]
set_output_delay -clock fpre -min 0.0 [all_outputs]

# PD is asynchronous. The prescaler holds FPRE low while PD is high and the
# reset is released through a two-flop synchroniser, so no recovery check
# applies to the port.
set_false_path -from [get_ports pd]
