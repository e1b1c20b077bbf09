# Routed nets of a DEF before and after extraction

source [file join $::env(FLOW_TEST_ROOT) scripts block parasitics.tcl]

read_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
read_lef [file join $::env(FLOW_TEST_ROOT) lef ugant.lef]
read_def $::env(FLOW_TEST_DEF)
set block [ord::get_db_block]

# Count the nets without parasitics as read
lassign [::parasitics::unextracted $block] routed missing
puts "before: $routed routed, [llength $missing] without parasitics"

# Extract and count again
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_TEST_RULES)
lassign [::parasitics::unextracted $block] routed missing
puts "after: $routed routed, [llength $missing] without parasitics"
