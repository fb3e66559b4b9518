# ============================================================================
# om_tmr_top.pins.tcl : pins of the routed block
# ============================================================================

# Every pin is placed here, on a Metal3 track of the left or right die edge
# (y a multiple of 0.42 um), so that global placement runs once with the
# pins in place. The voting path's pins stand where the probe om_cml_path
# has them, and the counter's face the rows above the voter.

proc edge_pins {x pins} {
    foreach {pin y} $pins {
        place_pin -pin_name $pin -layer Metal3 -location [list $x $y] -pin_size {0.72 0.20} -force_to_die_boundary
    }
}

# inputs, left edge
edge_pins 0.36 {d_a 19.32 d_b 20.58 clk 21.84 reset_b 23.10 d_c 24.36 vbn 26.46 en 60.06}

# outputs, right edge: the static vote and its flag, the MCML voter's, the count
edge_pins 86.04 {vote_q 21.84 err 23.10 y 35.28 y_n 36.54}
edge_pins 86.04 {q[0] 60.06 q[1] 61.32 q[2] 62.58 q[3] 63.84 q_n[0] 65.10 q_n[1] 66.36 q_n[2] 67.62 q_n[3] 68.88
                 co 70.14}
