# Launch edges of ANT stages

namespace eval ::phase {
    variable Usage "usage: tclsh scripts/phase.tcl ?-top MODULE? LIBERTY NETLIST SDC"
    variable Sta sta
    variable PathLimit 1000
    variable CheckKeys {type path_type startpoint endpoint source_clock source_clock_edge target_clock target_clock_edge}
}

proc ::phase::read_text {kind path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "phase: cannot read $kind $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Liberty reader

# Split Liberty text into tokens of {kind text line}
proc ::phase::liberty_tokens {text path} {
    set tokens {}
    set position 0
    set line 1
    set length [string length $text]
    while {$position < $length} {
        if {[regexp -start $position {\A(?:\s+|\\\n)} $text match]} {
        } elseif {[regexp -start $position {\A/\*(?:[^*]|\*+[^*/])*\*+/} $text match]} {
        } elseif {[regexp -start $position {\A"[^"]*"} $text match]} {
            lappend tokens [list string [string range $match 1 end-1] $line]
        } elseif {[regexp -start $position {\A[(){}:;,]} $text match]} {
            lappend tokens [list $match $match $line]
        } elseif {[regexp -start $position {\A[^\s(){}:;,"\\]+} $text match]} {
            lappend tokens [list word $match $line]
        } else {
            error "phase: $path line $line: unreadable Liberty text"
        }
        incr line [regexp -all {\n} $match]
        incr position [string length $match]
    }
    return $tokens
}

# Parse statements up to the closing brace into a list of
# {group TYPE ARGS BODY} and {attribute NAME VALUE}
proc ::phase::liberty_body {tokensName indexName path {depth 0}} {
    upvar 1 $tokensName tokens $indexName index
    set statements {}
    set count [llength $tokens]
    while {$index < $count} {
        lassign [lindex $tokens $index] kind text line
        if {$kind eq "\}"} {
            if {$depth == 0} {
                error "phase: $path line $line: unexpected \}"
            }
            incr index
            return $statements
        }
        if {$kind eq ";"} {
            incr index
            continue
        }
        if {$kind ne "word"} {
            error "phase: $path line $line: expected a name, found '$text'"
        }
        set name $text
        incr index
        lassign [lindex $tokens $index] kind text next_line
        if {$kind eq ":"} {
            # Take the value up to the semicolon or the end of its line
            incr index
            set value {}
            while {$index < $count} {
                lassign [lindex $tokens $index] kind text value_line
                if {$kind eq ";" || $kind eq "\}" || $value_line != $line} break
                lappend value $text
                incr index
            }
            if {![llength $value]} {
                error "phase: $path line $line: attribute $name has no value"
            }
            lappend statements [list attribute $name [join $value " "]]
        } elseif {$kind eq "("} {
            incr index
            set arguments {}
            while {1} {
                if {$index >= $count} {
                    error "phase: $path line $line: $name ( is not closed"
                }
                lassign [lindex $tokens $index] kind text
                incr index
                if {$kind eq ")"} break
                if {$kind eq "word" || $kind eq "string"} {
                    lappend arguments $text
                } elseif {$kind ne ","} {
                    error "phase: $path line $line: unexpected '$text' in $name ( )"
                }
            }
            lassign [lindex $tokens $index] kind
            if {$kind eq "\{"} {
                incr index
                set body [liberty_body tokens index $path [expr {$depth + 1}]]
                lappend statements [list group $name $arguments $body]
            } else {
                lappend statements [list attribute $name $arguments]
            }
        } else {
            error "phase: $path line $line: expected ':' or '(' after $name"
        }
    }
    if {$depth > 0} {
        error "phase: $path: a group is not closed at the end of the file"
    }
    return $statements
}

proc ::phase::groups {statements type} {
    set result {}
    foreach statement $statements {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $type} {
            lappend result $statement
        }
    }
    return $result
}

proc ::phase::attribute {statements name {default ""}} {
    foreach statement $statements {
        if {[lindex $statement 0] eq "attribute" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    return $default
}

# Return a dict of ANT cell to {clock PIN edge rise|fall data PINS}
proc ::phase::read_liberty {path} {
    set tokens [liberty_tokens [read_text Liberty $path] $path]
    set index 0
    set libraries [groups [liberty_body tokens index $path] library]
    if {[llength $libraries] != 1} {
        error "phase: $path holds [llength $libraries] library groups, expected 1"
    }
    set cells [dict create]
    foreach cell [groups [lindex $libraries 0 3] cell] {
        set name [lindex $cell 2 0]
        set body [lindex $cell 3]
        set flops [groups $body ff]
        if {![llength $flops]} continue
        if {[llength $flops] > 1} {
            error "phase: $path cell $name has [llength $flops] ff groups"
        }

        # Take the evaluating edge from clocked_on
        set clocked_on [attribute [lindex $flops 0 3] clocked_on]
        if {![regexp {^\s*(!?)\s*(\w+)\s*$} $clocked_on -> invert clock]} {
            error "phase: $path cell $name: clocked_on \"$clocked_on\" is not a pin or its inverse"
        }
        set edge [expr {$invert eq "!" ? "fall" : "rise"}]
        set setup [expr {$edge eq "rise" ? "setup_rising" : "setup_falling"}]

        set inputs {}
        set clock_pins {}
        foreach pin [groups $body pin] {
            if {[attribute [lindex $pin 3] direction] ne "input"} continue
            foreach pin_name [lindex $pin 2] {
                lappend inputs $pin_name [lindex $pin 3]
                if {[attribute [lindex $pin 3] clock] eq "true"} {
                    lappend clock_pins $pin_name
                }
            }
        }
        if {$clock ni $clock_pins} {
            error "phase: $path cell $name: clocked_on names $clock, which is not a clock input"
        }

        # Every other input must have its setup on the evaluating edge
        set data {}
        foreach {pin_name pin_body} $inputs {
            if {$pin_name eq $clock} continue
            set found 0
            foreach timing [groups $pin_body timing] {
                set type [attribute [lindex $timing 3] timing_type]
                set related [attribute [lindex $timing 3] related_pin]
                if {[string match setup_* $type] && $related eq $clock} {
                    if {$type ne $setup} {
                        error "phase: $path cell $name pin $pin_name: $type disagrees with clocked_on \"$clocked_on\""
                    }
                    set found 1
                }
            }
            if {!$found} {
                error "phase: $path cell $name pin $pin_name has no $setup check to $clock"
            }
            lappend data $pin_name
        }
        if {![llength $data]} {
            error "phase: $path cell $name has no data input"
        }
        dict set cells $name [dict create clock $clock edge $edge data $data]
    }
    if {![dict size $cells]} {
        error "phase: $path has no cell with an ff group"
    }
    return $cells
}

# OpenSTA run

proc ::phase::sta_script {liberty netlist sdc top cells} {
    variable PathLimit
    set pins [dict create]
    dict for {cell description} $cells {
        dict set pins $cell [dict get $description data]
    }
    set limits "-group_path_count $PathLimit -endpoint_path_count $PathLimit"
    return [string map [list @LIMITS@ $limits @PINS@ [list $pins]] [join [list \
        [list read_liberty $liberty] \
        [list read_verilog $netlist] \
        [list link_design $top] \
        [list read_sdc $sdc] \
        {
proc phase_report {kind name objects} {
    puts [list phase-begin $kind $name]
    report_checks -to $objects -path_delay max -unconstrained -format json @LIMITS@
    puts phase-end
}

set ant_pins @PINS@
foreach instance [get_cells -hierarchical *] {
    if {[get_property $instance is_hierarchical]} continue
    set name [get_full_name $instance]
    set cell [get_property $instance ref_name]
    set linked [expr {[get_property $instance liberty_cell] ne "NULL"}]
    puts [list phase-instance $name $cell $linked]
    if {![dict exists $ant_pins $cell]} continue
    foreach pin [get_pins -of_objects $instance] {
        set port [get_property $pin lib_pin_name]
        if {$port in [dict get $ant_pins $cell]} {
            phase_report pin [get_full_name $pin] $pin
        }
    }
}
foreach port [all_outputs] {
    phase_report output [get_full_name $port] $port
}
puts phase-done
}] \n]]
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

# Read the whole sta output into {instances {...} reports {...} messages {...}}
proc ::phase::parse_output {output} {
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
    return [dict create instances $instances reports $reports messages $messages]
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
        read_text netlist $netlist
        read_text SDC $sdc

        # Read the ANT cells
        puts "phase: reading [lindex $arguments 0]"
        set cells [read_liberty $liberty]
        dict for {cell description} $cells {
            puts "phase:   $cell evaluates on [dict get $description clock] [dict get $description edge],\
                data [join [dict get $description data] {, }]"
        }

        # Run sta
        puts "phase: running sta on [lindex $arguments 1], top $top, with [lindex $arguments 2]"
        set parsed [parse_output [run_sta [sta_script $liberty $netlist $sdc $top $cells]]]
        foreach message [dict get $parsed messages] {
            puts "phase: sta: $message"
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
