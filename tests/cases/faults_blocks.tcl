# Planted faults on the block assembler's test point: the routing must be what
# LVS checks (a short between two block ports on the spine; an instance placed
# with a mis-sized mirror).
fault f_block_demo_short_ac {
    cell   block_demo
    expect lvs
    plant  { emsoma::fault_short $contract A C }
}
fault f_block_demo_missized {
    cell   block_demo
    expect lvs
    redraw {{set nmw 2.0} {set nmw 1.5}}
}
fault f_block_demo_open_stub {
    cell   block_demo
    expect lvs
    plant  { emsoma::fault_open $contract NM_OUT }
}
# An open on a stacked far instance's Metal4 stub (block_stack: PG's input,
# net E, which shares a spine column with another net).
fault f_block_stack_open_far {
    cell   block_stack
    expect lvs
    plant  { emsoma::fault_open $contract PG_IN }
}
