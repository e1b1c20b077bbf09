# Clock rate tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set judge_script [file join $root scripts rate_judge.tcl]
set sta_script [file join $root scripts rate.tcl]
set cases [file join $here cases rate]
set fixtures [file join $here fixtures rate]
source $judge_script

# Helpers

proc case {name} {
    return [file join $::cases $name]
}

proc problem {script} {
    try {
        uplevel 1 $script
    } on error message {
        return $message
    }
    return "no error"
}

# Judge a case and return {failures stated lines}
proc judged {name {phase phase.txt}} {
    set figures [::rate::read_figures [case $name]]
    lassign [::rate::judge $figures [::holdtime::read_limit [case $phase]]] lines failures stated
    return [list $failures [format %.2f $stated] $lines]
}

proc failures {name {phase phase.txt}} {
    lassign [judged $name $phase] failures stated lines
    return [list $failures [lmap line $lines {
        expr {[string match *FAIL* $line] ? $line : [continue]}
    }]]
}

proc line_of {lines pattern} {
    return [lsearch -inline -glob $lines $pattern]
}

proc records {args} {
    return [lmap {name slack} $args {dict create type hold name $name slack $slack}]
}

# Run a command and return {exit_code last_line output}
proc run {command} {
    set code 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status ne "CHILDSTATUS"} {
            return [list crashed "" $output]
        }
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    puts $output
    set last [lindex [split [string trimright $output \n] \n] end]
    return [list $code $last $output]
}

# Run the OpenSTA part with RATE_ARGS, or without it when given none
proc rate_sta {arguments} {
    set saved [expr {[info exists ::env(RATE_ARGS)] ? $::env(RATE_ARGS) : ""}]
    unset -nocomplain ::env(RATE_ARGS)
    if {[llength $arguments]} {
        set ::env(RATE_ARGS) $arguments
    }
    try {
        return [run [list sta -no_init -no_splash -exit $::sta_script]]
    } finally {
        unset -nocomplain ::env(RATE_ARGS)
        if {$saved ne ""} {
            set ::env(RATE_ARGS) $saved
        }
    }
}

# Arguments of the central block with the committed SPEF fixture
proc central_arguments {out args} {
    set settings [dict create \
        -netlist [file join $::root blocks central central.v] -top central \
        -sdc [file join $::root blocks central central.sdc] \
        -spef [file join $::fixtures central.spef] \
        -phase [file join $::root lib ugant_phase.txt] -out $out]
    foreach {option value} $args {
        dict set settings $option $value
    }
    return [concat [dict get $settings] \
        -liberty ss [file join $::root lib ugant_ss_1p08V_125C.lib] \
        -liberty ss_cold [file join $::root lib ugant_ss_1p08V_m40C.lib]]
}

# Rounding

test round-exact {a figure on the step stays} -body {
    list [::rate::round_up 4.8] [::rate::round_up 4.94] [::rate::round_up [expr {2 * (2.4 - 0.4) * 1.2}]]
} -result {4.8 4.94 4.8}

test round-up {a figure just above the step goes to the next one} -body {
    list [::rate::round_up 4.80024] [::rate::round_up 4.9400101] [::rate::round_up 5.008212]
} -result {4.81 4.95 5.01}

# Limits

test good {the worst path at ss_cold binds and the SDC states its period} -body {
    lassign [judged good.txt] failures stated lines
    list $failures $stated [line_of $lines "binding figure:*"] [line_of $lines "ss_cold path *"]
} -result {0 4.80 {binding figure: path at ss_cold, 4.8000 ns} {ss_cold path 4.8000 ns, stage_b/Y -> stage_c/A (fall to rise) needs 2.0000 ns of the half-period}}

test margin-passed {a path needing 2.0 ns of the half-period passes at 4.80 ns} -body {
    failures good.txt
} -result {0 {}}

test margin-missed {a path needing 2.0 ns of the half-period fails at 4.79 ns} -body {
    failures margin_missed.txt
} -result {1 {{SDC period 4.7900 ns: FAIL, below the stated period 4.80 ns}}}

test rounding-passed {a figure of 4.80024 ns is stated as 4.81 ns} -body {
    lrange [judged rounding_passed.txt] 0 1
} -result {0 4.81}

test rounding-missed {a figure of 4.80024 ns fails an SDC of 4.80 ns} -body {
    failures rounding_missed.txt
} -result {1 {{SDC period 4.8000 ns: FAIL, below the stated period 4.81 ns}}}

test room-passed {an SDC 0.01 ns above the stated period passes} -body {
    lrange [judged room_passed.txt] 0 1
} -result {0 4.80}

test room-missed {an SDC 0.02 ns above the stated period fails} -body {
    failures room_missed.txt
} -result {1 {{SDC period 4.8200 ns: FAIL, more than 0.01 ns above the stated period 4.80 ns}}}

test limit-passed {a half-period equal to the longest allowed passes} -body {
    failures good.txt limit_passed.txt
} -result {0 {}}

test limit-missed {a half-period 1 ps above the longest allowed fails} -body {
    failures good.txt limit_missed.txt
} -result {1 {{half-period 2.4000 ns, longest allowed 2.3990 ns: FAIL}}}

test hold-zero {a register hold slack of 0 passes} -body {
    failures hold_zero.txt
} -result {0 {}}

test hold-negative {a register hold slack of -1 ps fails} -body {
    failures hold_negative.txt
} -result {1 {{ss hold slack -0.0010 ns, stage_a/X -> stage_b/A: FAIL}}}

test port-setup-zero {a port setup slack of 0 passes} -body {
    failures port_setup_zero.txt
} -result {0 {}}

test port-setup-negative {a port setup slack of -1 ps fails, and the port path then needs a longer period than the SDC's} -body {
    failures port_setup_negative.txt
} -result {2 {{ss_cold port setup slack -0.0010 ns, stage_b/Y -> out[1]: FAIL} {SDC period 4.8000 ns: FAIL, below the stated period 4.81 ns}}}

test port-hold-zero {a port hold slack of 0 passes} -body {
    failures port_hold_zero.txt
} -result {0 {}}

test port-hold-negative {a port hold slack of -1 ps fails} -body {
    failures port_hold_negative.txt
} -result {1 {{ss_cold port hold slack -0.0010 ns, in_a -> stage_a/A: FAIL}}}

test slew-zero {a max slew slack of 0 passes} -body {
    lassign [judged slew_zero.txt] failures stated lines
    list $failures [line_of $lines "ss_cold max slew*"]
} -result {0 {ss_cold max slew pass, least slack 0.0000 ns over 2 pins}}

test slew-violation {pins over their max slew fail and are named} -body {
    failures slew_violation.txt
} -result {1 {{ss_cold max slew FAIL, 2 of 3 pins over their limit: stage_a/A (slew 0.6410, limit 0.6400), stage_b/A (slew 0.8400, limit 0.6400)}}}

test confirm-zero {pulse widths confirmed with a slack of 0 pass} -body {
    lassign [judged good.txt] failures stated lines
    line_of $lines "ss_cold pulse width*"
} -result {ss_cold pulse width 4.3600 ns, stage_b/CLK low needs 2.1800 ns, least slack 0.0000 ns in the run at 4.36 ns}

test confirm-negative {pulse widths that fail their confirming run fail} -body {
    failures confirm_negative.txt
} -result {1 {{ss_cold pulse width 4.3600 ns, stage_b/CLK low needs 2.1800 ns, least slack -0.0010 ns in the run at 4.36 ns: FAIL}}}

test confirm-period {a confirming run at another period fails} -body {
    problem {judged confirm_period.txt}
} -result {rate: the pulse width at ss was confirmed at 1.9700 ns, not at its derived 1.96 ns}

test confirm-count {a confirming run over another number of pins fails} -body {
    problem {judged confirm_count.txt}
} -result {rate: the confirming pulse width run at ss checked 3 pins, not 2}

test same-edge {a register path between rising edges fails} -body {
    failures same_edge.txt
} -result {1 {{ss path stage_a/X -> stage_d/A runs from the rise edge to the rise edge: FAIL, not a half-cycle path}}}

test ideal-clock {an ideal clock fails} -body {
    failures ideal_clock.txt
} -result {1 {{clock clk, SDC period 4.8000 ns, ideal: FAIL, the clock must be propagated}}}

test waveform {a clock with unequal phases fails} -body {
    failures waveform.txt
} -result {1 {{clock waveform rises at 0.0000 and falls at 0.4000 of the period: FAIL, the phases must be equal}}}

test unannotated {drivers without parasitics fail} -body {
    failures unannotated.txt
} -result {1 {{parasitics: 2 drivers unannotated, 0 partially: FAIL}}}

# Worst, least and greatest picks

test path-worst-first {the worst path is picked when it comes first} -body {
    line_of [lindex [judged path_worst_first.txt] 2] "ss_cold path *"
} -result {ss_cold path 4.8000 ns, stage_b/Y -> stage_c/A (fall to rise) needs 2.0000 ns of the half-period}

test path-worst-last {the worst path is picked when it comes last} -body {
    line_of [lindex [judged path_worst_last.txt] 2] "ss_cold path *"
} -result {ss_cold path 4.8000 ns, stage_b/Y -> stage_c/A (fall to rise) needs 2.0000 ns of the half-period}

test corner-cold-worse {ss_cold binds when its path is the worse} -body {
    line_of [lindex [judged good.txt] 2] "binding figure:*"
} -result {binding figure: path at ss_cold, 4.8000 ns}

test corner-ss-worse {ss binds when its path is the worse} -body {
    lassign [judged corner_ss_worse.txt] failures stated lines
    list $failures $stated [line_of $lines "binding figure:*"]
} -result {0 4.80 {binding figure: path at ss, 4.8000 ns}}

test pulse-binds {a pulse width above every path figure binds} -body {
    lassign [judged pulse_binds.txt] failures stated lines
    list $failures $stated [line_of $lines "binding figure:*"]
} -result {0 4.90 {binding figure: pulse width at ss_cold, 4.9000 ns}}

test hold-binds {a hold between opposite edges binds when the period it needs is the greatest} -body {
    lassign [judged hold_binds.txt] failures stated lines
    list $failures $stated [line_of $lines "binding figure:*"] [line_of $lines "ss_cold hold 4*"]
} -result {0 4.90 {binding figure: hold at ss_cold, 4.9000 ns} {ss_cold hold 4.9000 ns, stage_a/X -> stage_b/B (rise to fall) has 0.0000 ns of slack}}

test hold-figure-orders {the greatest hold period is picked in both orders, and a hold between equal edges gives none} -body {
    set a [dict create launch rise capture fall slack 0.2 start a]
    set b [dict create launch fall capture rise slack 1.0 start b]
    set same [dict create launch rise capture rise slack -0.5 start c]
    list [format %.2f [lindex [::rate::hold_figure [list $a $b $same] 4.8] 0]] \
        [dict get [lindex [::rate::hold_figure [list $b $a] 4.8] 1] start] \
        [dict get [lindex [::rate::hold_figure [list $a $b] 4.8] 1] start] \
        [::rate::hold_figure [list $same] 4.8]
} -result {4.40 a a {0.0 {}}}

test port-binds {an output path with no budget binds when the period it needs is the greatest} -body {
    lassign [judged port_binds.txt] failures stated lines
    list $failures $stated [line_of $lines "binding figure:*"]
} -result {0 4.90 {binding figure: port path at ss_cold, 4.9000 ns}}

test port-figure-shares {a port path needs the period less its slack over the part of the half-period its budget leaves} -body {
    set shares [dict create input 0.5 output 0.0]
    set input [dict create kind input launch fall capture rise slack 0.1 start in]
    set output [dict create kind output launch fall capture rise slack 0.1 start out]
    set full [dict create kind input launch rise capture rise slack 0.15 start full]
    list [format %.3f [lindex [::rate::port_figure [list $input] 4.8 $shares] 0]] \
        [format %.3f [lindex [::rate::port_figure [list $output] 4.8 $shares] 0]] \
        [format %.3f [lindex [::rate::port_figure [list $full] 4.8 $shares] 0]] \
        [dict get [lindex [::rate::port_figure [list $input $output] 4.8 $shares] 1] start] \
        [dict get [lindex [::rate::port_figure [list $output $input] 4.8 $shares] 1] start]
} -result {4.400 4.600 4.600 out out}

test missing-shares {figures without the port budgets' shares fail} -body {
    problem {judged missing_shares.txt}
} -match glob -result {rate: *missing_shares.txt has no shares line}

test shares-range {a share of the whole half-period or more fails} -body {
    set path [makeFile [string map {"shares 0.5 0.0" "shares 1.0 0.0"} [read [open [case good.txt]]]] shares.txt [makeDirectory rate_shares]]
    problem {::rate::read_figures $path}
} -match glob -result {rate: *shares.txt line 4: the input share of the half-period must lie from 0 to below 1}

test pulse-worst-first {the greatest pulse width period is picked when it comes first} -body {
    set records [list [dict create pin a slack 0.2] [dict create pin b slack 1.0]]
    lassign [::rate::pulse_figure $records 4.8] figure record
    list [format %.2f $figure] [dict get $record pin]
} -result {4.40 a}

test pulse-worst-last {the greatest pulse width period is picked when it comes last} -body {
    set records [list [dict create pin b slack 1.0] [dict create pin a slack 0.2]]
    lassign [::rate::pulse_figure $records 4.8] figure record
    list [format %.2f $figure] [dict get $record pin]
} -result {4.40 a}

test least-slack-first {the least slack is picked when it comes first} -body {
    lassign [::rate::least_slack [records a -0.1 b 0.3]] slack record
    list $slack [dict get $record name]
} -result {-0.1 a}

test least-slack-last {the least slack is picked when it comes last} -body {
    lassign [::rate::least_slack [records b 0.3 a -0.1]] slack record
    list $slack [dict get $record name]
} -result {-0.1 a}

# Missing and garbled figures

test missing-corner {figures without ss_cold fail} -body {
    problem {judged missing_corner.txt}
} -result {rate: no figures for corner ss_cold}

test missing-register {a corner without register paths fails} -body {
    problem {judged missing_register.txt}
} -result {rate: no register-to-register path at ss_cold}

test missing-pulse {a corner without pulse widths fails} -body {
    problem {judged missing_pulse.txt}
} -result {rate: no minimum pulse width check at ss_cold}

test missing-confirm {a corner without its confirming run fails} -body {
    problem {judged missing_confirm.txt}
} -result {rate: 0 confirming pulse width runs at ss_cold, expected 1}

test missing-slew {a corner without max slew fails} -body {
    problem {judged missing_slew.txt}
} -result {rate: no max slew check at ss_cold}

test missing-hold {a corner without register hold paths fails} -body {
    problem {judged missing_hold.txt}
} -result {rate: no register path with a hold check at ss}

test missing-port {a corner without port setup paths fails} -body {
    problem {judged missing_port.txt}
} -result {rate: no port path with a setup check at ss}

test garbled-number {a slack that is not a number fails with its line} -body {
    problem {judged garbled_number.txt}
} -match glob -result {rate: *garbled_number.txt line 6: "1.6x" is not a number}

test garbled-brace {a line with an open brace fails} -body {
    problem {judged garbled_brace.txt}
} -match glob -result {rate: *garbled_brace.txt line 12: garbled line}

test unknown-record {a record the judging does not know fails} -body {
    problem {judged unknown_record.txt}
} -match glob -result {rate: *unknown_record.txt line 16: unknown record "skew"}

test field-count {a record with a field missing fails} -body {
    problem {judged field_count.txt}
} -match glob -result {rate: *field_count.txt line 11: hold takes 7 fields, found 6}

test bad-edge {a launch edge that is not rise or fall fails} -body {
    problem {judged bad_edge.txt}
} -match glob -result {rate: *bad_edge.txt line 6: launch edge "up" is not rise or fall}

test undeclared {a record of an undeclared corner fails} -body {
    problem {judged undeclared.txt}
} -match glob -result {rate: *undeclared.txt line 16: corner tt is not declared}

test truncated {figures without their end line fail} -body {
    problem {judged truncated.txt}
} -match glob -result {rate: *truncated.txt ends before its end line}

test missing-file {a missing figures file fails} -body {
    problem {judged none.txt}
} -match glob -result {rate: cannot read figures *none.txt}

test phase-missing {a missing phase file fails} -body {
    problem {judged good.txt none_phase.txt}
} -match glob -result {hold_time: cannot read *none_phase.txt}

test phase-garbled {a phase file with a garbled half-period fails} -body {
    problem {judged good.txt phase_garbled.txt}
} -match glob -result {hold_time: *phase_garbled.txt line 2: "2.4ns" is not a number}

# Judging from the command line

test cli-pass {the judging script passes good figures and writes its report} -body {
    set report [file join [makeDirectory rate_cli] rate.rpt]
    lassign [run [list [info nameofexecutable] $judge_script [case good.txt] [case phase.txt] $report]] code last output
    set channel [open $report r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list $code $last [string match "# Generated by scripts/rate_judge.tcl*" [lindex $lines 0]] \
        [expr {[lrange $lines 1 end] eq [split [string trim $output] \n]}]
} -result {0 {RATE PASS} 1 1}

test cli-fail {the judging script fails garbled figures} -body {
    lassign [run [list [info nameofexecutable] $judge_script [case garbled_brace.txt] [case phase.txt]]] code last output
    list $code $last [regexp -line {^rate: error: .*garbled_brace.txt line 12: garbled line$} $output]
} -result {1 {RATE FAIL} 1}

test cli-usage {the judging script without files fails with its usage} -body {
    lassign [run [list [info nameofexecutable] $judge_script]] code last output
    list $code $last [regexp -line {^usage: tclsh scripts/rate_judge.tcl} $output]
} -result {1 {RATE FAIL} 1}

# OpenSTA on the central block

set central_out [makeDirectory rate_central]
set central_run [rate_sta [central_arguments $central_out]]

test sta-central {the central block passes its rate proof with the SPEF fixture} -body {
    lassign $central_run code last output
    list $code $last
} -result {0 {RATE PASS}}

test sta-central-figures {the central block gives every figure at both corners and the judging agrees} -body {
    lassign $central_run code last output
    set lines [regexp -all -inline -line {^rate: ss(?:_cold)? (?:path|pulse width|max slew|hold slack|port setup slack|port hold slack) .*$} $output]
    set corners [lmap line $lines {lindex $line 1}]
    set judged [run [list [info nameofexecutable] $judge_script [file join $central_out rate_figures.txt] \
        [file join $root lib ugant_phase.txt]]]
    set tail [lrange [split [string trim $output] \n] end-[expr {[llength [split [string trim [lindex $judged 2]] \n]] - 1}] end]
    list [llength [lsearch -all $corners ss]] [llength [lsearch -all $corners ss_cold]] \
        [expr {$last in {{RATE PASS} {RATE FAIL}}}] [regexp -line {^rate: binding figure: } $output] \
        [expr {$tail eq [split [string trim [lindex $judged 2]] \n]}] \
        [file exists [file join $central_out rate.rpt]]
} -result {6 6 1 1 1 1}

test sta-unannotated {a SPEF without one net leaves its driver unannotated and fails} -body {
    set out [makeDirectory rate_unannotated]
    lassign [rate_sta [central_arguments $out -spef [case central_missing_net.spef]]] code last output
    list $code $last [regexp -line {^rate: parasitics: 1 drivers unannotated, 0 partially: FAIL$} $output]
} -result {1 {RATE FAIL} 1}

test sta-two-clocks {an SDC with a second clock fails} -body {
    set out [makeDirectory rate_two_clocks]
    lassign [rate_sta [central_arguments $out -sdc [case two_clocks.sdc]]] code last output
    list $code $last [regexp -line {^rate: error: the SDC defines 2 clocks, expected 1$} $output]
} -result {1 {RATE FAIL} 1}

test sta-missing-spef {a missing SPEF fails and the report says so} -body {
    set out [makeDirectory rate_missing]
    lassign [rate_sta [central_arguments $out -spef [case none.spef]]] code last output
    set channel [open [file join $out rate.rpt] r]
    set report [split [string trim [read $channel]] \n]
    close $channel
    list $code $last [regexp -line {^rate: error: cannot read SPEF .*none\.spef$} $output] \
        [file exists [file join $out rate_figures.txt]] [lindex $report end]
} -result {1 {RATE FAIL} 1 0 {RATE FAIL}}

test sta-missing-liberty {arguments without a Liberty fail} -body {
    set arguments [central_arguments [makeDirectory rate_no_liberty]]
    lassign [rate_sta [lrange $arguments 0 end-6]] code last output
    list $code $last [regexp -line {^rate: error: no -liberty given$} $output]
} -result {1 {RATE FAIL} 1}

test sta-unknown-argument {an unknown argument fails} -body {
    lassign [rate_sta [concat [central_arguments [makeDirectory rate_unknown]] -corner tt]] code last output
    list $code $last [regexp -line {^rate: error: unknown argument "-corner"$} $output]
} -result {1 {RATE FAIL} 1}

test sta-no-arguments {a run without RATE_ARGS fails with the usage} -body {
    lassign [rate_sta {}] code last output
    list $code $last [regexp -line {^rate: usage: RATE_ARGS=} $output]
} -result {1 {RATE FAIL} 1}

cleanupTests
