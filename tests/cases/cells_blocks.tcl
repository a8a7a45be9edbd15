# Test points of the block assembler (emsoma::block): cells drawn by the
# generators, routed on the two-sided spine.

case block_demo {
    set pm [emsoma::mirror block_demo_pm {type p kind simple w 2.0 l 4.0 units 2 ratio 1 style cc}]
    set nmw 2.0
    set nm [emsoma::mirror block_demo_nm [list type n kind simple w $nmw l 4.0 units 2 ratio 1 style cc]]
    set ra [emsoma::rarray block_demo_r {w 0.5 l 10 res {{RA 4} {RB 2}} pattern id dummies 1 ring 1 sub VSS}]
    emsoma::block block_demo [list ports {VDD VSS A C D} insts [list \
        [list PM $pm L {IN A OUT B VDD VDD}] \
        [list NM $nm R {IN B OUT C VSS VSS}] \
        [list RA $ra R {RA_A C RA_B VDD RB_A D RB_B VSS VSS VSS}] ]]
}

# A block placed as an instance of another block (its ports are Metal3 spine
# tops): the way adder_top holds the adder and the reference.
case block_nested {
    set inner [namespace eval :: [dict get $::cases block_demo]]
    set pm [emsoma::mirror block_nested_pm {type p kind simple w 2.0 l 4.0 units 2 ratio 1 style cc}]
    emsoma::block block_nested [list ports {VDD VSS A C D} insts [list \
        [list DEMO $inner R {VDD VDD VSS VSS A A C C D D}] \
        [list PM $pm L {IN C OUT D VDD VDD}] ]]
}

# Shelves: a far instance (L+, R+) beside a near one, its stubs on Metal4
# over the near instance to the same spine columns.
case block_shelf {
    set pm [emsoma::mirror block_shelf_pm {type p kind simple w 2.0 l 4.0 units 2 ratio 1 style cc}]
    set pf [emsoma::mirror block_shelf_pf {type p kind simple w 1.0 l 2.0 units 1 ratio 2}]
    set nm [emsoma::mirror block_shelf_nm {type n kind simple w 2.0 l 4.0 units 2 ratio 1 style cc}]
    set ra [emsoma::rarray block_shelf_r {w 0.5 l 10 res {{RA 4} {RB 2}} pattern id dummies 1 ring 1 sub VSS}]
    emsoma::block block_shelf [list ports {VDD VSS A C D} insts [list \
        [list PM $pm L {IN A OUT B VDD VDD}] \
        [list PF $pf L+ {IN B OUT E VDD VDD}] \
        [list NM $nm R {IN B OUT C VSS VSS}] \
        [list RA $ra R+ {RA_A C RA_B E RB_A D RB_B VSS VSS VSS}] ]]
}

# Stacked shelves (L^, several L+ on one shelf, stack_gap between the stacked
# ones), columns shared by nets whose stubs lie at different heights (share 1:
# C in the lower R shelf and G in the upper one take one column), ports right
# above the links (compact 1): the options the adder's floorplan uses.
case block_stack {
    set pm [emsoma::mirror block_stack_pm {type p kind simple w 2.0 l 4.0 units 2 ratio 1 style cc}]
    set pf [emsoma::mirror block_stack_pf {type p kind simple w 1.0 l 2.0 units 1 ratio 2}]
    set pg [emsoma::mirror block_stack_pg {type p kind simple w 1.0 l 2.0 units 1 ratio 1}]
    set nm [emsoma::mirror block_stack_nm {type n kind simple w 2.0 l 4.0 units 2 ratio 1 style cc}]
    set n2 [emsoma::mirror block_stack_n2 {type n kind simple w 1.0 l 2.0 units 1 ratio 1}]
    set n3 [emsoma::mirror block_stack_n3 {type n kind simple w 1.0 l 2.0 units 1 ratio 2}]
    set ra [emsoma::rarray block_stack_r {w 0.5 l 10 res {{RA 4} {RB 2}} pattern id dummies 1 ring 1 sub VSS}]
    emsoma::block block_stack [list ports {VDD VSS A D} stack_gap 2.0 share 1 compact 1 insts [list \
        [list PM $pm L  {IN A OUT B VDD VDD}] \
        [list PF $pf L+ {IN B OUT E VDD VDD}] \
        [list PG $pg L+ {IN E OUT F VDD VDD}] \
        [list NM $nm R  {IN B OUT C VSS VSS}] \
        [list RA $ra R+ {RA_A C RA_B F RB_A D RB_B VSS VSS VSS}] \
        [list N2 $n2 R  {IN G OUT D VSS VSS}] \
        [list N3 $n3 R^ {IN A OUT G VSS VSS}] ]]
}
