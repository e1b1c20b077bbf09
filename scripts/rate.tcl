# Clock rate of a routed block

source [file join [file dirname [file normalize [info script]]] rate_judge.tcl]

namespace eval ::rate {
    variable Usage "usage: RATE_ARGS=\"-netlist FILE -top MODULE -sdc FILE -spef FILE -liberty CORNER FILE ?-liberty CORNER FILE ...? -phase FILE -out FOLDER\" sta -no_init -no_splash -exit scripts/rate.tcl"

    # Path ends and check rows asked of OpenSTA; a query that reaches the limit fails
    variable Limit 10000

    variable Digits 6
}

proc ::rate::say {text} {
    puts "rate: $text"
    flush stdout
}

# Arguments

# Read RATE_ARGS into a dict, because sta passes no arguments to its command file
proc ::rate::arguments {} {
    variable Usage
    if {![info exists ::env(RATE_ARGS)]} {
        error "rate: RATE_ARGS is not set\n$Usage"
    }
    if {[catch {llength $::env(RATE_ARGS)}]} {
        error "rate: RATE_ARGS is not a list of words"
    }
    set words $::env(RATE_ARGS)
    set settings [dict create liberty {}]
    while {[llength $words]} {
        set words [lassign $words option]
        switch -- $option {
            -netlist - -top - -sdc - -spef - -phase - -out {
                if {![llength $words]} {
                    error "rate: $option needs a value\n$Usage"
                }
                set words [lassign $words value]
                dict set settings [string range $option 1 end] $value
            }
            -liberty {
                if {[llength $words] < 2} {
                    error "rate: -liberty needs a corner and a file\n$Usage"
                }
                set words [lassign $words corner path]
                if {[dict exists $settings liberty $corner]} {
                    error "rate: corner $corner given twice"
                }
                dict set settings liberty $corner $path
            }
            default {
                error "rate: unknown argument \"$option\"\n$Usage"
            }
        }
    }
    foreach key {netlist top sdc spef phase out} {
        if {![dict exists $settings $key]} {
            error "rate: -$key is missing\n$Usage"
        }
    }
    if {![dict size [dict get $settings liberty]]} {
        error "rate: no -liberty given\n$Usage"
    }
    return $settings
}

# Fail on any input file that cannot be read
proc ::rate::check_files {settings} {
    set files [list netlist [dict get $settings netlist] SDC [dict get $settings sdc] \
        SPEF [dict get $settings spef] "phase file" [dict get $settings phase]]
    dict for {corner path} [dict get $settings liberty] {
        lappend files "Liberty of $corner" $path
    }
    foreach {kind path} $files {
        if {![file isfile $path] || ![file readable $path]} {
            error "rate: cannot read $kind $path"
        }
    }
}

# OpenSTA queries

# Run a report command and return what it printed
proc ::rate::captured {command} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $command} message options]
    set text [sta::redirect_string_end]
    if {$failed} {
        return -options $options $message
    }
    return $text
}

proc ::rate::edge_name {transition} {
    switch -- $transition {
        ^ - rise {return rise}
        v - fall {return fall}
    }
    error "rate: unknown clock edge \"$transition\""
}

# Path ends of one check at one corner, one a line with its launch and
# capture edges
proc ::rate::path_records {check corner clock} {
    variable Limit
    set delay [expr {$check eq "setup" ? "max" : "min"}]
    set records {}
    foreach launch {rise fall} {
        foreach capture {rise fall} {
            set ends [find_timing_paths -path_delay $delay -corner $corner \
                -${launch}_from $clock -${capture}_to $clock \
                -group_path_count $Limit -endpoint_path_count 1]
            if {[llength $ends] >= $Limit} {
                error "rate: $Limit $check path ends or more at $corner, so some may be missing"
            }
            foreach path_end $ends {
                set start [get_property $path_end startpoint]
                set end [get_property $path_end endpoint]
                set target [edge_name [[$path_end target_clk_edge] transition]]
                if {$target ne $capture} {
                    error "rate: [get_full_name $end] asked for a $capture capture and found $target"
                }
                if {[$start is_top_level_port]} {
                    set kind input
                } elseif {[$end is_top_level_port]} {
                    set kind output
                } else {
                    set kind register
                }
                lappend records [list $check $corner $kind $launch $capture \
                    [get_property $path_end slack] [get_full_name $start] [get_full_name $end]]
            }
        }
    }
    return $records
}

# Rows of report_check_types for one check, as lists of words
proc ::rate::check_rows {check corner} {
    variable Limit
    variable Digits
    set text [captured [list report_check_types -$check -corner $corner \
        -max_count $Limit -digits $Digits -no_line_splits]]
    set number {[-+]?[0-9]+\.[0-9]+}
    set rows {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq "" || [regexp {^-+$} $line] || $line eq "max slew"
            || [regexp {^\s*Required\s+Actual$} $line]
            || [regexp {^Pin\s+(Width\s+Width|Limit\s+Slew)\s+Slack$} $line]} {
            continue
        }
        if {![regexp "^(\\S+)(?: \\((high|low)\\))?\\s+($number)\\s+($number)\\s+($number) \\((MET|VIOLATED)\\)\$" \
                $line -> pin sense first second slack]} {
            error "rate: unparsed line of report_check_types -$check at $corner: $line"
        }
        lappend rows [list $pin $sense $first $second $slack]
    }
    if {[llength $rows] >= $Limit} {
        error "rate: $Limit $check rows or more at $corner, so some may be missing"
    }
    return $rows
}

proc ::rate::pulse_records {corner} {
    set records {}
    foreach row [check_rows min_pulse_width $corner] {
        lassign $row pin sense required actual slack
        if {$sense eq ""} {
            error "rate: pulse width row of $pin at $corner names no clock level"
        }
        lappend records [list pulse $corner $pin $sense $required $actual $slack]
    }
    return $records
}

proc ::rate::slew_records {corner} {
    set records {}
    foreach row [check_rows max_slew $corner] {
        lassign $row pin sense limit slew slack
        if {$sense ne ""} {
            error "rate: max slew row of $pin at $corner names a clock level"
        }
        lappend records [list slew $corner $pin $limit $slew $slack]
    }
    return $records
}

# Count the drivers that the SPEF leaves without parasitics
proc ::rate::annotation {} {
    set text [captured {report_parasitic_annotation}]
    if {![regexp {Found (\d+) unannotated drivers\.} $text -> unannotated]
        || ![regexp {Found (\d+) partially unannotated drivers\.} $text -> partial]} {
        error "rate: unparsed report_parasitic_annotation: [string trim $text]"
    }
    return [list annotation $unannotated $partial]
}

# Make the clock again with another period and the same sources
proc ::rate::set_period {clock period} {
    set name [get_name $clock]
    set sources [$clock sources]
    create_clock -name $name -period $period -waveform [list 0 [expr {$period / 2.0}]] $sources
    set clock [get_clocks $name]
    set_propagated_clock $clock
    return $clock
}

# Measure the block and return the records of the dump
proc ::rate::measure {settings} {
    set corners [dict keys [dict get $settings liberty]]

    # Load the block
    define_corners {*}$corners
    dict for {corner path} [dict get $settings liberty] {
        say "reading $path for $corner"
        read_liberty -corner $corner $path
    }
    read_verilog [dict get $settings netlist]
    link_design [dict get $settings top]
    read_sdc [dict get $settings sdc]
    read_spef [dict get $settings spef]

    say "read [dict get $settings netlist], [dict get $settings sdc] and [dict get $settings spef]"

    set clocks [get_clocks -quiet *]
    if {[llength $clocks] != 1} {
        error "rate: the SDC defines [llength $clocks] clocks, expected 1"
    }
    # Take the port budgets, shares of the half-period, from the SDC's own variables
    foreach side {input output} {
        if {![info exists ::${side}_share] || ![string is double -strict [set ::${side}_share]]} {
            error "rate: the SDC sets no ${side}_share, the share of the half-period its $side delays take"
        }
    }
    set clock [lindex $clocks 0]
    set period [get_property $clock period]
    lassign [$clock waveform] rise fall
    set seconds [$clock period]
    set records [list \
        [list clock [get_name $clock] $period [format %.6f [expr {$rise / $seconds}]] \
            [format %.6f [expr {$fall / $seconds}]] [expr {[$clock is_propagated] ? "propagated" : "ideal"}]] \
        [annotation] [list shares $::input_share $::output_share]]

    # Measure every corner at the SDC period
    foreach corner $corners {
        lappend records [list corner $corner [dict get $settings liberty $corner]]
        foreach check {setup hold} {
            lappend records {*}[path_records $check $corner $clock]
        }
        set pulses [pulse_records $corner]
        dict set pulses_of $corner $pulses
        lappend records {*}$pulses {*}[slew_records $corner]
        say "measured $corner at [format %.3f $period] ns"
    }

    # Check the pulse widths again at the period each corner derives
    foreach corner $corners {
        set pulses [lmap line [dict get $pulses_of $corner] {record_of $line "$corner pulse widths"}]
        if {![llength $pulses]} {
            error "rate: no minimum pulse width check at $corner"
        }
        set derived [round_up [lindex [pulse_figure $pulses $period] 0]]
        set clock [set_period $clock $derived]
        set confirmed [pulse_records $corner]
        if {![llength $confirmed]} {
            error "rate: no minimum pulse width check at $corner in the run at [format %.2f $derived] ns"
        }
        lassign [least_slack [lmap line $confirmed {record_of $line "$corner pulse widths"}]] slack
        lappend records [list confirm $corner [format %.2f $derived] $slack [llength $confirmed]]
        say "pulse widths at $corner checked again at [format %.2f $derived] ns"
    }
    lappend records end
    return $records
}

proc ::rate::write_figures {path records settings} {
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel "# Generated by scripts/rate.tcl from [dict get $settings netlist], [dict get $settings sdc] and\
        [dict get $settings spef] on [clock format [clock seconds] -format %Y-%m-%d]"
    foreach record $records {
        puts $channel $record
    }
    close $channel
    file rename -force $path.new $path
}

proc ::rate::main {} {
    set report ""
    try {
        set settings [arguments]
        set out [dict get $settings out]
        set figures [file join $out rate_figures.txt]
        set report [file join $out rate.rpt]
        file delete $figures $report
        check_files $settings
        set records [measure $settings]
        write_figures $figures $records $settings
        say "wrote $figures"
    } on error {message} {
        set lines [split "error: [regsub {^rate: } $message {}]" \n]
        return [report $lines 1 $report "scripts/rate.tcl"]
    }
    return [judge_file $figures [dict get $settings phase] $report "scripts/rate.tcl from $figures"]
}

if {[catch {::rate::main} code]} {
    puts "rate: error: internal: $code"
    puts "RATE FAIL"
    exit 1
}
exit $code
