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

# Library cells in sta

test liberty-good {the clock-to-output arcs give each stage its evaluating edge and data pins} -body {
    set cells [::phase::library_cells [case liberty_good.lib]]
    list [lsort [dict keys $cells]] [dict get $cells STAGE_P] [dict get $cells STAGE_N]
} -result {{STAGE_N STAGE_P} {clock CLK edge rise data {A1 A2 B1}} {clock CLK edge fall data A}}

test liberty-library {the committed tt Liberty gives both buffer stages} -body {
    set cells [::phase::library_cells $liberty]
    list [dict get $cells ANTP_BUF] [dict get $cells ANTN_BUF]
} -result {{clock CLK edge rise data A} {clock CLK edge fall data A}}

test liberty-setup-edge {a setup on the other edge than the clock-to-output arcs fails} -body {
    problem {::phase::library_cells [case liberty_setup_edge.lib]}
} -match glob -result {*cell STAGE_N pin A: setup on the rise edge disagrees with the clock-to-output arcs on the fall edge}

# OpenSTA's commands do not give the clocked_on of an ff group, so the stage
# is judged by its timing arcs, which all start at CLK. A library whose
# clocked_on alone names a data pin is accepted.
test liberty-not-clock {clocked_on naming a data pin is not seen} -body {
    dict get [::phase::library_cells [case liberty_not_clock.lib]] STAGE_P
} -result {clock CLK edge rise data {A1 A2 B1}}

test liberty-clock-arc-on-data {a clock-to-output arc from a data pin fails} -body {
    problem {::phase::library_cells [case liberty_clock_arc_on_data.lib]}
} -match glob -result {*cell STAGE_P: clock-to-output arcs start at A1, which is not a clock input}

test liberty-second-clock {a clock input that is not a register clock fails} -body {
    problem {::phase::library_cells [case liberty_second_clock.lib]}
} -match glob -result {*cell STAGE_P: clock input CLK2 is not a register clock}

test liberty-no-setup {a data pin without a setup check fails} -body {
    problem {::phase::library_cells [case liberty_no_setup.lib]}
} -match glob -result {*cell STAGE_P pin B1 has no setup_rising check to CLK}

test liberty-no-ff {a library without an ANT stage fails} -body {
    problem {::phase::library_cells [case liberty_no_ff.lib]}
} -match glob -result {*liberty_no_ff.lib has no sequential cell}

test liberty-garbled {a stray parenthesis fails with its line} -body {
    problem {::phase::library_cells [case liberty_garbled.lib]}
} -match glob -result {phase: sta failed: *liberty_garbled.lib line 78, syntax error*}

test liberty-unclosed {a library without its last brace fails} -body {
    problem {::phase::library_cells [case liberty_unclosed.lib]}
} -match glob -result {phase: sta failed: *liberty_unclosed.lib line 94, syntax error*}

test liberty-missing {a missing Liberty fails} -body {
    problem {::phase::library_cells [case none.lib]}
} -match glob -result {phase: cannot read Liberty *none.lib}

# Cells from database facts

proc pin_of {direction {clock 0} {register_clock 0}} {
    return [dict create direction $direction clock $clock register_clock $register_clock]
}

proc edge_of {from to role args} {
    return [dict create from $from to $to role $role arcs $args]
}

# Facts of a one-input stage that evaluates on the rising edge
set stage_pins [dict create X [pin_of output] A [pin_of input] CLK [pin_of input 1 1]]
set stage_edges [list \
    [edge_of CLK X {Reg Clk to Q} {rise rise} {rise fall}] \
    [edge_of CLK A setup {rise rise} {rise fall}] \
    [edge_of CLK A hold {fall rise} {fall fall}]]

test describe-stage {a rising stage gives its clock, edge and data pin} -body {
    ::phase::describe_cell STAGE $stage_pins $stage_edges
} -result {clock CLK edge rise data A}

test describe-evaluating-hold {a hold on the evaluating edge beside the closing one changes nothing} -body {
    ::phase::describe_cell STAGE $stage_pins [linsert $stage_edges end [edge_of CLK A hold {rise fall}]]
} -result {clock CLK edge rise data A}

test describe-static {a cell without a clock-to-output arc is no stage} -body {
    ::phase::describe_cell INVERTER [dict create A [pin_of input] Y [pin_of output]] \
        [list [edge_of A Y combinational {rise fall} {fall rise}]]
} -result {}

test describe-no-clock-arc {setup checks without a clock-to-output arc fail} -body {
    problem {::phase::describe_cell STAGE $stage_pins [lrange $stage_edges 1 end]}
} -result {phase: cell STAGE has setup checks but no clock-to-output arc}

test describe-two-clocks {clock-to-output arcs from two pins fail} -body {
    problem {::phase::describe_cell STAGE $stage_pins [linsert $stage_edges end [edge_of A X {Reg Clk to Q} {rise rise}]]}
} -result {phase: cell STAGE has clock-to-output arcs from CLK and A}

test describe-both-edges {clock-to-output arcs on both edges fail} -body {
    problem {::phase::describe_cell STAGE $stage_pins [lreplace $stage_edges 0 0 [edge_of CLK X {Reg Clk to Q} {rise rise} {fall fall}]]}
} -result {phase: cell STAGE has clock-to-output arcs on rise and fall}

test describe-no-edge {a clock-to-output arc without a table fails} -body {
    problem {::phase::describe_cell STAGE $stage_pins [lreplace $stage_edges 0 0 [edge_of CLK X {Reg Clk to Q}]]}
} -result {phase: cell STAGE has a clock-to-output arc without a clock edge}

test describe-clock-not-register {a clock input that is not a register clock fails} -body {
    problem {::phase::describe_cell STAGE [dict replace $stage_pins CLK2 [pin_of input 1 0]] $stage_edges}
} -result {phase: cell STAGE: clock input CLK2 is not a register clock}

test describe-setup-other-pin {a setup to another pin than the clock fails} -body {
    set pins [dict replace $stage_pins B [pin_of input]]
    problem {::phase::describe_cell STAGE $pins [linsert $stage_edges end [edge_of B A setup {rise rise}]]}
} -result {phase: cell STAGE pin A has a setup check to B, which is not its clock CLK}

test describe-setup-falling {a falling setup on a rising stage fails} -body {
    problem {::phase::describe_cell STAGE $stage_pins [lreplace $stage_edges 1 1 [edge_of CLK A setup {fall rise}]]}
} -result {phase: cell STAGE pin A: setup on the fall edge disagrees with the clock-to-output arcs on the rise edge}

test describe-setup-empty {a setup check without a table fails} -body {
    problem {::phase::describe_cell STAGE $stage_pins [lreplace $stage_edges 1 1 [edge_of CLK A setup]]}
} -result {phase: cell STAGE pin A: setup check to CLK has no constraint}

test describe-setup-output {a setup check on the output fails} -body {
    problem {::phase::describe_cell STAGE $stage_pins [linsert $stage_edges end [edge_of CLK X setup {rise rise}]]}
} -result {phase: cell STAGE has a setup check on X, which is not a data input}

test describe-no-data {a stage without a data input fails} -body {
    problem {::phase::describe_cell STAGE [dict remove $stage_pins A] [lrange $stage_edges 0 0]}
} -result {phase: cell STAGE has no data input}

# Cell table

test table-edge {an ANTP_BUF clocked on the falling edge fails} -body {
    problem {::phase::library_cells [case liberty_table_edge.lib]}
} -result {phase: ANTP_BUF evaluates on the fall edge in the Liberty, on the rise edge in the cell table}

test table-rising-antn {an ANTN_BUF clocked on the rising edge fails} -body {
    problem {::phase::check_table ANTN_BUF {ANTN_BUF {clock CLK edge rise data A}}}
} -result {phase: ANTN_BUF evaluates on the rise edge in the Liberty, on the fall edge in the cell table}

test table-missing-pin {an ANTP_AO21 without B1 fails} -body {
    problem {::phase::library_cells [case liberty_table_pins.lib]}
} -result {phase: ANTP_AO21 has data pins A1, A2 in the Liberty, A1, A2, B1 in the cell table}

test table-extra-pin {an ANTP_BUF with a second data pin fails} -body {
    problem {::phase::check_table ANTP_BUF {ANTP_BUF {clock CLK edge rise data {A B}}}}
} -result {phase: ANTP_BUF has data pins A, B in the Liberty, A in the cell table}

test table-pin-order {data pins in another order agree} -body {
    ::phase::check_table ANTP_AO21 {ANTP_AO21 {clock CLK edge rise data {B1 A2 A1}}}
} -result {}

test table-clock {an ANT cell on another clock pin fails} -body {
    problem {::phase::check_table ANTN_BUF {ANTN_BUF {clock CK edge fall data A}}}
} -result {phase: ANTN_BUF is clocked by CK in the Liberty, by CLK in the cell table}

test table-not-sequential {an ANT cell without a clock-to-output arc fails} -body {
    problem {::phase::check_table {ANTN_BUF STAGE} {STAGE {clock CLK edge rise data A}}}
} -result {phase: ANTN_BUF is an ANT cell in the cell table but not sequential in the Liberty}

test table-sequential-static {a static cell with a clock-to-output arc fails} -body {
    problem {::phase::check_table CKINV2 {CKINV2 {clock A edge rise data B}}}
} -result {phase: CKINV2 is sequential in the Liberty but static in the cell table}

test table-outside {cells outside the table are judged from the Liberty alone} -body {
    ::phase::check_table {STAGE INVERTER} {STAGE {clock CK edge fall data {D E}}}
} -result {}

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

test output-cell {a cell line gives the pins and edges of a library cell} -body {
    set cell [list phase-cell STAGE $stage_pins $stage_edges]
    dict get [::phase::parse_output "$cell\nphase-done\n"] library
} -result [dict create STAGE [dict create pins $stage_pins edges $stage_edges]]

test output-unparsed-cell {a cell line without its edges fails} -body {
    problem {::phase::parse_output "phase-cell STAGE {CLK {direction input clock 1 register_clock 1}}\nphase-done\n"}
} -result {phase: sta output line 1: unparsed cell line}

test output-garbled-pin {a cell line with a pin that is not a clock or not fails} -body {
    problem {::phase::parse_output "phase-cell STAGE {CLK {direction input clock maybe register_clock 1}} {}\nphase-done\n"}
} -result {phase: sta output line 1: unparsed cell line}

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
    lassign [::phase::judge [::phase::library_cells $liberty] $parsed] lines failures count stages
    list $failures $count $stages
} -result {1 5 3}

test judge-path-limit {a report at the path limit fails} -setup {
    set saved $::phase::PathLimit
    set ::phase::PathLimit 2
} -body {
    problem {::phase::judge [::phase::library_cells $liberty] [::phase::parse_output [text_of sta_good.out]]}
} -cleanup {
    set ::phase::PathLimit $saved
} -result {phase: a_stage1/A has 2 paths or more, so some may be missing}

test judge-below-path-limit {a report one path below the limit is judged} -setup {
    set saved $::phase::PathLimit
    set ::phase::PathLimit 3
} -body {
    lindex [::phase::judge [::phase::library_cells $liberty] [::phase::parse_output [text_of sta_good.out]]] 1
} -cleanup {
    set ::phase::PathLimit $saved
} -result 1

test judge-unlinked {an instance without a Liberty cell fails} -body {
    problem {::phase::judge [::phase::library_cells $liberty] {instances {{u1 ANTP_AO21 0}} reports {}}}
} -result {phase: instance u1 has no Liberty cell ANTP_AO21}

test judge-no-paths {stages without any report fail} -body {
    problem {::phase::judge [::phase::library_cells $liberty] {instances {{u1 ANTP_BUF 1}} reports {}}}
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

test run-table-edge {a library whose ANTP_BUF evaluates on the falling edge fails} -body {
    lassign [phase [case liberty_table_edge.lib] [case stages.v] [case stages.sdc]] code last output
    list $code $last [regexp -line {^phase: error: ANTP_BUF evaluates on the fall edge in the Liberty, on the rise edge in the cell table$} $output]
} -result {1 {PHASE FAIL} 1}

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
