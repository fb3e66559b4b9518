# ============================================================================
# om_cml_path.pins.tcl : pins of the EDS voting path probe
# ============================================================================

# Every pin is placed here, on a Metal3 track of the left or right die
# edge (y a multiple of 0.42 um), so that global placement runs once with
# the pins in place. The inputs face the rows between the stages and the
# voter, and the MCML outputs face the voter.

# inputs, left edge
place_pin -pin_name d_a     -layer Metal3 -location {0.36 19.32} -pin_size {0.72 0.20} -force_to_die_boundary
place_pin -pin_name d_b     -layer Metal3 -location {0.36 20.58} -pin_size {0.72 0.20} -force_to_die_boundary
place_pin -pin_name clk     -layer Metal3 -location {0.36 21.84} -pin_size {0.72 0.20} -force_to_die_boundary
place_pin -pin_name reset_b -layer Metal3 -location {0.36 23.10} -pin_size {0.72 0.20} -force_to_die_boundary
place_pin -pin_name d_c     -layer Metal3 -location {0.36 24.36} -pin_size {0.72 0.20} -force_to_die_boundary
place_pin -pin_name vbn     -layer Metal3 -location {0.36 26.46} -pin_size {0.72 0.20} -force_to_die_boundary

# outputs, right edge: the MCML voter's facing it, the static ones below
place_pin -pin_name q       -layer Metal3 -location {86.04 21.84} -pin_size {0.72 0.20} -force_to_die_boundary
place_pin -pin_name err     -layer Metal3 -location {86.04 23.10} -pin_size {0.72 0.20} -force_to_die_boundary
place_pin -pin_name y       -layer Metal3 -location {86.04 35.28} -pin_size {0.72 0.20} -force_to_die_boundary
place_pin -pin_name y_n     -layer Metal3 -location {86.04 36.54} -pin_size {0.72 0.20} -force_to_die_boundary
