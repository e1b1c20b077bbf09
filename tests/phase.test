# Phase check tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts phase.tcl]
set cases [file join $here cases phase]
set liberty [file join $root lib ugant_tt_1p20V_25C.lib]
source $script

# Helpers

proc case {name} {
    return [file join $::cases $name]
}

proc text_of {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc problem {script} {
    try {
        uplevel 1 $script
    } on error message {
        return $message
    }
    return "no error"
}

# Run the script as the Makefile does and return {exit_code last_line output}
proc phase {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]} {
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

proc failed_checks {output} {
    return [lsort [regexp -all -inline -line {^check .*FAIL.*$} $output]]
}

# Liberty reader

test liberty-good {clocked_on gives each stage its evaluating edge and data pins} -body {
    ::phase::read_liberty [case liberty_good.lib]
} -result {STAGE_P {clock CLK edge rise data {A1 A2 B1}} STAGE_N {clock CLK edge fall data A}}

test liberty-library {the committed tt Liberty gives both buffer stages} -body {
    set cells [::phase::read_liberty $liberty]
    list [dict get $cells ANTP_BUF] [dict get $cells ANTN_BUF]
} -result {{clock CLK edge rise data A} {clock CLK edge fall data A}}

test liberty-setup-edge {a setup on the other edge than clocked_on fails} -body {
    problem {::phase::read_liberty [case liberty_setup_edge.lib]}
} -match glob -result {*cell STAGE_N pin A: setup_rising disagrees with clocked_on "!CLK"}

test liberty-not-clock {clocked_on naming a data pin fails} -body {
    problem {::phase::read_liberty [case liberty_not_clock.lib]}
} -match glob -result {*cell STAGE_P: clocked_on names A1, which is not a clock input}

test liberty-no-setup {a data pin without a setup check fails} -body {
    problem {::phase::read_liberty [case liberty_no_setup.lib]}
} -match glob -result {*cell STAGE_P pin B1 has no setup_rising check to CLK}

test liberty-no-ff {a library without an ANT stage fails} -body {
    problem {::phase::read_liberty [case liberty_no_ff.lib]}
} -match glob -result {*liberty_no_ff.lib has no cell with an ff group}

test liberty-garbled {a stray parenthesis fails with its line} -body {
    problem {::phase::read_liberty [case liberty_garbled.lib]}
} -match glob -result {*liberty_garbled.lib line 48: expected a name, found ')'}

test liberty-unclosed {a library without its last brace fails} -body {
    problem {::phase::read_liberty [case liberty_unclosed.lib]}
} -match glob -result {*a group is not closed at the end of the file}

test liberty-missing {a missing Liberty fails} -body {
    problem {::phase::read_liberty [case none.lib]}
} -match glob -result {phase: cannot read Liberty *none.lib}

# sta output

test output-good {instances and reports are read} -body {
    set parsed [::phase::parse_output [text_of sta_good.out]]
    list [llength [dict get $parsed instances]] [llength [dict get $parsed reports]] \
        [lindex [dict get $parsed reports] 1 2 0]
} -result {5 5 {type check path_type max startpoint a_stage1/X endpoint a_stage2/A source_clock clk source_clock_edge rise target_clock clk target_clock_edge rise}}

test output-truncated {output without phase-done fails} -body {
    problem {::phase::parse_output [text_of sta_truncated.out]}
} -result {phase: sta output ends before phase-done}

test output-open-report {output that ends inside a report fails} -body {
    problem {::phase::parse_output [text_of sta_open_report.out]}
} -result {phase: sta output ends inside a report}

test output-unparsed-checks {a report that is not JSON fails} -body {
    problem {::phase::parse_output [text_of sta_unparsed_checks.out]}
} -match glob -result {phase: unparsed report_checks answer: No paths found.}

test checks-empty {an empty JSON answer holds no check} -body {
    ::phase::parse_checks "{\"checks\": \[\n\]\n}"
} -result {}

test checks-no-endpoint {a check without its endpoint fails} -body {
    problem {::phase::parse_checks "{\"checks\": \[\n{\n  \"type\": \"check\",\n  \"startpoint\": \"a\"\n}\n\]\n}"}
} -result {phase: report_checks answer has a check without endpoint}

test sta-missing {a missing sta fails} -setup {
    set saved $::phase::Sta
    set ::phase::Sta nosta
} -body {
    problem {::phase::run_sta "puts phase-done"}
} -cleanup {
    set ::phase::Sta $saved
} -result {phase: nosta not found}

# Judging

proc check_of {source target} {
    return [dict create type check startpoint from endpoint to \
        source_clock clk source_clock_edge $source target_clock clk target_clock_edge $target]
}

test judge-rise-fall {a rising launch into a falling capture passes} -body {
    lindex [::phase::judge_check pin ANTN_BUF [check_of rise fall]] 0
} -result pass

test judge-fall-rise {a falling launch into a rising capture passes} -body {
    lindex [::phase::judge_check pin ANTP_BUF [check_of fall rise]] 0
} -result pass

test judge-rise-rise {a rising launch into a rising evaluation fails} -body {
    ::phase::judge_check pin ANTP_BUF [check_of rise rise]
} -result {fail {from -> to (ANTP_BUF) launch clk rise capture clk rise: FAIL, launched on the evaluating edge}}

test judge-fall-fall {a falling launch into a falling evaluation fails} -body {
    lindex [::phase::judge_check pin ANTN_BUF [check_of fall fall]] 0
} -result fail

test judge-output {an output captured on its launching edge fails} -body {
    ::phase::judge_check output "" [check_of fall fall]
} -result {fail {from -> to (output) launch clk fall capture clk fall: FAIL, launched on the capturing edge}}

test judge-other-clock {a launch by another clock fails} -body {
    lindex [::phase::judge_check pin ANTN_BUF [dict replace [check_of rise fall] source_clock other]] 0
} -result fail

test judge-unclocked {an unconstrained path fails} -body {
    ::phase::judge_check pin ANTN_BUF [dict create type unconstrained startpoint b endpoint u/A]
} -result {fail {b -> u/A (ANTN_BUF) launch none capture none: FAIL, no launch edge}}

test judge-report {the chain report gives one failure among five checks} -body {
    set parsed [::phase::parse_output [text_of sta_good.out]]
    lassign [::phase::judge [::phase::read_liberty $liberty] $parsed] lines failures count stages
    list $failures $count $stages
} -result {1 5 3}

test judge-path-limit {a report at the path limit fails} -setup {
    set saved $::phase::PathLimit
    set ::phase::PathLimit 2
} -body {
    problem {::phase::judge [::phase::read_liberty $liberty] [::phase::parse_output [text_of sta_good.out]]}
} -cleanup {
    set ::phase::PathLimit $saved
} -result {phase: a_stage1/A has 2 paths or more, so some may be missing}

test judge-below-path-limit {a report one path below the limit is judged} -setup {
    set saved $::phase::PathLimit
    set ::phase::PathLimit 3
} -body {
    lindex [::phase::judge [::phase::read_liberty $liberty] [::phase::parse_output [text_of sta_good.out]]] 1
} -cleanup {
    set ::phase::PathLimit $saved
} -result 1

test judge-unlinked {an instance without a Liberty cell fails} -body {
    problem {::phase::judge [::phase::read_liberty $liberty] {instances {{u1 ANTP_AO21 0}} reports {}}}
} -result {phase: instance u1 has no Liberty cell ANTP_AO21}

test judge-no-paths {stages without any report fail} -body {
    problem {::phase::judge [::phase::read_liberty $liberty] {instances {{u1 ANTP_BUF 1}} reports {}}}
} -result {phase: no paths found}

# Whole runs through sta

test run-stages {buffer stages in alternating phases pass} -body {
    lassign [phase $liberty [case stages.v] [case stages.sdc]] code last output
    list $code $last [regexp -all -line {^check .*: ok$} $output]
} -result {0 {PHASE PASS} 6}

test run-rise-launch {an ANTP input launched on the rising edge fails} -body {
    lassign [phase $liberty [case stages.v] [case rise_launch.sdc]] code last output
    list $code $last [failed_checks $output]
} -result {1 {PHASE FAIL} {{check a -> a_stage1/A (ANTP_BUF) launch clk rise capture clk rise: FAIL, launched on the evaluating edge}}}

test run-fall-launch {an ANTN input launched on the falling edge fails} -body {
    lassign [phase $liberty [case stages.v] [case fall_launch.sdc]] code last output
    list $code $last [failed_checks $output]
} -result {1 {PHASE FAIL} {{check b -> b_stage1/A (ANTN_BUF) launch clk fall capture clk fall: FAIL, launched on the evaluating edge}}}

test run-antp-chain {ANTP_BUF feeding ANTP_BUF fails} -body {
    lassign [phase $liberty [case antp_chain.v] [case stages.sdc]] code last output
    list $code $last [failed_checks $output]
} -result {1 {PHASE FAIL} {{check a_stage1/X -> a_stage2/A (ANTP_BUF) launch clk rise capture clk rise: FAIL, launched on the evaluating edge}}}

test run-inverted-clock {stages behind one CKINV2 see the other edge and fail} -body {
    lassign [phase $liberty [case inverted_clock.v] [case stages.sdc]] code last output
    list $code $last [llength [failed_checks $output]]
} -result {1 {PHASE FAIL} 4}

test run-output-edge {an output captured on its launching edge fails} -body {
    lassign [phase $liberty [case stages.v] [case output_edge.sdc]] code last output
    list $code $last [failed_checks $output]
} -result {1 {PHASE FAIL} {{check b_stage1/Y -> y (output) launch clk fall capture clk fall: FAIL, launched on the capturing edge}}}

test run-no-delay {an input without an input delay fails} -body {
    lassign [phase $liberty [case stages.v] [case no_delay.sdc]] code last output
    list $code $last [failed_checks $output]
} -result {1 {PHASE FAIL} {{check b -> b_stage1/A (ANTN_BUF) launch none capture none: FAIL, no launch edge}}}

test run-no-clock {constraints without a clock fail every check} -body {
    lassign [phase $liberty [case stages.v] [case no_clock.sdc]] code last output
    list $code $last [llength [failed_checks $output]]
} -result {1 {PHASE FAIL} 6}

test run-second-clock {an input launched by a second clock fails} -body {
    lassign [phase $liberty [case stages.v] [case second_clock.sdc]] code last output
    list $code $last [llength [failed_checks $output]]
} -result {1 {PHASE FAIL} 1}

test run-two-edges-fall-first {an input launched on both edges fails, falling edge given first} -body {
    lassign [phase $liberty [case stages.v] [case two_edges_fall_first.sdc]] code last output
    list $code $last [failed_checks $output]
} -result {1 {PHASE FAIL} {{check a -> a_stage1/A (ANTP_BUF) launch clk rise capture clk rise: FAIL, launched on the evaluating edge}}}

test run-two-edges-rise-first {an input launched on both edges fails, rising edge given first} -body {
    lassign [phase $liberty [case stages.v] [case two_edges_rise_first.sdc]] code last output
    list $code $last [failed_checks $output]
} -result {1 {PHASE FAIL} {{check a -> a_stage1/A (ANTP_BUF) launch clk rise capture clk rise: FAIL, launched on the evaluating edge}}}

test run-static {a netlist without ANT stages fails} -body {
    lassign [phase $liberty [case static.v] [case stages.sdc]] code last output
    list $code $last [regexp -line {^phase: error: no ANT stage in the netlist$} $output]
} -result {1 {PHASE FAIL} 1}

test run-unknown-cell {a cell the Liberty lacks fails} -body {
    lassign [phase $liberty [case unknown_cell.v] [case stages.sdc]] code last output
    list $code $last [regexp -line {^phase: error: instance a_stage1 has no Liberty cell ANTP_MISSING$} $output]
} -result {1 {PHASE FAIL} 1}

test run-missing-netlist {a missing netlist fails} -body {
    lassign [phase $liberty [case none.v] [case stages.sdc]] code last output
    list $code $last [regexp -line {^phase: error: cannot read netlist .*none\.v$} $output]
} -result {1 {PHASE FAIL} 1}

test run-missing-sdc {a missing SDC fails} -body {
    lassign [phase $liberty [case stages.v] [case none.sdc]] code last output
    list $code $last [regexp -line {^phase: error: cannot read SDC .*none\.sdc$} $output]
} -result {1 {PHASE FAIL} 1}

test run-garbled-sdc {an SDC that sta rejects fails} -body {
    lassign [phase $liberty [case stages.v] [case garbled.sdc]] code last output
    list $code $last [regexp -line {^phase: error: sta failed: .*set_input_dleay} $output]
} -result {1 {PHASE FAIL} 1}

test run-garbled-liberty {an unreadable Liberty fails} -body {
    lassign [phase [case liberty_garbled.lib] [case stages.v] [case stages.sdc]] code last output
    list $code $last
} -result {1 {PHASE FAIL}}

test run-usage {a call without files fails with the usage line} -body {
    lassign [phase $liberty] code last output
    list $code $last [regexp -line {^usage: tclsh scripts/phase.tcl} $output]
} -result {1 {PHASE FAIL} 1}

# Central block

test run-central {the central block passes with its own constraints} -body {
    lassign [phase $liberty [file join $root blocks central central.v] [file join $root blocks central central.sdc]] code last output
    list $code $last [regexp -all -line {^check .*: ok$} $output]
} -result {0 {PHASE PASS} 40}

cleanupTests
