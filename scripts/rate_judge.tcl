# Clock rate judging

source [file join [file dirname [file normalize [info script]]] hold_time.tcl]

namespace eval ::rate {
    variable JudgeUsage "usage: tclsh scripts/rate_judge.tcl FIGURES PHASE_FILE ?REPORT?"

    # Corners the rate is taken at, in the order a tie is reported
    variable Corners {ss ss_cold}

    # Margin on the worst half-cycle path
    variable PathMargin 1.2

    # Step the stated period is rounded up to, and the room the SDC may leave above it, in ns
    variable Step 0.01
    variable Room 0.01

    # Rounding allowance for figures printed to 1 fs
    variable Tolerance 1e-6

    # Fields of each record after its type
    variable Records {
        clock      {name period rise fall propagation}
        annotation {unannotated partial}
        shares     {input output}
        corner     {corner liberty}
        setup      {corner kind launch capture slack start end}
        hold       {corner kind launch capture slack start end}
        pulse      {corner pin sense required actual slack}
        slew       {corner pin limit slew slack}
        confirm    {corner period slack count}
        end        {}
    }
    variable Numbers {period rise fall unannotated partial input output slack required actual limit slew count}
}

proc ::rate::Number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "rate: $where: \"$text\" is not a number"
    }
    return [expr {double($text)}]
}

proc ::rate::Field {record name} {
    return [dict get $record $name]
}

# Period rounded up to the step
proc ::rate::round_up {value} {
    variable Step
    variable Tolerance
    set per_ns [expr {round(1.0 / $Step)}]
    return [expr {ceil($value * $per_ns - $Tolerance) / double($per_ns)}]
}

# Figures dump

# Turn one line of the dump into a dict of its fields and its type
proc ::rate::record_of {line where} {
    variable Records
    variable Numbers
    if {[catch {llength $line} count]} {
        error "rate: $where: garbled line"
    }
    set type [lindex $line 0]
    if {![dict exists $Records $type]} {
        error "rate: $where: unknown record \"$type\""
    }
    set names [dict get $Records $type]
    if {$count != [llength $names] + 1} {
        error "rate: $where: $type takes [llength $names] fields, found [expr {$count - 1}]"
    }
    set record [dict create type $type]
    foreach name $names value [lrange $line 1 end] {
        if {$name in $Numbers} {
            set value [Number $value $where]
        }
        dict set record $name $value
    }
    return $record
}

# Read the dump into a dict: clock, annotation, corners (in order) and
# records, a list of dicts that each hold their type
proc ::rate::read_figures {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "rate: cannot read figures $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set figures [dict create clock {} annotation {} shares {} corners {} records {}]
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {$ended} {
            error "rate: $where: text after the end line"
        }
        set record [record_of $line $where]
        set type [Field $record type]

        # Check the words of each record
        switch -- $type {
            end {
                set ended 1
                continue
            }
            clock {
                if {[llength [dict get $figures clock]]} {
                    error "rate: $where: a second clock"
                }
                if {[Field $record propagation] ni {propagated ideal}} {
                    error "rate: $where: clock propagation \"[Field $record propagation]\" is not propagated or ideal"
                }
                if {[Field $record period] <= 0} {
                    error "rate: $where: the clock period must be positive"
                }
                dict set figures clock $record
                continue
            }
            annotation {
                if {[llength [dict get $figures annotation]]} {
                    error "rate: $where: a second annotation line"
                }
                dict set figures annotation $record
                continue
            }
            shares {
                if {[llength [dict get $figures shares]]} {
                    error "rate: $where: a second shares line"
                }
                foreach side {input output} {
                    if {[Field $record $side] < 0 || [Field $record $side] >= 1} {
                        error "rate: $where: the $side share of the half-period must lie from 0 to below 1"
                    }
                }
                dict set figures shares $record
                continue
            }
            corner {
                if {[Field $record corner] in [dict get $figures corners]} {
                    error "rate: $where: corner [Field $record corner] given twice"
                }
                dict lappend figures corners [Field $record corner]
                continue
            }
            setup - hold {
                if {[Field $record kind] ni {register input output}} {
                    error "rate: $where: path kind \"[Field $record kind]\" is not register, input or output"
                }
                foreach edge {launch capture} {
                    if {[Field $record $edge] ni {rise fall}} {
                        error "rate: $where: $edge edge \"[Field $record $edge]\" is not rise or fall"
                    }
                }
            }
            pulse {
                if {[Field $record sense] ni {high low}} {
                    error "rate: $where: pulse sense \"[Field $record sense]\" is not high or low"
                }
            }
            confirm {
                if {[Field $record count] < 1 || [Field $record count] != round([Field $record count])} {
                    error "rate: $where: the confirming run must count one pin or more"
                }
            }
        }
        if {[Field $record corner] ni [dict get $figures corners]} {
            error "rate: $where: corner [Field $record corner] is not declared"
        }
        dict lappend figures records $record
    }
    if {!$ended} {
        error "rate: $path ends before its end line"
    }
    foreach type {clock annotation shares} {
        if {![llength [dict get $figures $type]]} {
            error "rate: $path has no $type line"
        }
    }
    return $figures
}

# Records of one type at one corner, in the order given
proc ::rate::records {figures type corner} {
    set result {}
    foreach record [dict get $figures records] {
        if {[Field $record type] eq $type && [Field $record corner] eq $corner} {
            lappend result $record
        }
    }
    return $result
}

# Path records of one check and kind (register, input, output, or port
# for both of the last two) at one corner
proc ::rate::paths {figures check corner kind} {
    set kinds [expr {$kind eq "port" ? {input output} : [list $kind]}]
    return [lmap record [records $figures $check $corner] {
        expr {[Field $record kind] in $kinds ? $record : [continue]}
    }]
}

# Figures

# Worst half-cycle path: {figure record needed others}, where others
# lists the paths that do not run between opposite edges
proc ::rate::path_figure {records period} {
    variable PathMargin
    set worst {}
    set needed 0.0
    set others {}
    foreach record $records {
        if {[Field $record launch] eq [Field $record capture]} {
            lappend others $record
            continue
        }
        set half [expr {$period / 2.0 - [Field $record slack]}]
        if {![llength $worst] || $half > $needed} {
            set worst $record
            set needed $half
        }
    }
    if {![llength $worst]} {
        error "rate: no half-cycle register-to-register path"
    }
    return [list [expr {2.0 * $needed * $PathMargin}] $worst $needed $others]
}

# Shortest period that passes every pulse width: {figure record}
proc ::rate::pulse_figure {records period} {
    if {![llength $records]} {
        error "rate: no minimum pulse width check"
    }
    set worst {}
    set figure 0.0
    foreach record $records {
        set needed [expr {$period - 2.0 * [Field $record slack]}]
        if {![llength $worst] || $needed > $figure} {
            set worst $record
            set figure $needed
        }
    }
    return [list $figure $worst]
}

# Shortest period that passes every hold between opposite edges: {figure record}
#
# Such a hold is met when the next data, launched half a period after the
# edge it is checked on, comes late enough, so its slack grows by half of
# any growth of the period. A hold between equal edges does not move with
# the period and gives no figure. With no hold between opposite edges the
# figure is zero.
proc ::rate::hold_figure {records period} {
    set worst {}
    set figure 0.0
    foreach record $records {
        if {[Field $record launch] eq [Field $record capture]} continue
        set needed [expr {$period - 2.0 * [Field $record slack]}]
        if {![llength $worst] || $needed > $figure} {
            set worst $record
            set figure [expr {max($needed, 0.0)}]
        }
    }
    return [list $figure $worst]
}

# Shortest period at which every port path meets setup with its port budget
# a share of the half-period: {figure record}
#
# A path between opposite edges has half the period less the budget, one
# between equal edges the whole period less the budget.
proc ::rate::port_figure {records period shares} {
    set worst {}
    set figure 0.0
    foreach record $records {
        set share [Field $shares [Field $record kind]]
        if {[Field $record launch] ne [Field $record capture]} {
            set needed [expr {$period - 2.0 * [Field $record slack] / (1.0 - $share)}]
        } else {
            set needed [expr {$period - [Field $record slack] / (1.0 - $share / 2.0)}]
        }
        if {![llength $worst] || $needed > $figure} {
            set worst $record
            set figure [expr {max($needed, 0.0)}]
        }
    }
    return [list $figure $worst]
}

# Least slack of a list of records: {slack record}
proc ::rate::least_slack {records} {
    set worst {}
    foreach record $records {
        if {![llength $worst] || [Field $record slack] < [Field $worst slack]} {
            set worst $record
        }
    }
    if {![llength $worst]} {
        return {}
    }
    return [list [Field $worst slack] $worst]
}

# Judging

# Judge the figures against the longest half-period and return
# {lines failures stated}
proc ::rate::judge {figures longest_half} {
    variable Corners
    variable Room
    variable Tolerance
    set lines {}
    set failures 0

    # Clock and parasitics
    set clock [dict get $figures clock]
    set period [Field $clock period]
    set line [format "clock %s, SDC period %.4f ns, %s" [Field $clock name] $period [Field $clock propagation]]
    if {[Field $clock propagation] ne "propagated"} {
        append line ": FAIL, the clock must be propagated"
        incr failures
    }
    lappend lines $line
    if {abs([Field $clock rise]) > $Tolerance || abs([Field $clock fall] - 0.5) > $Tolerance} {
        lappend lines [format "clock waveform rises at %.4f and falls at %.4f of the period: FAIL, the phases must be equal" \
            [Field $clock rise] [Field $clock fall]]
        incr failures
    }
    set annotation [dict get $figures annotation]
    set line [format "parasitics: %d drivers unannotated, %d partially" \
        [expr {round([Field $annotation unannotated])}] [expr {round([Field $annotation partial])}]]
    if {[Field $annotation unannotated] > 0 || [Field $annotation partial] > 0} {
        append line ": FAIL"
        incr failures
    }
    lappend lines $line

    set binding {}
    foreach corner $Corners {
        if {$corner ni [dict get $figures corners]} {
            error "rate: no figures for corner $corner"
        }

        # Worst half-cycle path
        set registers [paths $figures setup $corner register]
        if {![llength $registers]} {
            error "rate: no register-to-register path at $corner"
        }
        lassign [path_figure $registers $period] path_value path_record needed others
        lappend lines [format "%s path %.4f ns, %s -> %s (%s to %s) needs %.4f ns of the half-period" \
            $corner $path_value [Field $path_record start] [Field $path_record end] \
            [Field $path_record launch] [Field $path_record capture] $needed]
        foreach record $others {
            lappend lines [format "%s path %s -> %s runs from the %s edge to the %s edge: FAIL, not a half-cycle path" \
                $corner [Field $record start] [Field $record end] [Field $record launch] [Field $record capture]]
            incr failures
        }

        # Pulse width, derived and confirmed
        set pulses [records $figures pulse $corner]
        if {![llength $pulses]} {
            error "rate: no minimum pulse width check at $corner"
        }
        lassign [pulse_figure $pulses $period] pulse_value pulse_record
        set confirms [records $figures confirm $corner]
        if {[llength $confirms] != 1} {
            error "rate: [llength $confirms] confirming pulse width runs at $corner, expected 1"
        }
        set confirm [lindex $confirms 0]
        if {abs([Field $confirm period] - [round_up $pulse_value]) > $Tolerance} {
            error [format "rate: the pulse width at %s was confirmed at %.4f ns, not at its derived %.2f ns" \
                $corner [Field $confirm period] [round_up $pulse_value]]
        }
        if {[Field $confirm count] != [llength $pulses]} {
            error [format "rate: the confirming pulse width run at %s checked %d pins, not %d" \
                $corner [expr {round([Field $confirm count])}] [llength $pulses]]
        }
        set line [format "%s pulse width %.4f ns, %s %s needs %.4f ns, least slack %.4f ns in the run at %.2f ns" \
            $corner $pulse_value [Field $pulse_record pin] [Field $pulse_record sense] \
            [Field $pulse_record required] [Field $confirm slack] [Field $confirm period]]
        if {[Field $confirm slack] < 0} {
            append line ": FAIL"
            incr failures
        }
        lappend lines $line

        # Max slew
        set slews [records $figures slew $corner]
        if {![llength $slews]} {
            error "rate: no max slew check at $corner"
        }
        set over [lmap record $slews {
            expr {[Field $record slack] < 0 ? $record : [continue]}
        }]
        if {[llength $over]} {
            set names [lmap record $over {
                format "%s (slew %.4f, limit %.4f)" [Field $record pin] [Field $record slew] [Field $record limit]
            }]
            lappend lines [format "%s max slew FAIL, %d of %d pins over their limit: %s" \
                $corner [llength $over] [llength $slews] [join $names {, }]]
            incr failures
        } else {
            lassign [least_slack $slews] slack
            lappend lines [format "%s max slew pass, least slack %.4f ns over %d pins" $corner $slack [llength $slews]]
        }

        # Hold of the register paths and both checks of the port paths
        foreach {check path_kind label} {hold register "hold slack" setup port "port setup slack" hold port "port hold slack"} {
            set found [paths $figures $check $corner $path_kind]
            if {![llength $found]} {
                error "rate: no $path_kind path with a $check check at $corner"
            }
            lassign [least_slack $found] slack record
            set line [format "%s %s %.4f ns, %s -> %s" $corner $label $slack [Field $record start] [Field $record end]]
            if {$slack < 0} {
                append line ": FAIL"
                incr failures
            }
            lappend lines $line
        }

        # Holds between opposite edges, which move with the period
        lassign [hold_figure [paths $figures hold $corner register] $period] hold_value hold_record
        if {[llength $hold_record]} {
            lappend lines [format "%s hold %.4f ns, %s -> %s (%s to %s) has %.4f ns of slack" \
                $corner $hold_value [Field $hold_record start] [Field $hold_record end] \
                [Field $hold_record launch] [Field $hold_record capture] [Field $hold_record slack]]
        } else {
            lappend lines "$corner hold: no hold between opposite edges"
        }

        # Port paths with their budgets
        lassign [port_figure [paths $figures setup $corner port] $period [dict get $figures shares]] port_value port_record
        lappend lines [format "%s port path %.4f ns, %s -> %s (%s to %s, %s share %.2f) has %.4f ns of slack" \
            $corner $port_value [Field $port_record start] [Field $port_record end] \
            [Field $port_record launch] [Field $port_record capture] [Field $port_record kind] \
            [Field [dict get $figures shares] [Field $port_record kind]] [Field $port_record slack]]

        # Largest figure of the corner, the path first on a tie
        foreach {name value} [list path $path_value "pulse width" $pulse_value hold $hold_value "port path" $port_value] {
            if {![llength $binding] || $value > [lindex $binding 2]} {
                set binding [list $name $corner $value]
            }
        }
    }

    # Stated period against the SDC and the half-period limit
    lassign $binding name corner value
    set stated [round_up $value]
    lappend lines [format "binding figure: %s at %s, %.4f ns" $name $corner $value]
    lappend lines [format "stated period %.2f ns" $stated]
    set line [format "SDC period %.4f ns" $period]
    if {$period < $stated - $Tolerance} {
        append line [format ": FAIL, below the stated period %.2f ns" $stated]
        incr failures
    } elseif {$period > $stated + $Room + $Tolerance} {
        append line [format ": FAIL, more than %.2f ns above the stated period %.2f ns" $Room $stated]
        incr failures
    } else {
        append line [format " within %.2f ns above the stated period" $Room]
    }
    lappend lines $line
    set line [format "half-period %.4f ns, longest allowed %.4f ns" [expr {$period / 2.0}] $longest_half]
    if {$period / 2.0 > $longest_half + $Tolerance} {
        append line ": FAIL"
        incr failures
    }
    lappend lines $line
    return [list $lines $failures $stated]
}

# Print the lines and the verdict, write them to the report when one is
# named, and return the exit code
proc ::rate::report {lines failures report_path generator} {
    set verdict [expr {$failures ? "RATE FAIL" : "RATE PASS"}]
    set body [concat [lmap line $lines {string cat "rate: " $line}] [list $verdict]]
    puts [join $body \n]
    if {$report_path ne ""} {
        file mkdir [file dirname $report_path]
        set channel [open $report_path w]
        puts $channel "# Generated by $generator on [clock format [clock seconds] -format %Y-%m-%d]"
        puts $channel [join $body \n]
        close $channel
    }
    return [expr {$failures ? 1 : 0}]
}

# Judge a dump against the phase file and report it
proc ::rate::judge_file {figures_path phase_path report_path generator} {
    try {
        set figures [read_figures $figures_path]
        set longest_half [::holdtime::read_limit $phase_path]
        lassign [judge $figures $longest_half] lines failures stated
    } on error {message} {
        set lines [list "error: [regsub {^(rate|hold_time): } $message {}]"]
        set failures 1
    }
    return [report $lines $failures $report_path $generator]
}

proc ::rate::judge_main {arguments} {
    variable JudgeUsage
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        puts $JudgeUsage
        puts "RATE FAIL"
        return 1
    }
    lassign $arguments figures phase report
    return [judge_file $figures $phase $report "scripts/rate_judge.tcl from $figures and $phase"]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::rate::judge_main $::argv} code]} {
        puts "rate: error: internal: $code"
        puts "RATE FAIL"
        exit 1
    }
    exit $code
}
