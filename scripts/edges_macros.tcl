# the macros of the edges bench and the tank nodes of each
set edges_macros {
    xhigh {high_p high_n}
    xlow {low_p low_n}
    xswing {swing_p swing_n}
}
