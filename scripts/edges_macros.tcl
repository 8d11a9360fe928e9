# the macro of the edges deck and its tank nodes
set edges_macros {
    xedge {edge_p edge_n}
}
