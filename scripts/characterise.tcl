# Cell characterisation

namespace eval ::char {
    # Input slews (20% to 80%, ns) and loads (pF) of every static table,
    # ugant's and the kit partners'. The kit's index gains one slew and four
    # loads where the light loads bend, because between the kit's points the
    # delays were up to 18% off ngspice.
    variable Slews {0.0186 0.0576 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable Loads {0.001 0.0035 0.0067 0.0117 0.0234 0.0468 0.078 0.1296 0.216 0.36 0.6}

    # Largest transient step of the static tables, ns, where a thousandth
    # of the run is longer, and their truncation-error control. ngspice's
    # default control took 63 ps steps across an output edge of 0.18 ns,
    # and a largest step alone left 2% errors on the fastest edges.
    variable StepLimit 0.01
    variable StepOptions {trtol=0.2 reltol=1e-4}

    # Grid point of the Verilog specify delays, by value: slew (ns) and load (pF)
    variable SpecifyPoint {0.0966 0.0468}
    variable SpecifyCorner tt

    # Grid point whose input charge gives the pin capacitance
    variable CapPoint {0 0}

    # Mean wall time of an ngspice run of each kind with two at once, as CI
    # runs them: a static cell's 88 points, a cell without arcs, an ANT
    # cell's 35 points in one passing state at one data start, its launch
    # run's 14 points in one passing state, one case of a constraint search
    # (one state at one data slew) and a kit partner's 88 points
    variable SecondsPerRun {static 54.86 empty 0.45 ant 37.27 launch 15.76 search 4.63 kit 75.14}

    # Liberty corners: model section, supply, temperature and library name
    variable Corners {
        tt      {process tt vdd 1.2  temp 25  lib ugant_tt_1p20V_25C}
        ss      {process ss vdd 1.08 temp 125 lib ugant_ss_1p08V_125C}
        ss_cold {process ss vdd 1.08 temp -40 lib ugant_ss_1p08V_m40C}
    }

    # Kit partners: the kit reference's corners, its library name and the kit's LEF
    variable KitCorners {tt ss}
    variable KitLibrary kit_reference
    variable KitLef {ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef}
}

set ::char::Root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::char::Root scripts cells.tcl]
source [file join $::char::Root scripts lef.tcl]
source [file join $::char::Root scripts characterise_ant.tcl]
source [file join $::char::Root scripts constraints.tcl]

# A dict of one cell, with the arcs of an ANT cell
proc ::char::cell {name} {
    if {[catch {::cells::cell $name} row]} {
        error "characterise: no cell $name"
    }
    if {[dict get $row kind] eq "ant"} {
        set type [expr {[dict get $row evaluate] eq "rise" ? "rising_edge" : "falling_edge"}]
        dict set row arcs [list [list [dict get $row clock] [lindex [dict get $row outputs] 0] $type]]
    }
    return $row
}

proc ::char::is_ant {name} {
    return [expr {[dict get [cell $name] kind] eq "ant"}]
}

# A dict of one corner
proc ::char::corner {name} {
    variable Corners
    if {![dict exists $Corners $name]} {
        error "characterise: no Liberty corner $name"
    }
    return [dict get $Corners $name]
}

# Area of a cell from the SIZE of its committed LEF, or of the kit's LEF for a kit partner, um2
proc ::char::area {name} {
    variable Root
    variable KitLef
    set path [file join $Root lef $name.lef]
    if {[::cells::library $name] eq "kit"} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "characterise: PDK_ROOT is not set, so no kit LEF for $name"
        }
        set path [file join $::env(PDK_ROOT) {*}$KitLef]
    }
    lassign [::lef::macro_size $path $name] width height
    return [format %.6g [expr {$width * $height}]]
}

# Library name of a corner: ugant's own, or the kit reference's
proc ::char::library_name {cornername library} {
    variable KitLibrary
    set name [dict get [corner $cornername] lib]
    if {$library eq "kit"} {
        set name ${KitLibrary}_$cornername
    }
    return $name
}

# Times of one grid point, in ns: input edges, settling and the end
proc ::char::times {slew load vdd} {
    set ramp [expr {$slew / 0.6}]
    # Settling allows for the slowest output at the slow corner
    set settle [expr {1.0 + 2.0 * $ramp + 30.0 * $load}]
    set ta 0.05
    set tb [expr {$ta + $ramp + $settle}]
    set tend [expr {$tb + $ramp + $settle}]
    return [dict create ramp $ramp ta $ta tb $tb tend $tend]
}

# Number of ngspice runs and grid points for one cell at one corner
proc ::char::runs {name} {
    variable Slews
    variable Loads
    variable AntSlews
    variable AntLoads
    set arcs [dict get [cell $name] arcs]
    if {![llength $arcs]} {
        return {runs 1 points 0}
    }
    if {[is_ant $name]} {
        set runs [expr {2 + [dict get [::constraints::runs $name] runs]}]
        return [list runs $runs points [expr {[llength $AntSlews] * [llength $AntLoads]}]]
    }
    return [list runs 1 points [expr {[llength $arcs] * [llength $Slews] * [llength $Loads]}]]
}

# The deck for one cell at one corner
proc ::char::deck {name cornername netlist models} {
    variable Slews
    variable Loads
    variable StepOptions
    set cell [cell $name]
    set corner [corner $cornername]
    set vdd [dict get $corner vdd]
    set lines [list "* $name at $cornername, written by scripts/characterise.tcl"]
    lappend lines ".lib \"$models\" mos_[dict get $corner process]"
    lappend lines ".include \"$netlist\"" ".temp [dict get $corner temp]"
    lappend lines ".param vdd=$vdd ta=0.05n ramp=0.031n tb=1n cl=1f"
    lappend lines "vss vss 0 0" ".option $StepOptions"
    set states [expr {1 << [llength [dict get $cell inputs]]}]

    # Timing: the arc's input switches, side inputs hold their enabling level
    set arcs [dict get $cell arcs]
    if {[llength $arcs] > 1} {
        error "characterise: $name has more than one arc; side states are not written yet"
    }
    if {[llength $arcs]} {
        lassign [lindex $arcs 0] from to sense
        lappend lines "vdd vdd 0 {vdd}"
        lappend lines "vin in 0 pwl(0 0 {ta} 0 {ta+ramp} {vdd} {tb} {vdd} {tb+ramp} 0)"
        set nodes {}
        foreach port [dict get $cell ports] {
            switch -- $port {
                VDD {lappend nodes vdd}
                VSS {lappend nodes vss}
                default {
                    if {$port eq $from} {
                        lappend nodes in
                    } elseif {$port eq $to} {
                        lappend nodes out
                    } else {
                        error "characterise: $name pin $port has no side level"
                    }
                }
            }
        }
        lappend lines "xdut $nodes $name" "cload out 0 {cl}"
    }

    # Leakage from its own circuit, removed again before the transients,
    # because its instances would be solved at every time step
    lappend lines ".control" "set num_threads=1" "set noinit" "source leak.sp" "op"
    for {set state 0} {$state < $states} {incr state} {
        lappend lines "let leak = -$vdd * i(vleak$state) * 1e12" "echo LEAK $state \$&leak"
    }
    lappend lines "remcirc"
    if {[llength $arcs]} {
        # Output edges: the first input edge rises
        if {$sense eq "negative_unate"} {
            set first fall
            set second rise
        } else {
            set first rise
            set second fall
        }
        foreach slew $Slews {
            foreach load $Loads {
                set t [times $slew $load $vdd]
                dict with t {}
                set lo [expr {0.2 * $vdd}]
                set mid [expr {0.5 * $vdd}]
                set hi [expr {0.8 * $vdd}]
                lappend lines \
                    "alterparam ta=${ta}n" "alterparam ramp=${ramp}n" \
                    "alterparam tb=${tb}n" "alterparam cl=${load}p" "reset" \
                    "tran [StaticStep $tend]" \
                    "meas tran d1 trig v(in) val=$mid rise=1 targ v(out) val=$mid $first=1" \
                    "meas tran d2 trig v(in) val=$mid fall=1 targ v(out) val=$mid $second=1" \
                    "meas tran s1 trig v(out) val=[expr {$first eq "rise" ? $lo : $hi}] $first=1 targ v(out) val=[expr {$first eq "rise" ? $hi : $lo}] $first=1" \
                    "meas tran s2 trig v(out) val=[expr {$second eq "rise" ? $lo : $hi}] $second=1 targ v(out) val=[expr {$second eq "rise" ? $hi : $lo}] $second=1" \
                    "meas tran e1 integ i(vdd) from=${ta}n to=${tb}n" \
                    "meas tran e2 integ i(vdd) from=${tb}n to=${tend}n" \
                    "meas tran q1 integ i(vin) from=${ta}n to=${tb}n" \
                    "meas tran q2 integ i(vin) from=${tb}n to=${tend}n" \
                    "echo POINT $slew $load $first \$&d1 \$&s1 \$&e1 \$&q1 $second \$&d2 \$&s2 \$&e2 \$&q2"
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The transient of one static grid point that ends at a time in ns: about
# a thousandth of the run or the step limit, whichever is less, as its step
# and largest step. The run holds a whole number of steps and a half, because
# where the last full step ended a hair before the end, ngspice stopped
# with "timestep too small" at the end.
proc ::char::StaticStep {tend} {
    variable StepLimit
    set count [expr {max(1000, int(ceil($tend / $StepLimit)))}]
    set step [format %.4g [expr {$tend / ($count + 0.5)}]]
    return "${step}n ${tend}n 0 ${step}n"
}

# The leakage circuit of one cell at one corner, which the deck sources:
# one instance a state, each on its own supply
proc ::char::leak_deck {name cornername netlist models} {
    set cell [cell $name]
    set corner [corner $cornername]
    set lines [list "* $name leakage at $cornername, written by scripts/characterise.tcl"]
    lappend lines ".lib \"$models\" mos_[dict get $corner process]"
    lappend lines ".include \"$netlist\"" ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]" "vss vss 0 0"
    set inputs [dict get $cell inputs]
    set states [expr {1 << [llength $inputs]}]
    for {set state 0} {$state < $states} {incr state} {
        lappend lines "vleak$state leak$state 0 {vdd}"
        set nodes {}
        foreach port [dict get $cell ports] {
            set bit [lsearch -exact $inputs $port]
            if {$port eq "VDD"} {
                lappend nodes leak$state
            } elseif {$port eq "VSS"} {
                lappend nodes vss
            } elseif {$bit >= 0} {
                lappend nodes [expr {($state >> $bit) & 1 ? "leak$state" : "vss"}]
            } else {
                lappend nodes leak${state}_$port
            }
        }
        lappend lines "xleak$state $nodes $name"
    }
    lappend lines ".end"
    return [join $lines \n]\n
}

# Read one number, or fail naming the line
proc ::char::Number {text where} {
    if {![string is double -strict $text]} {
        error "characterise: $where: '$text' is not a number"
    }
    return $text
}

# Parse an ngspice log into leakage and grid points
#
# Every line must be known: a failed measure, an error or an unknown line
# fails the whole log rather than leave a point out.
proc ::char::parse {log} {
    set result [dict create leak {} points {} apoints {}]
    set candidate 0
    set number 0
    foreach line [split $log \n] {
        incr number
        set line [string trim $line]
        set where "log line $number"
        # Accept dynamic gmin stepping that fails over to true gmin stepping, which then completes
        if {$line eq "Warning: Dynamic gmin stepping failed"} {
            set fallback $number
            continue
        }
        if {$line eq "Note: True gmin stepping completed" && [info exists fallback]} {
            unset fallback
            continue
        }
        if {[regexp -nocase {failed|error} $line]} {
            error "characterise: $where: $line"
        }
        if {[regexp {^LEAK\s} $line]} {
            if {[llength $line] != 3} {
                error "characterise: $where: expected LEAK STATE POWER, got '$line'"
            }
            lassign $line - state power
            dict set result leak [Number $state $where] [Number $power $where]
        } elseif {[regexp {^POINT\s} $line]} {
            if {[llength $line] != 13} {
                error "characterise: $where: expected 13 fields in '$line'"
            }
            set fields [lassign $line - slew load]
            set point [dict create]
            foreach edge {0 1} {
                set part [lrange $fields [expr {$edge * 5}] [expr {$edge * 5 + 4}]]
                lassign $part sense delay transition charge inputcharge
                if {$sense ni {rise fall}} {
                    error "characterise: $where: '$sense' is not an edge"
                }
                dict set point $sense [dict create \
                    delay [Number $delay $where] transition [Number $transition $where] \
                    supply [Number $charge $where] input [Number $inputcharge $where] \
                    order $edge]
            }
            dict set result points [list [Number $slew $where] [Number $load $where]] $point
        } elseif {[regexp {^STATE\s} $line]} {
            if {[llength $line] != 2} {
                error "characterise: $where: expected STATE NUMBER, got '$line'"
            }
            set candidate [Number [lindex $line 1] $where]
        } elseif {[regexp {^APOINT\s} $line]} {
            if {[llength $line] < 21 || [llength $line] % 2 == 0} {
                error "characterise: $where: expected 19 fields and two a data pin in '$line'"
            }
            set fields [lassign $line - slew load]
            set point [dict create]
            foreach edge {0 1} {
                set part [lrange $fields [expr {$edge * 8}] [expr {$edge * 8 + 7}]]
                set sense [lindex $part 0]
                if {$sense ne [lindex {rise fall} $edge]} {
                    error "characterise: $where: '$sense' is not the [lindex {rise fall} $edge] edge"
                }
                set values [lmap value [lrange $part 1 end] {Number $value $where}]
                dict set point $sense [dict create {*}[join [lmap key {delay transition supply clock level closing_clock closing_supply} value $values {list $key $value}]]]
            }
            dict set point data [lmap value [lrange $fields 16 end] {Number $value $where}]
            dict set result apoints [list [Number $slew $where] [Number $load $where]] $candidate $point
        } elseif {$line eq "" || [Known $line]} {
            continue
        } else {
            error "characterise: $where: unparsed line '$line'"
        }
    }
    if {[info exists fallback]} {
        error "characterise: log line $fallback: dynamic gmin stepping failed and true gmin stepping did not complete"
    }
    return $result
}

# Lines that ngspice prints on a good run
proc ::char::Known {line} {
    foreach pattern {
        {^Note: No compatibility mode} {^Note: Starting dynamic gmin stepping$} {^Note: Dynamic gmin stepping completed$} {^Note: Starting true gmin stepping$}
        {^Note: v(clk|d_[a-z0-9_]+): dc value used for op instead of transient time=0 value\.$} {^Circuit: \* } {^Doing analysis at TEMP}
        {^Using SPARSE} {^No\. of Data Rows} {^Reset re-loads circuit } {^Reference value :} {^ngspice-[0-9]+ done$}
        {^[dsqe][12]\s+=} {^[dsqevkgc][rf12]\s+=} {^c_[a-z0-9_]+_[12]\s+=}
    } {
        if {[regexp -- $pattern $line]} {
            return 1
        }
    }
    return 0
}

# Turn parsed points into Liberty tables and figures for one arc
#
# Tables are keyed by output edge (rise, fall) and kind (delay, transition,
# energy), a row a slew and a column a load. Delays and slews in ns, energies
# in pJ, input capacitance in pF, leakage in pW.
proc ::char::tables {parsed vdd} {
    variable Slews
    variable Loads
    variable CapPoint
    set leak [dict get $parsed leak]
    if {![dict size $leak]} {
        error "characterise: no leakage state in the log"
    }
    set leaksum 0.0
    dict for {state power} $leak {
        if {$power < 0} {
            error "characterise: leakage of state $state is negative ($power pW)"
        }
        set leaksum [expr {$leaksum + $power}]
    }
    set leakmean [expr {$leaksum / [dict size $leak]}]
    set out [dict create leak $leak leakmean $leakmean]
    set points [dict get $parsed points]
    if {![dict size $points]} {
        return $out
    }
    foreach slew $Slews {
        set row [dict create]
        foreach load $Loads {
            if {![dict exists $points [list $slew $load]]} {
                error "characterise: no point at slew $slew ns, load $load pF"
            }
            set t [times $slew $load $vdd]
            set point [dict get $points [list $slew $load]]
            foreach edge {rise fall} {
                set p [dict get $point $edge]
                set delay [expr {[dict get $p delay] * 1e9}]
                set transition [expr {[dict get $p transition] * 1e9}]
                if {$delay <= 0 || $transition <= 0} {
                    error "characterise: $edge at slew $slew ns, load $load pF is not positive"
                }
                # Supply energy of the window, less leakage, and less the load's CV2 on a rising output
                if {[dict get $p order] == 0} {
                    set window [expr {[dict get $t tb] - [dict get $t ta]}]
                } else {
                    set window [expr {[dict get $t tend] - [dict get $t tb]}]
                }
                set energy [expr {-[dict get $p supply] * $vdd * 1e12 - $leakmean * $window * 1e-9}]
                if {$edge eq "rise"} {
                    set energy [expr {$energy - $load * $vdd * $vdd}]
                }
                dict lappend row $edge,delay $delay
                dict lappend row $edge,transition $transition
                dict lappend row $edge,energy $energy
            }
        }
        foreach edge {rise fall} {
            foreach kind {delay transition energy} {
                dict lappend out $edge,$kind [dict get $row $edge,$kind]
            }
        }
    }
    # Pin capacitance by charge over swing at one grid point; the first window
    # holds the rising input, the second the falling one
    lassign $CapPoint i j
    set point [dict get $points [list [lindex $Slews $i] [lindex $Loads $j]]]
    foreach edge {rise fall} {
        set p [dict get $point $edge]
        set cap [expr {abs([dict get $p input]) / $vdd * 1e12}]
        dict set out [expr {[dict get $p order] == 0 ? "cap_rise" : "cap_fall"}] $cap
    }
    return $out
}

# Name of a static table template, by its size
proc ::char::Template {kind} {
    variable Slews
    variable Loads
    return ${kind}_[llength $Slews]x[llength $Loads]
}

# The max_capacitance of an ANT output in pF, the constraint bench's
# largest load, which must lie on the tables' grid
proc ::char::AntMaxLoad {name} {
    variable AntLoads
    set load [::constraints::max_load $name]
    if {$load > [lindex $AntLoads end]} {
        error "characterise: the largest ANT load of $load pF lies past the tables' last load of [lindex $AntLoads end] pF"
    }
    return $load
}

# Format a number for Liberty and Verilog
proc ::char::Format {value} {
    return [format %.6g $value]
}

# One Liberty table on the grid of the static cells or of the ANT cells
proc ::char::Table {kind template rows indent {grid static}} {
    if {$grid eq "static"} {
        set Slews $::char::Slews
        set Loads $::char::Loads
    } else {
        set Slews $::char::AntSlews
        set Loads $::char::AntLoads
    }
    if {[llength $rows] != [llength $Slews]} {
        error "characterise: $kind has [llength $rows] rows, not [llength $Slews]"
    }
    set lines [list "$indent$kind ($template) \{"]
    lappend lines "$indent  index_1 (\"[join $Slews {, }]\");"
    lappend lines "$indent  index_2 (\"[join $Loads {, }]\");"
    lappend lines "$indent  values ( \\"
    set count 0
    foreach row $rows {
        incr count
        if {[llength $row] != [llength $Loads]} {
            error "characterise: $kind row $count has [llength $row] values, not [llength $Loads]"
        }
        set text [join [lmap value $row {Format $value}] {, }]
        lappend lines "$indent    \"$text\"[expr {$count < [llength $rows] ? ", \\" : " \\"}]"
    }
    lappend lines "$indent  );" "$indent\}"
    return $lines
}

# Liberty condition of one input state
proc ::char::When {inputs state} {
    set terms {}
    set bit 0
    foreach pin $inputs {
        lappend terms [expr {($state >> $bit) & 1 ? $pin : "!$pin"}]
        incr bit
    }
    return [join $terms &]
}

# The Liberty text of one corner from the figures of each cell
proc ::char::liberty {cornername figures {library ugant}} {
    variable Slews
    variable Loads
    set corner [corner $cornername]
    set name [library_name $cornername $library]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set comment "ugant ANT dynamic logic and clock cells, IHP SG13G2"
    if {$library eq "kit"} {
        set comment "IHP SG13G2 kit cells from their extracted layouts, for the kit reference"
    }
    set lines [list "/* Generated by scripts/characterise.tcl from the netlists of signoff extract; do not edit */"]
    lappend lines "library ($name) \{"
    foreach {key value} [list \
        comment "\"$comment\"" \
        delay_model table_lookup \
        "capacitive_load_unit (1,pf)" "" \
        current_unit "\"1uA\"" leakage_power_unit "\"1pW\"" \
        pulling_resistance_unit "\"1kohm\"" time_unit "\"1ns\"" voltage_unit "\"1V\"" \
        default_cell_leakage_power 0 default_fanout_load 1 \
        default_inout_pin_cap 0.006 default_input_pin_cap 0.006 default_output_pin_cap 0 \
        default_max_transition [lindex $Slews end] \
        input_threshold_pct_fall 50 input_threshold_pct_rise 50 \
        output_threshold_pct_fall 50 output_threshold_pct_rise 50 \
        slew_derate_from_library 1 \
        slew_lower_threshold_pct_fall 20 slew_lower_threshold_pct_rise 20 \
        slew_upper_threshold_pct_fall 80 slew_upper_threshold_pct_rise 80 \
        nom_process 1 nom_temperature $temp nom_voltage $vdd \
    ] {
        if {$value eq ""} {
            lappend lines "  $key;"
        } else {
            lappend lines "  $key : $value;"
        }
    }
    lappend lines "  operating_conditions ($name) \{" "    process : 1;" \
        "    temperature : $temp;" "    voltage : $vdd;" "  \}" \
        "  default_operating_conditions : $name;"
    lappend lines "  lu_table_template ([Template delay]) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[join $Slews {, }]\");" \
        "    index_2 (\"[join $Loads {, }]\");" "  \}"
    lappend lines "  power_lut_template ([Template energy]) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[join $Slews {, }]\");" \
        "    index_2 (\"[join $Loads {, }]\");" "  \}"
    variable AntSlews
    variable AntLoads
    foreach {kind template variable} {
        lu_table_template clock_7x5 input_net_transition
        power_lut_template clock_energy_7x5 input_transition_time
    } {
        lappend lines "  $kind ($template) \{" \
            "    variable_1 : $variable;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"[join $AntSlews {, }]\");" \
            "    index_2 (\"[join $AntLoads {, }]\");" "  \}"
    }
    lappend lines "  power_lut_template (clock_energy_7) \{" \
        "    variable_1 : input_transition_time;" \
        "    index_1 (\"[join $AntSlews {, }]\");" "  \}"

    # Setups and holds over the least and greatest data slew of the corner
    set slews [lsort -unique [lmap name [dict keys $figures] {
        expr {[dict exists $figures $name slews] ? [dict get $figures $name slews] : [continue]}
    }]]
    if {[llength $slews] > 1} {
        error "characterise: the ANT cells at $cornername have different data slews: [join $slews {; }]"
    }
    if {[llength $slews]} {
        lappend lines "  lu_table_template (constraint_2) \{" \
            "    variable_1 : constrained_pin_transition;" \
            "    index_1 (\"[join [lmap slew [lindex $slews 0] {Format $slew}] {, }]\");" "  \}"
    }

    foreach cellname [lsort [dict keys $figures]] {
        lappend lines {*}[LibertyCell $cellname [dict get $figures $cellname]]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# The Liberty lines of one cell
proc ::char::LibertyCell {name figures} {
    variable Slews
    variable Loads
    set cell [cell $name]
    set inputs [dict get $cell inputs]
    set lines [list "  cell ($name) \{"]
    lappend lines "    area : [area $name];" \
        "    cell_footprint : \"[dict get $cell footprint]\";" \
        "    cell_leakage_power : [Format [dict get $figures leakmean]];"
    set arcs [dict get $cell arcs]
    if {[dict get $cell kind] eq "physical"} {
        lappend lines "    dont_touch : true;" "    dont_use : true;" "  \}"
        return $lines
    }
    if {[is_ant $name]} {
        lappend lines {*}[AntLibertyCell $name $figures] "  \}"
        return $lines
    }
    if {[llength $inputs]} {
        dict for {state power} [dict get $figures leak] {
            lappend lines "    leakage_power () \{" "      value : [Format $power];" \
                "      when : \"[When $inputs $state]\";" "    \}"
        }
    }

    # Outputs with their arcs and energies
    foreach pin [dict get $cell outputs] {
        lappend lines "    pin ($pin) \{" "      direction : output;" \
            "      function : \"[::cells::output_function $name $pin]\";" \
            "      max_capacitance : [lindex $Loads end];"
        foreach arc $arcs {
            lassign $arc from to sense
            if {$to ne $pin} continue
            lappend lines "      timing () \{" "        related_pin : \"$from\";" \
                "        timing_sense : $sense;" "        timing_type : combinational;"
            foreach {kind key} {cell_rise rise,delay rise_transition rise,transition cell_fall fall,delay fall_transition fall,transition} {
                lappend lines {*}[Table $kind [Template delay] [dict get $figures $key] "        "]
            }
            lappend lines "      \}" "      internal_power () \{" "        related_pin : \"$from\";"
            foreach {kind key} {rise_power rise,energy fall_power fall,energy} {
                lappend lines {*}[Table $kind [Template energy] [dict get $figures $key] "        "]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }

    # Inputs with their capacitance
    foreach pin $inputs {
        set rise [dict get $figures cap_rise]
        set fall [dict get $figures cap_fall]
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      max_transition : [lindex $Slews end];" \
            "      capacitance : [Format [expr {($rise + $fall) / 2.0}]];" \
            "      rise_capacitance : [Format $rise];" \
            "      fall_capacitance : [Format $fall];" "    \}"
    }
    lappend lines "  \}"
    return $lines
}

# The Verilog model of one cell, delays from one corner's tables
proc ::char::verilog {name figures} {
    if {[is_ant $name]} {
        return [ant_verilog $name $figures]
    }
    variable SpecifyPoint
    variable SpecifyCorner
    variable Slews
    variable Loads
    set cell [cell $name]
    lassign $SpecifyPoint slew load
    set i [lsearch -exact -real $Slews $slew]
    set j [lsearch -exact -real $Loads $load]
    if {$i < 0 || $j < 0} {
        error "characterise: the specify point, slew $slew ns and load $load pF, is not on the static index"
    }
    set lib [dict get [corner $SpecifyCorner] lib]
    set ports [lmap port [dict get $cell ports] {
        expr {$port in {VDD VSS} ? [continue] : $port}
    }]
    set lines [list "// Generated by scripts/characterise.tcl; specify delays are cell_rise and cell_fall of $lib at [lindex $Slews $i] ns and [lindex $Loads $j] pF"]
    lappend lines "`timescale 1ns/1ps" "`celldefine" "module $name ([join $ports {, }]);"
    foreach pin [dict get $cell outputs] {
        lappend lines "  output $pin;"
    }
    foreach pin [dict get $cell inputs] {
        lappend lines "  input $pin;"
    }
    foreach pin [dict get $cell outputs] {
        set function [string map {! ~} [::cells::output_function $name $pin]]
        lappend lines "  assign $pin = [regsub -all {\m([01])\M} $function {1'b\1}];"
    }
    lappend lines "  specify"
    foreach arc [dict get $cell arcs] {
        lassign $arc from to sense
        set rise [Format [lindex [dict get $figures rise,delay] $i $j]]
        set fall [Format [lindex [dict get $figures fall,delay] $i $j]]
        lappend lines "    ($from => $to) = ($rise, $fall);"
    }
    lappend lines "  endspecify" "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

# Seconds that the runs take on a number of workers
proc ::char::estimate {seconds workers} {
    if {$workers < 1} {
        error "characterise: $workers workers"
    }
    if {![llength $seconds]} {
        return 0
    }
    set total [tcl::mathop::+ 0 {*}$seconds]
    return [expr {int(ceil(max(double($total) / $workers, [tcl::mathfunc::max {*}$seconds])))}]
}
# Judge an estimate against its budget line
proc ::char::verdict {seconds limit} {
    return [expr {$seconds <= $limit ? "within" : "over"}]
}

# Table jobs of the dry run and the real one: a cell at a corner each, a
# kit partner at the kit reference's corners only
proc ::char::jobs {cells corners} {
    variable KitCorners
    set jobs {}
    foreach cornername $corners {
        corner $cornername
        foreach name $cells {
            cell $name
            if {[::cells::library $name] eq "kit" && $cornername ni $KitCorners} continue
            lappend jobs [list $name $cornername]
        }
    }
    return $jobs
}

# Launch runs at some corners: every ANT cell of an edge on which a cell
# of the list does not evaluate, because that cell's data comes from them
proc ::char::launch_jobs {cells corners} {
    set edges [lsort -unique [lmap name $cells {
        expr {[is_ant $name] ? [dict get [AntEdges $name] close] : [continue]}
    }]]
    set jobs {}
    foreach cornername $corners {
        corner $cornername
        foreach name [::cells::names ant] {
            if {[dict get [AntEdges $name] evaluate] in $edges} {
                lappend jobs [list $name $cornername "" launch "" {}]
            }
        }
    }
    return $jobs
}

# Table jobs with the data starts of each ANT cell, from the launch windows
# of the cells that evaluate on its closing edge at the same corner
proc ::char::start_jobs {jobs windows} {
    return [lmap job $jobs {
        lassign $job name cornername
        if {![is_ant $name]} {
            set job
        } else {
            set close [dict get [AntEdges $name] close]
            set others [dict create]
            dict for {other byCorner} $windows {
                if {[is_ant $other] && [dict get [AntEdges $other] evaluate] eq $close && [dict exists $byCorner $cornername]} {
                    dict set others $other [dict get $byCorner $cornername]
                }
            }
            if {[catch {starts $others} starts]} {
                error "characterise: $name at $cornername: [regsub {^characterise: } $starts {}]"
            }
            list $name $cornername "" "" "" $starts
        }
    }]
}

# Constraint jobs of one stage
#
# data: setups and holds at the least and greatest data slew, with 4 ns
# phases. clock: pulse widths with the data at the values the data stage
# found. close: the closing-edge holds and the precharge pulse width again,
# with the evaluating phase at its pulse width just found, because a stop
# that has only just ended is disturbed sooner than one that ended long
# ago, and a stop after a short precharge must end inside a short phase.
proc ::char::constraint_jobs {cells corners stage slews results} {
    variable Phase
    set ps [expr {round($Phase * 1000)}]
    set jobs {}
    foreach cornername $corners {
        foreach name $cells {
            if {![is_ant $name]} continue
            set values [dict create]
            set pulses [dict create]
            if {[dict exists $results $name $cornername constraints]} {
                dict for {kind byPin} [dict get $results $name $cornername constraints] {
                    if {$kind in {pulse_high pulse_low}} {
                        dict set pulses $kind $byPin
                        continue
                    }
                    dict for {pin byEdge} $byPin {
                        dict for {edge value} $byEdge {
                            dict set values [list $pin $kind $edge] \
                                [dict create index [dict get $slews $cornername] values $value]
                        }
                    }
                }
            }
            foreach constraint [::constraints::jobs $name] {
                lassign $constraint pin kind edge
                set pulse [expr {$kind in {pulse_high pulse_low}}]
                switch -- $stage {
                    data {if {$pulse} continue}
                    clock {if {!$pulse} continue}
                    close {
                        if {$kind ne "hold" && (!$pulse || [::constraints::Role $name $kind] ne "precharge")} continue
                    }
                    default {error "characterise: no constraint stage $stage"}
                }
                set tv $ps
                if {$stage eq "close"} {
                    set evaluate [::constraints::evaluate_pulse $name]
                    if {![dict exists $pulses $evaluate]} {
                        error "characterise: $name at $cornername has no $evaluate for its closing-edge holds"
                    }
                    set tv [expr {round([dict get $pulses $evaluate] * 1000)}]
                }
                # Run an evaluating pulse width once a data slew, each with the setups at that slew
                set runs [list [dict get $slews $cornername]]
                if {$pulse && [::constraints::Role $name $kind] eq "evaluate"} {
                    set runs [lmap slew [dict get $slews $cornername] {list $slew}]
                }
                foreach run $runs {
                    set options [::constraints::run_options $name $pin $kind $edge $tv $ps $run $values]
                    lappend jobs [list $name $cornername $pin $kind $edge $options]
                }
            }
        }
    }
    return $jobs
}

# Data slews of each corner: the least and greatest output transition of
# the ANT cells' tables, the greatest rounded up to 1 ps
proc ::char::data_slews {results corners} {
    set slews [dict create]
    foreach cornername $corners {
        set least ""
        set greatest ""
        dict for {name byCorner} $results {
            if {![is_ant $name] || ![dict exists $byCorner $cornername]} continue
            foreach key {rise,transition fall,transition} {
                foreach row [dict get $byCorner $cornername $key] {
                    foreach value $row {
                        set value [Format $value]
                        if {$least eq "" || $value < $least} {
                            set least $value
                        }
                        if {$greatest eq "" || $value > $greatest} {
                            set greatest $value
                        }
                    }
                }
            }
        }
        if {$least eq ""} {
            error "characterise: no ANT output transition at $cornername, so no data slews"
        }
        dict set slews $cornername [list $least [expr {ceil($greatest * 1000.0 - 1e-6) / 1000.0}]]
    }
    return $slews
}

# Start one job in its own run folder
proc ::char::Start {job folder netlists models spiceinit} {
    lassign $job name cornername pin kind edge options
    set netlist [file normalize [file join $netlists $name.spice]]
    if {![file readable $netlist]} {
        set config [expr {[::cells::library $name] eq "kit" ? "signoff/kit_reference.toml" : "signoff/ugant.toml"}]
        error "characterise: no netlist $netlist; run signoff extract $config first"
    }

    # Constraint searches run in the constraint bench's own decks
    if {$kind ni {"" launch}} {
        set run [file join $folder [::constraints::Folder $name $cornername $pin $kind $edge]]
        if {$kind in {pulse_high pulse_low} && [::constraints::Role $name $kind] eq "evaluate"} {
            append run _at[dict get $options slews]
        } elseif {[dict get $options tv] != round($::char::Phase * 1000)} {
            append run _short
        }
        file delete -force $run
        set command [::constraints::prepare $name $cornername $pin $kind $edge $netlist $models $run {} $options]
        puts "characterise: $name at $cornername, $pin $kind [string map {- {}} $edge] search, in $run"
        set pipe [open |$command r]
        fconfigure $pipe -blocking 0
        set ::char::Log($pipe) ""
        return [list $pipe $run [clock milliseconds]]
    }
    set run [file join $folder ${name}_$cornername[expr {$kind eq "launch" ? "_launch" : ""}]]
    file delete -force $run
    file mkdir $run
    file copy $spiceinit [file join $run .spiceinit]
    set channel [open [file join $run deck.sp] w]
    if {$kind eq "launch"} {
        variable AntLoads
        puts -nonewline $channel [ant_deck $name $cornername $netlist $models [list [lindex $AntLoads 0] [AntMaxLoad $name]]]
    } elseif {[is_ant $name]} {
        puts -nonewline $channel [ant_deck $name $cornername $netlist $models "" $options]
    } else {
        puts -nonewline $channel [deck $name $cornername $netlist $models]
        set leak [open [file join $run leak.sp] w]
        puts -nonewline $leak [leak_deck $name $cornername $netlist $models]
        close $leak
    }
    close $channel
    set points [dict get [runs $name] points]
    if {$kind eq "launch"} {
        variable AntSlews
        set points "launch window, [expr {2 * [llength $AntSlews]}]"
    }
    puts "characterise: $name at $cornername, $points points, in $run"
    set command [list sh -c "cd [list $run] && exec ngspice -b deck.sp 2>&1"]
    set pipe [open |$command r]
    fconfigure $pipe -blocking 0
    set ::char::Log($pipe) ""
    return [list $pipe $run [clock milliseconds]]
}

# Run jobs with at most a number of ngspice processes at once
#
# Table jobs give a cell's figures at a corner, constraint jobs a value in
# ns that lands in the cell's constraints, in the results dict given.
proc ::char::run_jobs {jobs workers folder netlists models spiceinit results} {
    variable Done
    variable Seconds
    set waiting $jobs
    set running [dict create]
    set failures {}
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $workers} {
            set job [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            if {[catch {Start $job $folder $netlists $models $spiceinit} started]} {
                lappend failures $started
                continue
            }
            lassign $started pipe run start
            dict set running $pipe [list $job $run $start]
            fileevent $pipe readable [list ::char::Finished $pipe]
        }
        if {![dict size $running]} break
        vwait ::char::Done
        set pipe $Done
        lassign [dict get $running $pipe] job run start
        dict unset running $pipe
        lassign $job name cornername pin kind edge
        set table [expr {$kind in {"" launch}}]
        set log [expr {$table ? "run.log" : "run.out"}]
        if {$table} {
            set channel [open [file join $run run.log] w]
            puts -nonewline $channel $::char::Log($pipe)
            close $channel
        }
        unset ::char::Log($pipe)
        fconfigure $pipe -blocking 1
        set failed [catch {close $pipe} message]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        lappend Seconds [list $job $seconds]
        if {$failed} {
            lappend failures "characterise: $name at $cornername: ngspice failed: $message (see $run/$log)"
            continue
        }
        if {[catch {Collect $job $run} figures]} {
            lappend failures "$figures (see $run/$log)"
            continue
        }
        if {$table} {
            puts [format "characterise: %s at %s%s done in %.1f s" $name $cornername \
                [expr {$kind eq "launch" ? ", launch window," : ""}] $seconds]
            dict set results $name $cornername $figures
        } else {
            puts [format "characterise: %s at %s, %s %s %s %s ns, done in %.1f s" $name $cornername \
                $pin $kind [string map {- {}} $edge] [join $figures {, }] $seconds]
            set results [Keep $results $name $cornername $pin $kind $edge $figures]
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $results
}

# Put a searched constraint into the results; a value searched before at
# another phase gives way only to a worse one
proc ::char::Keep {results name cornername pin kind edge value} {
    if {$kind in {pulse_high pulse_low}} {
        set key [list $name $cornername constraints $kind]
    } else {
        set key [list $name $cornername constraints $kind $pin $edge]
    }
    if {[dict exists $results {*}$key]} {
        set before [dict get $results {*}$key]
        if {[llength $before] != [llength $value]} {
            error "characterise: $name at $cornername $pin $kind $edge has [llength $before] values and then [llength $value]"
        }
        set value [lmap old $before new $value {::constraints::worst [list $old $new]}]
    }
    dict set results {*}$key $value
    return $results
}

# Note a finished ngspice process
proc ::char::Finished {pipe} {
    variable Done
    variable Log
    append Log($pipe) [read $pipe]
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        set Done $pipe
    }
}

# Pins whose levels make the leakage states, first pin the lowest bit
proc ::char::LeakagePins {name} {
    set cell [cell $name]
    if {[dict exists $cell clock]} {
        return [list [dict get $cell clock] {*}[dict get $cell inputs]]
    }
    return [dict get $cell inputs]
}

# Read one run's log into figures, or a constraint search's into its value
proc ::char::Collect {job run} {
    variable ConstraintMargin
    lassign $job name cornername pin kind edge options
    if {$kind ni {"" launch}} {
        set channel [open [file join $run run.out] r]
        set log [read $channel]
        close $channel
        set values [lmap value [::constraints::by_slew $name $cornername $pin $kind $edge $log $options] {
            expr {round(($value + $ConstraintMargin) * 1000.0) / 1000.0}
        }]
        if {$kind in {pulse_high pulse_low}} {
            return [::constraints::worst $values]
        }
        return $values
    }
    set channel [open [file join $run run.log] r]
    set log [read $channel]
    close $channel
    set parsed [parse $log]
    set want [expr {1 << [llength [LeakagePins $name]]}]
    if {[dict size [dict get $parsed leak]] != $want} {
        error "characterise: $name at $cornername: [dict size [dict get $parsed leak]] leakage states, not $want"
    }
    set static [expr {![is_ant $name]}]
    set points [dict size [dict get $parsed [expr {$static ? "points" : "apoints"}]]]
    if {$kind eq "launch"} {
        return [launch_window $name $parsed [dict get [corner $cornername] vdd]]
    }
    if {$points != [dict get [runs $name] points]} {
        error "characterise: $name at $cornername: $points points, not [dict get [runs $name] points]"
    }
    if {$static} {
        return [tables $parsed [dict get [corner $cornername] vdd]]
    }
    variable AntSlews
    set starts [llength [dict get $options [lindex $AntSlews 0]]]
    set tables [ant_tables $name $parsed [dict get [corner $cornername] vdd] $starts]

    # Report each entry that the starts moved from the slowest run
    if {[dict exists $tables moved]} {
        foreach move [dict get $tables moved] {
            lassign $move edge figure slew load slowest value values
            puts [format "characterise: %s at %s, %s %s at slew %s ns, load %s pF: %.6g ns for the slowest run, %.6g ns within each start's (%s ns)" \
                $name $cornername $edge $figure $slew $load $slowest $value [join [lmap other $values {format %.6g $other}] {, }]]
        }
    }
    return $tables
}

# Write a file, making its folder
proc ::char::Write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "characterise: wrote $path"
}

# Estimated seconds of one table job, or of an ANT cell's launch run
proc ::char::TableSeconds {name {kind ""}} {
    variable SecondsPerRun
    if {$kind eq "launch"} {
        return [expr {[dict get $SecondsPerRun launch] * [llength [Runs $name]]}]
    } elseif {[is_ant $name]} {
        return [expr {[dict get $SecondsPerRun ant] * [llength [Runs $name]] * 2}]
    } elseif {[::cells::library $name] eq "kit"} {
        return [dict get $SecondsPerRun kit]
    } elseif {[llength [dict get [cell $name] arcs]]} {
        return [dict get $SecondsPerRun static]
    }
    return [dict get $SecondsPerRun empty]
}

# Table jobs, the longest first, so that no long run starts last
proc ::char::longest_first {jobs} {
    set keyed [lmap job $jobs {list [TableSeconds [lindex $job 0] [lindex $job 3]] $job}]
    return [lmap entry [lsort -real -decreasing -index 0 $keyed] {lindex $entry 1}]
}

# Estimated seconds of every stage: the launch runs with the static
# tables, the ANT tables, data constraints, pulse widths and the
# closing-edge holds at the shortest evaluating phase
#
# A search counts its cases, each a state of the other data pins at a data
# slew; the values of the slews do not change the count.
proc ::char::stages {cells corners} {
    variable SecondsPerRun
    set stages [dict create launch {} tables {} data {} clock {} close {}]
    foreach job [launch_jobs $cells $corners] {
        dict lappend stages launch [TableSeconds [lindex $job 0] launch]
    }
    foreach job [jobs $cells $corners] {
        lassign $job name cornername
        dict lappend stages [expr {[is_ant $name] ? "tables" : "launch"}] [TableSeconds $name]
        if {[is_ant $name]} {
            foreach constraint [::constraints::jobs $name] {
                lassign $constraint pin kind edge
                set stage [expr {$kind in {pulse_high pulse_low} ? "clock" : "data"}]
                set slews [expr {[::constraints::Role $name $kind] eq "precharge" ? 1 : 2}]
                set seconds [expr {[dict get $SecondsPerRun search] * [::constraints::states $name $pin $kind $edge $slews]}]
                if {[::constraints::Role $name $kind] eq "evaluate"} {
                    set seconds [expr {$seconds / 2}]
                    dict lappend stages $stage $seconds
                }
                dict lappend stages $stage $seconds
                if {$kind eq "hold" || [::constraints::Role $name $kind] eq "precharge"} {
                    dict lappend stages close $seconds
                }
            }
        }
    }
    return $stages
}

# Run from the command line
proc ::char::main {argv} {
    variable Corners
    variable Seconds
    set dry 0
    set workers 2
    set out build
    set netlists build/extracted
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -dry {set dry 1}
            -workers {set argv [lassign $argv workers]}
            -out {set argv [lassign $argv out]}
            -netlists {set argv [lassign $argv netlists]}
            -cells {set argv [lassign $argv only]}
            default {error "characterise: unknown option $option"}
        }
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "characterise: -workers needs a whole number of at least 1"
    }
    set cells [concat [::cells::names] [::cells::names "" kit]]
    if {[info exists only]} {
        foreach name $only {
            cell $name
        }
        set cells $only
    }
    set corners [dict keys $Corners]

    # Count the runs
    foreach job [jobs $cells $corners] {
        lassign $job name cornername
        set runs [runs $name]
        puts "characterise: $name at $cornername: [dict get $runs runs] ngspice runs, [dict get $runs points] points"
    }
    set estimate 0
    set count 0
    dict for {stage seconds} [stages $cells $corners] {
        incr estimate [estimate $seconds $workers]
        incr count [llength $seconds]
    }
    puts "characterise: $count runs on $workers workers, about $estimate s"
    if {$dry} {
        return
    }

    # Run every cell at every corner
    if {![info exists ::env(PDK_ROOT)]} {
        error "characterise: PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set models [file join $kit models cornerMOSlv.lib]
    set spiceinit [file join $kit .spiceinit]
    foreach path [list $models $spiceinit] {
        if {![file readable $path]} {
            error "characterise: cannot read $path"
        }
    }
    if {[catch {exec sh -c "command -v ngspice"}]} {
        error "characterise: ngspice is not on the PATH"
    }
    set ::env(PDK) ihp-sg13g2
    set start [clock milliseconds]
    set folder [file join $out characterise]
    set Seconds {}

    # Launch windows with the static tables first, then the ANT tables
    # with their data starts, then the data constraints at the slews that
    # the ANT outputs give, then the pulse widths with the data at its setup
    set tables [jobs $cells $corners]
    set first [run_jobs [longest_first [concat [launch_jobs $cells $corners] \
        [lmap job $tables {expr {[is_ant [lindex $job 0]] ? [continue] : $job}}]]] \
        $workers $folder $netlists $models $spiceinit {}]
    set results [dict create]
    set windows [dict create]
    dict for {name byCorner} $first {
        if {[is_ant $name]} {
            dict set windows $name $byCorner
        } else {
            dict set results $name $byCorner
        }
    }
    set ant [start_jobs [lmap job $tables {expr {[is_ant [lindex $job 0]] ? $job : [continue]}}] $windows]
    foreach job $ant {
        lassign $job name cornername - - - starts
        dict for {slew pair} $starts {
            puts [format "characterise: %s at %s, data starts at clock slew %s ns: %s" $name $cornername $slew \
                [join [lmap launch $pair {format "%.4g ns (%.4g ns)" {*}$launch}] " and "]]
        }
    }
    set results [run_jobs [longest_first $ant] $workers $folder $netlists $models $spiceinit $results]
    set slews {}
    if {[llength [lmap name $cells {expr {[is_ant $name] ? $name : [continue]}}]]} {
        set slews [data_slews $results $corners]
        dict for {cornername pair} $slews {
            puts "characterise: data slews at $cornername from [lindex $pair 0] to [lindex $pair 1] ns"
            foreach name $cells {
                if {[is_ant $name]} {
                    dict set results $name $cornername slews $pair
                }
            }
        }
    }
    foreach stage {data clock close} {
        set results [run_jobs [constraint_jobs $cells $corners $stage $slews $results] \
            $workers $folder $netlists $models $spiceinit $results]
    }
    puts [format "characterise: %d runs in %.1f s" [llength $Seconds] [expr {([clock milliseconds] - $start) / 1000.0}]]
    Timing $Seconds [file join $folder seconds.txt]

    # Write the libraries and the models; the kit partners go to the kit
    # reference's folder only, never into ugant's library
    variable KitLibrary
    set tables [jobs $cells $corners]
    foreach cornername $corners {
        foreach library {ugant kit} folder [list [file join $out lib] [file join $out $KitLibrary lib]] {
            set figures [dict create]
            foreach name $cells {
                if {[::cells::library $name] ne $library || [list $name $cornername] ni $tables} continue
                dict set figures $name [dict get $results $name $cornername]
            }
            if {[dict size $figures]} {
                Write [file join $folder [library_name $cornername $library].lib] [liberty $cornername $figures $library]
            }
        }
    }

    # Write the central cells' libraries apart, for their own configuration
    foreach cornername $corners {
        set figures [dict create]
        foreach name [::cells::central] {
            if {$name in $cells} {
                dict set figures $name [dict get $results $name $cornername]
            }
        }
        if {[dict size $figures]} {
            Write [file join $out lib central [library_name $cornername ugant].lib] [liberty $cornername $figures ugant]
        }
    }

    variable SpecifyCorner
    foreach name $cells {
        if {[::cells::library $name] eq "kit"} continue
        Write [file join $out verilog $name.v] [verilog $name [dict get $results $name $SpecifyCorner]]
    }
}

# Write each run's wall time, and the seconds per run and per case of each kind
proc ::char::Timing {seconds path} {
    set lines {}
    set sums [dict create]
    foreach entry $seconds {
        lassign $entry job time
        lassign $job name cornername pin kind edge options
        if {$kind eq "launch"} {
            set kindname launch
            set count [llength [Runs $name]]
        } elseif {$kind eq ""} {
            if {[is_ant $name]} {
                set kindname ant
                set count [expr {[llength [Runs $name]] * [llength [dict get $options [lindex $::char::AntSlews 0]]]}]
            } elseif {[::cells::library $name] eq "kit"} {
                set kindname kit
                set count 1
            } elseif {[llength [dict get [cell $name] arcs]]} {
                set kindname static
                set count 1
            } else {
                set kindname empty
                set count 1
            }
        } else {
            set kindname search
            set count [llength [::constraints::Cases [::constraints::Scenarios $name $pin $kind $edge $options]]]
        }
        dict incr sums $kindname,time [expr {round($time * 1000)}]
        dict incr sums $kindname,count $count
        lappend lines [format "%-9s %-7s %-4s %-13s %-4s %3d %8.2f" $name $cornername $pin $kind $edge $count $time]
    }
    foreach kindname {static empty ant launch search kit} {
        if {[dict exists $sums $kindname,count]} {
            lappend lines [format "# %s: %.2f s per unit over %d units" $kindname \
                [expr {[dict get $sums $kindname,time] / 1000.0 / [dict get $sums $kindname,count]}] \
                [dict get $sums $kindname,count]]
        }
    }
    Write $path [join $lines \n]\n
    puts [join [lsearch -all -inline $lines #*] \n]
}

if {[info exists argv0] && [file tail $argv0] eq "characterise.tcl"} {
    if {[catch {::char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
