# Block place and route

source [file join [file dirname [file normalize [info script]]] parasitics.tcl]
source [file join [file dirname [file normalize [info script]]] gaps.tcl]

proc say {text} {
    puts "flow: $text"
    flush stdout
}

proc fail {text} {
    puts "flow: error: $text"
    puts "FLOW FAIL"
    flush stdout
    exit 1
}

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# Settings
set netlist [setting BLOCK_NETLIST blocks/central/central.v]
set top [setting BLOCK_TOP central]
set name [setting BLOCK_NAME $top]
set out [setting BLOCK_OUT build/central]
set library_lef [setting BLOCK_LEF build/lef/ugant.lef]
set utilization [setting BLOCK_UTILIZATION 0.5]
set gaps [setting BLOCK_GAPS ""]
set filler [setting BLOCK_FILLER FILL]
foreach size $gaps {
    if {![string is entier -strict $size] || $size < 1} {
        fail "BLOCK_GAPS holds '$size', which is not a gap size in sites"
    }
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set tech_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
if {![info exists ::env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
set rc_rules [setting BLOCK_RC_RULES [file join $::env(FLOW_HOME) platforms ihp-sg13g2 rcx_patterns.rules]]

# Row template and tap policy, in um
set site_width 0.48
set row_height 5.04
set metal1_pitch 0.42
set metal2_pitch 0.48
set metal2_offset 0.24
set margin_x 4.80
set margin_y 5.04
set tap_master TAP
set tap_spacing 30.0

foreach path [list $netlist $library_lef $tech_lef $rc_rules] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
file mkdir $out
set def_file [file join $out $name.def]
set odb_file [file join $out $name.odb]
set spef_file [file join $out $name.spef]
set failed_file [file join $out $name.failed.odb]
set route_log [file join $out detailed_route.log]
file delete $def_file $odb_file $def_file.part $odb_file.part $spef_file $route_log $failed_file
say "netlist $netlist, top $top, out $out, files $name.*, filler $filler"

# Read the views
read_lef $tech_lef
read_lef $library_lef
read_verilog $netlist
link_design $top

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

proc um {value} {
    return [expr {double($value) / $::dbu}]
}

# Require a filler from the library
set filler_master [[ord::get_db] findMaster $filler]
if {$filler_master eq "NULL" || [$filler_master getSite] eq "NULL" || [[$filler_master getSite] getName] ne "ugant_site"} {
    fail "the filler $filler is not a cell on ugant_site in $library_lef"
}

# Refuse cells from outside the library
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getSite] eq "NULL" || [[$master getSite] getName] ne "ugant_site"} {
        fail "[$inst getName] is a [$master getName], which is not on ugant_site"
    }
}

# Size the core from the cell area
set cell_sites 0
foreach inst [$block getInsts] {
    set cell_sites [expr {$cell_sites + round([um [[$inst getMaster] getWidth]] / $site_width)}]
}
set side [expr {sqrt($cell_sites * $site_width * $row_height / $utilization)}]
set rows [expr {max(2, round($side / $row_height))}]
set row_sites [expr {int(ceil($cell_sites / $utilization / $rows))}]
set row_sites [expr {$row_sites + 2 + int($row_sites * $site_width / $tap_spacing)}]
set core_width [expr {$row_sites * $site_width}]
set core_height [expr {$rows * $row_height}]
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]
say [format "%d cell sites, %d rows of %d sites, core %.2f x %.2f um, die %.2f x %.2f um" \
    $cell_sites $rows $row_sites $core_width $core_height $die_width $die_height]

# Floorplan
initialize_floorplan -site ugant_site \
    -die_area [list 0 0 $die_width $die_height] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

set core [$block getCoreArea]
set core_x [$core xMin]
set core_y [$core yMin]
if {$core_x % round($site_width * $dbu) || $core_y % round($metal1_pitch * $dbu)} {
    fail [format "core origin (%.3f, %.3f) is off the 0.48 by 0.42 grid" [um $core_x] [um $core_y]]
}
say [format "core origin (%.2f, %.2f), %d rows" [um $core_x] [um $core_y] [llength [$block getRows]]]

# Tracks on the row template
# Take the offsets modulo the pitch in database units, so that the tracks cover the whole die and still pass 0.24 past the core origin.
set x_offset [um [expr {($core_x + round($metal2_offset * $dbu)) % round($metal2_pitch * $dbu)}]]
set y_offset [um [expr {$core_y % round($metal1_pitch * $dbu)}]]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $x_offset -x_pitch $metal2_pitch -y_offset $y_offset -y_pitch $metal1_pitch
}
say [format "tracks: x %.2f + %.2f k, y %.2f + %.2f j" $x_offset $metal2_pitch $y_offset $metal1_pitch]

# Place the taps
tapcell -tapcell_master $tap_master -endcap_master $tap_master -distance [expr {$tap_spacing / 2}]

proc row_cells {row} {
    set box [$row getBBox]
    set cells {}
    foreach inst [$::block getInsts] {
        if {![$inst isPlaced]} {
            continue
        }
        set bbox [$inst getBBox]
        if {[$bbox yMin] == [$box yMin] && [$bbox xMin] >= [$box xMin] && [$bbox xMax] <= [$box xMax]} {
            lappend cells [list [$bbox xMin] [$bbox xMax] $inst]
        }
    }
    return [lsort -integer -index 0 $cells]
}

# Check the tap distance in every row
foreach row [$block getRows] {
    set box [$row getBBox]
    set taps {}
    foreach cell [row_cells $row] {
        if {[[[lindex $cell 2] getMaster] getName] eq $tap_master} {
            lappend taps [lindex $cell 0]
        }
    }
    if {[llength $taps] < 2 || [lindex $taps 0] != [$box xMin] || [lindex $taps end] != [$box xMax] - round($site_width * $dbu)} {
        fail "[$row getName] has no TAP at one of its ends"
    }
    set widest 0
    for {set i 1} {$i < [llength $taps]} {incr i} {
        set widest [expr {max($widest, [lindex $taps $i] - [lindex $taps $i-1])}]
    }
    if {[um $widest] > $tap_spacing} {
        fail [format "%s has TAPs %.2f um apart, more than %.1f" [$row getName] [um $widest] $tap_spacing]
    }
}
say "taps at both row ends and at most $tap_spacing um apart"

# Power grid
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -followpins -width 0.44
add_pdn_stripe -grid core -layer Metal4 -width 0.84 -spacing 1.56 -pitch 14.40 -offset 2.16 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# Pins at the die edge
place_pins -hor_layers Metal3 -ver_layers Metal2

# Place the cells
global_placement -density [expr {min(0.9, $utilization + 0.1)}]
detailed_placement
check_placement -verbose

proc gap_histogram {} {
    set sizes {}
    set site [expr {round($::site_width * $::dbu)}]
    foreach row [$::block getRows] {
        set box [$row getBBox]
        set spans [lmap cell [row_cells $row] {lrange $cell 0 1}]
        if {[catch {::gaps::row [$box xMin] [$box xMax] $site $spans} row_sizes]} {
            fail "[$row getName]: $row_sizes"
        }
        lappend sizes {*}$row_sizes
    }
    return [::gaps::histogram $sizes]
}

# Open the requested gaps for the gaps variant
if {$gaps ne ""} {
    set site [expr {round($site_width * $dbu)}]
    set step 0
    foreach row [$block getRows] {
        set box [$row getBBox]
        set cells [row_cells $row]
        set fixed [lmap cell $cells {
            if {![[lindex $cell 2] isFixed]} continue
            lrange $cell 0 1
        }]
        set cursor [$box xMin]
        foreach cell $cells {
            lassign $cell left right inst
            if {[$inst isFixed]} {
                continue
            }
            set width [expr {$right - $left}]
            set gap [lindex $gaps [expr {$step % [llength $gaps]}]]
            set x [expr {$cursor + $gap * $site}]
            foreach span $fixed {
                lassign $span fixed_left fixed_right
                if {$x < $fixed_right && $x + $width > $fixed_left} {
                    set x $fixed_right
                }
            }
            if {$x + $width > [$box xMax] - $site} {
                fail "the gaps do not fit in [$row getName]"
            }
            $inst setLocation $x [$box yMin]
            set cursor [expr {$x + $width}]
            incr step
        }
    }
    check_placement -verbose
}
# Measure the gaps before filling
set histogram [gap_histogram]
say "gaps before filling (sites x count): [::gaps::describe $histogram]"
if {[catch {::gaps::require $histogram $gaps} message]} {
    fail $message
}

# Fill every gap
if {[catch {filler_placement $filler} message]} {
    fail "filling with $filler stopped: $message"
}
check_placement -verbose
set histogram [gap_histogram]
say "gaps after filling (sites x count): [::gaps::describe $histogram]"
if {[dict size $histogram]} {
    fail "gaps are left after filling"
}
say "every gap filled with $filler"

# Route the signals on Metal2 and Metal3
set_routing_layers -signal Metal2-Metal3
global_route -verbose
set command [list detailed_route -output_drc [file join $out detailed_route.drc] -or_seed 1 -verbose 1]
if {[catch {tee -file $route_log $command} message]} {
    fail "detailed routing stopped: $message (see $route_log)"
}
set violations [detailed_route_num_drvs]
say "detailed router: $violations violations"

# Keep a failed run apart, so that make never takes it for a finished block
if {$violations != 0} {
    write_db $failed_file
    fail "$violations routing violations, database in $failed_file"
}

# Write the routed block before extraction, because OpenRCX reorders the
# wires and drops the router's minimum-area patches from them. Keep the
# files apart until the extraction has passed, so that make never takes a
# failed run for a finished block.
write_def $def_file.part
write_db $odb_file.part

# Extract the parasitics with the platform's OpenRCX rules
say "extracting with $rc_rules"
define_process_corner -ext_model_index 0 X
if {[catch {extract_parasitics -ext_model_file $rc_rules} message]} {
    fail "extraction stopped: $message"
}

# Require parasitics on every routed net
lassign [::parasitics::unextracted $block] routed missing
if {[llength $missing]} {
    fail "routed nets without parasitics after extraction: [join $missing {, }]"
}
if {!$routed} {
    fail "no routed net to extract"
}
say "parasitics on all $routed routed nets"

# Write the parasitics, then release the block
write_spef $spef_file
if {![file exists $spef_file] || [file size $spef_file] == 0} {
    fail "no parasitics written to $spef_file"
}
file rename -force $def_file.part $def_file
file rename -force $odb_file.part $odb_file
say "wrote $def_file, $odb_file and $spef_file"
puts "FLOW PASS"
