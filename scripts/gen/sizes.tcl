# ----------------------------------------------------------------------
#  sizes.tcl  device sizes shared by the netlist generators
# ----------------------------------------------------------------------

namespace eval sizes {
    # input pair, one side
    variable pair_fingers    10
    variable pair_w          2
    variable pair_l          0.35

    # tail, both sides
    variable tail_fingers    20
    variable switch_w        0.63
    variable current_w       1.26

    # regeneration
    variable cross_n_w       2
    variable cross_n_l       0.35
    variable cross_p_w       4
    variable cross_p_l       0.35
    variable precharge_pq_w  1
    variable precharge_xy_w  2.5

    # trim unit
    variable unit_w          0.42
    variable unit_l          0.42

    # reference mirror
    variable loop_fingers    2
    variable mirror_fingers  4
    variable mirror_w        4
    variable mirror_l        1
    variable level_cap_w     5
}
