# Launch edges of ANT stages

source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval ::phase {
    variable Usage "usage: tclsh scripts/phase.tcl ?-top MODULE? LIBERTY NETLIST SDC"
    variable Sta sta
    variable PathLimit 1000
    variable CheckKeys {type path_type startpoint endpoint source_clock source_clock_edge target_clock target_clock_edge}

    # Print every library cell with its pins and timing edges, and keep the
    # pins with a setup check for the reports
    variable LibraryScript {
set phase_setup_pins [dict create]
foreach lib_cell [get_lib_cells -quiet */*] {
    set cell [get_name $lib_cell]
    set pins {}
    foreach pin [get_lib_pins -of_objects $lib_cell] {
        lappend pins [get_name $pin] [dict create direction [get_property $pin direction] \
            clock [get_property $pin is_clock] register_clock [get_property $pin is_register_clock]]
    }
    set edges {}
    foreach edge [concat {*}[get_timing_edges -of_objects $lib_cell]] {
        set to [get_name [$edge to]]
        set role [$edge role]
        set arcs [lmap arc [$edge timing_arcs] {list [$arc from_edge_name] [$arc to_edge_name]}]
        lappend edges [dict create from [get_name [$edge from]] to $to role $role arcs $arcs]
        if {$role eq "setup"} {
            dict lappend phase_setup_pins $cell $to
        }
    }
    puts [list phase-cell $cell $pins $edges]
}
}

    # Report the paths into every setup pin of every instance and into
    # every output port
    variable DesignScript {
proc phase_report {kind name objects} {
    puts [list phase-begin $kind $name]
    report_checks -to $objects -path_delay max -unconstrained -format json @LIMITS@
    puts phase-end
}

foreach instance [get_cells -hierarchical *] {
    if {[get_property $instance is_hierarchical]} continue
    set name [get_full_name $instance]
    set cell [get_property $instance ref_name]
    set linked [expr {[get_property $instance liberty_cell] ne "NULL"}]
    puts [list phase-instance $name $cell $linked]
    if {![dict exists $phase_setup_pins $cell]} continue
    foreach pin [get_pins -of_objects $instance] {
        if {[get_property $pin lib_pin_name] in [dict get $phase_setup_pins $cell]} {
            phase_report pin [get_full_name $pin] $pin
        }
    }
}
foreach port [all_outputs] {
    phase_report output [get_full_name $port] $port
}
}
}

proc ::phase::require_file {kind path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "phase: cannot read $kind $path"
    }
}

# Library cells

# Describe one library cell from its facts in the database: empty for a
# cell without a clock-to-output arc, else {clock PIN edge rise|fall data PINS}
proc ::phase::describe_cell {name pins edges} {
    set clocks {}
    set evaluating {}
    set setups [dict create]
    foreach edge $edges {
        switch -- [dict get $edge role] {
            "Reg Clk to Q" {
                if {[dict get $edge from] ni $clocks} {
                    lappend clocks [dict get $edge from]
                }
                foreach arc [dict get $edge arcs] {
                    if {[lindex $arc 0] ni $evaluating} {
                        lappend evaluating [lindex $arc 0]
                    }
                }
            }
            setup {
                dict lappend setups [dict get $edge to] $edge
            }
        }
    }

    # Take the clock pin and evaluating edge from the clock-to-output arcs
    if {![llength $clocks]} {
        if {[dict size $setups]} {
            error "phase: cell $name has setup checks but no clock-to-output arc"
        }
        return {}
    }
    if {[llength $clocks] > 1} {
        error "phase: cell $name has clock-to-output arcs from [join $clocks { and }]"
    }
    set clock [lindex $clocks 0]
    if {![llength $evaluating]} {
        error "phase: cell $name has a clock-to-output arc without a clock edge"
    }
    if {[llength $evaluating] > 1 || [lindex $evaluating 0] ni {rise fall}} {
        error "phase: cell $name has clock-to-output arcs on [join $evaluating { and }]"
    }
    set evaluate [lindex $evaluating 0]
    set setup_type [expr {$evaluate eq "rise" ? "setup_rising" : "setup_falling"}]

    # Check that the register clock is the one clock input
    if {![dict exists $pins $clock] || ![dict get $pins $clock clock]} {
        error "phase: cell $name: clock-to-output arcs start at $clock, which is not a clock input"
    }
    dict for {pin facts} $pins {
        if {[dict get $facts clock] && ![dict get $facts register_clock]} {
            error "phase: cell $name: clock input $pin is not a register clock"
        }
    }

    # Check that every setup is on the evaluating edge of the clock
    dict for {pin checks} $setups {
        if {$pin eq $clock || ![dict exists $pins $pin] || [dict get $pins $pin direction] ne "input"} {
            error "phase: cell $name has a setup check on $pin, which is not a data input"
        }
        foreach check $checks {
            if {[dict get $check from] ne $clock} {
                error "phase: cell $name pin $pin has a setup check to [dict get $check from], which is not its clock $clock"
            }
            if {![llength [dict get $check arcs]]} {
                error "phase: cell $name pin $pin: setup check to $clock has no constraint"
            }
            foreach arc [dict get $check arcs] {
                if {[lindex $arc 0] ne $evaluate} {
                    error "phase: cell $name pin $pin: setup on the [lindex $arc 0] edge disagrees with the\
                        clock-to-output arcs on the $evaluate edge"
                }
            }
        }
    }

    # Take every other input as a data pin, which must have its setup
    set data {}
    dict for {pin facts} $pins {
        if {$pin eq $clock || [dict get $facts direction] ne "input"} continue
        if {![dict exists $setups $pin]} {
            error "phase: cell $name pin $pin has no $setup_type check to $clock"
        }
        lappend data $pin
    }
    if {![llength $data]} {
        error "phase: cell $name has no data input"
    }
    return [dict create clock $clock edge $evaluate data $data]
}

# Fail a library cell that disagrees with its row of the cell table
proc ::phase::check_table {names cells} {
    foreach name $names {
        if {$name ni [::cells::names]} continue
        set sequential [dict exists $cells $name]
        if {![::cells::is_ant $name]} {
            if {$sequential} {
                error "phase: $name is sequential in the Liberty but [::cells::get $name kind] in the cell table"
            }
            continue
        }
        if {!$sequential} {
            error "phase: $name is an ANT cell in the cell table but not sequential in the Liberty"
        }
        set clock [::cells::get $name clock]
        set evaluate [dict get [::cells::edges $name] evaluate]
        set inputs [::cells::get $name inputs]
        set liberty [dict get $cells $name]
        if {[dict get $liberty clock] ne $clock} {
            error "phase: $name is clocked by [dict get $liberty clock] in the Liberty, by $clock in the cell table"
        }
        if {[dict get $liberty edge] ne $evaluate} {
            error "phase: $name evaluates on the [dict get $liberty edge] edge in the Liberty,\
                on the $evaluate edge in the cell table"
        }
        if {[lsort [dict get $liberty data]] ne [lsort $inputs]} {
            error "phase: $name has data pins [join [dict get $liberty data] {, }] in the Liberty,\
                [join $inputs {, }] in the cell table"
        }
    }
}

# Return a dict of ANT cell to {clock PIN edge rise|fall data PINS} from
# the library facts that sta printed
proc ::phase::read_cells {label library} {
    set cells [dict create]
    dict for {name facts} $library {
        set description [describe_cell $name [dict get $facts pins] [dict get $facts edges]]
        if {[llength $description]} {
            dict set cells $name $description
        }
    }
    check_table [dict keys $library] $cells
    if {![dict size $cells]} {
        error "phase: $label has no sequential cell"
    }
    return $cells
}

# OpenSTA run

proc ::phase::library_script {liberty} {
    variable LibraryScript
    return [join [list [list read_liberty $liberty] $LibraryScript] \n]
}

proc ::phase::design_script {netlist sdc top} {
    variable PathLimit
    variable DesignScript
    set limits "-group_path_count $PathLimit -endpoint_path_count $PathLimit"
    return [join [list \
        [list read_verilog $netlist] \
        [list link_design $top] \
        [list read_sdc $sdc] \
        [string map [list @LIMITS@ $limits] $DesignScript]] \n]
}

proc ::phase::run_sta {script} {
    variable Sta
    set program [auto_execok $Sta]
    if {$program eq ""} {
        error "phase: $Sta not found"
    }
    set channel [file tempfile path phase.tcl]
    puts $channel $script
    close $channel
    set failed [catch {exec {*}$program -no_init -no_splash -exit $path 2>@1} output]
    file delete $path
    if {$failed} {
        set tail [lrange [split [string trim $output] \n] end-4 end]
        error "phase: $Sta failed: [join $tail {; }]"
    }
    return $output
}

# Read the ANT cells of a Liberty file through sta alone
proc ::phase::library_cells {liberty} {
    require_file Liberty $liberty
    set parsed [parse_output [run_sta [join [list [library_script $liberty] "puts phase-done"] \n]]]
    return [read_cells $liberty [dict get $parsed library]]
}

# Report parsing

# Read the checks of one report_checks -format json answer
proc ::phase::parse_checks {json} {
    variable CheckKeys
    set text [string trim $json]
    if {![regexp {^\{"checks": \[(.*)\]\s*\}$} $text -> body]} {
        error "phase: unparsed report_checks answer: [string range $text 0 60]"
    }
    set checks {}
    set check {}
    foreach line [split $body \n] {
        if {![regexp {^\s*"(\w+)": "((?:[^"\\]|\\.)*)",?$} $line -> key value]} continue
        if {$key ni $CheckKeys} continue
        if {$key eq "type"} {
            if {[llength $check]} {
                lappend checks $check
            }
            set check [dict create]
        } elseif {![dict exists $check type]} {
            error "phase: report_checks answer gives $key before a type"
        }
        dict set check $key $value
    }
    if {[llength $check]} {
        lappend checks $check
    }
    foreach check $checks {
        foreach key {startpoint endpoint} {
            if {![dict exists $check $key]} {
                error "phase: report_checks answer has a check without $key"
            }
        }
    }
    return $checks
}

# Whether a phase-cell line holds a name, pins and timing edges
proc ::phase::cell_line_ok {line} {
    if {[catch {llength $line} count] || $count != 4} {
        return 0
    }
    lassign $line - name pins edges
    if {[catch {dict size $pins}] || [catch {llength $edges}]} {
        return 0
    }
    foreach facts [dict values $pins] {
        if {[catch {dict size $facts}] || ![dict exists $facts direction]} {
            return 0
        }
        foreach key {clock register_clock} {
            if {![dict exists $facts $key] || ![string is boolean -strict [dict get $facts $key]]} {
                return 0
            }
        }
    }
    foreach edge $edges {
        if {[catch {dict size $edge}]} {
            return 0
        }
        foreach key {from to role arcs} {
            if {![dict exists $edge $key]} {
                return 0
            }
        }
        foreach arc [dict get $edge arcs] {
            if {[llength $arc] != 2} {
                return 0
            }
        }
    }
    return 1
}

# Read the whole sta output into
# {library {...} instances {...} reports {...} messages {...}}
proc ::phase::parse_output {output} {
    set library [dict create]
    set instances {}
    set reports {}
    set messages {}
    set inside 0
    set done 0
    set number 0
    foreach line [split $output \n] {
        incr number
        if {$inside} {
            if {$line eq "phase-end"} {
                lappend reports [list $kind $name [parse_checks $json]]
                set inside 0
            } else {
                append json $line \n
            }
        } elseif {[string match "phase-cell *" $line]} {
            if {![cell_line_ok $line]} {
                error "phase: sta output line $number: unparsed cell line"
            }
            dict set library [lindex $line 1] [dict create pins [lindex $line 2] edges [lindex $line 3]]
        } elseif {[string match "phase-instance *" $line]} {
            if {[catch {llength $line}] || [llength $line] != 4} {
                error "phase: sta output line $number: unparsed instance line"
            }
            lappend instances [lrange $line 1 end]
        } elseif {[string match "phase-begin *" $line]} {
            if {[catch {llength $line}] || [llength $line] != 3} {
                error "phase: sta output line $number: unparsed report line"
            }
            lassign $line - kind name
            set json ""
            set inside 1
        } elseif {$line eq "phase-done"} {
            set done 1
        } elseif {[string trim $line] ne ""} {
            lappend messages $line
        }
    }
    if {$inside} {
        error "phase: sta output ends inside a report"
    }
    if {!$done} {
        error "phase: sta output ends before phase-done"
    }
    return [dict create library $library instances $instances reports $reports messages $messages]
}

# Judging

# Judge one check into {verdict line}
proc ::phase::judge_check {kind cell check} {
    foreach key {source_clock source_clock_edge target_clock target_clock_edge} {
        set $key [expr {[dict exists $check $key] ? [dict get $check $key] : ""}]
    }
    set launch [expr {$source_clock eq "" ? "none" : "$source_clock $source_clock_edge"}]
    set capture [expr {$target_clock eq "" ? "none" : "$target_clock $target_clock_edge"}]
    set what [expr {$kind eq "pin" ? $cell : "output"}]
    set line "[dict get $check startpoint] -> [dict get $check endpoint] ($what) launch $launch capture $capture"
    if {$source_clock eq "" || $source_clock_edge ni {rise fall}} {
        return [list fail "$line: FAIL, no launch edge"]
    }
    if {$target_clock eq "" || $target_clock_edge ni {rise fall}} {
        return [list fail "$line: FAIL, no capture edge"]
    }
    if {$source_clock ne $target_clock} {
        return [list fail "$line: FAIL, launched by another clock"]
    }
    if {$source_clock_edge eq $target_clock_edge} {
        if {$kind eq "pin"} {
            return [list fail "$line: FAIL, launched on the evaluating edge"]
        }
        return [list fail "$line: FAIL, launched on the capturing edge"]
    }
    return [list pass "$line: ok"]
}

# Judge every report and return {lines failures checks stages}
proc ::phase::judge {cells parsed} {
    variable PathLimit
    set cell_of [dict create]
    set stages 0
    foreach instance [dict get $parsed instances] {
        lassign $instance name cell linked
        if {!$linked} {
            error "phase: instance $name has no Liberty cell $cell"
        }
        dict set cell_of $name $cell
        if {[dict exists $cells $cell]} {
            incr stages
        }
    }
    if {!$stages} {
        error "phase: no ANT stage in the netlist"
    }

    set lines {}
    set failures 0
    set count 0
    foreach report [dict get $parsed reports] {
        lassign $report kind name checks
        set cell ""
        if {$kind eq "pin"} {
            set cell [dict get $cell_of [join [lrange [split $name /] 0 end-1] /]]
        }
        if {![llength $checks]} {
            lappend lines "$name: FAIL, no path reaches it"
            incr failures
            continue
        }
        if {[llength $checks] >= $PathLimit} {
            error "phase: $name has $PathLimit paths or more, so some may be missing"
        }

        # Judge each launch once, whatever its data edge
        set seen [dict create]
        foreach check $checks {
            lassign [judge_check $kind $cell $check] verdict line
            if {[dict exists $seen $line]} continue
            dict set seen $line 1
            incr count
            lappend lines $line
            if {$verdict eq "fail"} {
                incr failures
            }
        }
    }
    if {!$count} {
        error "phase: no paths found"
    }
    return [list $lines $failures $count $stages]
}

proc ::phase::main {arguments} {
    variable Usage
    set top ""
    if {[lindex $arguments 0] eq "-top"} {
        set top [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 3 || [string match -* [lindex $arguments 0]]} {
        puts $Usage
        puts "PHASE FAIL"
        return 1
    }
    lassign [lmap path $arguments {file normalize $path}] liberty netlist sdc
    if {$top eq ""} {
        set top [file rootname [file tail $netlist]]
    }

    try {
        require_file Liberty $liberty
        require_file netlist $netlist
        require_file SDC $sdc

        # Run sta
        puts "phase: running sta on [lindex $arguments 1], top $top, with [lindex $arguments 0] and [lindex $arguments 2]"
        set script [join [list [library_script $liberty] [design_script $netlist $sdc $top] "puts phase-done"] \n]
        set parsed [parse_output [run_sta $script]]
        foreach message [dict get $parsed messages] {
            puts "phase: sta: $message"
        }

        # Read the ANT cells from the loaded library
        puts "phase: ANT cells of [lindex $arguments 0] as loaded by sta"
        set cells [read_cells [lindex $arguments 0] [dict get $parsed library]]
        dict for {cell description} $cells {
            set source [expr {$cell in [::cells::names] ? "as in the cell table" : "not in the cell table"}]
            puts "phase:   $cell evaluates on [dict get $description clock] [dict get $description edge],\
                data [join [dict get $description data] {, }], $source"
        }
        lassign [judge $cells $parsed] lines failures count stages
    } on error {message} {
        puts "phase: error: [regsub {^phase: } $message {}]"
        puts "PHASE FAIL"
        return 1
    }

    # Report
    puts "phase: [llength [dict get $parsed instances]] instances, $stages ANT stages"
    foreach line $lines {
        puts "check $line"
    }
    puts "phase: $count checks, $failures failed"
    if {$failures} {
        puts "PHASE FAIL"
        return 1
    }
    puts "PHASE PASS"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::phase::main $::argv} code]} {
        puts stderr $::errorInfo
        puts "phase: error: internal: $code"
        puts "PHASE FAIL"
        exit 1
    }
    exit $code
}
