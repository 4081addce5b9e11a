# delay chains and the nets between their stages
set chain_cells [get_cells {xp1_d* xp1_l* xp2_d*}]
set chain_nets [get_nets {p1_d* p1_delayed_b p1_l* p1_late p2_d* p2_delayed_b}]
set_dont_touch $chain_cells
set_dont_touch $chain_nets
puts "clkgen: [llength $chain_cells] cells and [llength $chain_nets] nets kept as instantiated"
