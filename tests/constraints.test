# ANT constraint bench tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts constraints.tcl]
set cases [file join $here cases constraints]
source $script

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

proc log_of {name} {
    return [::constraints::read_file [case $name.out]]
}

# The evaluation of the canned waveforms: ANTP_BUF setup rise, X rising
proc canned {} {
    return {open 9000 close 13000 end 17000 level 1}
}

proc judged {name {reference 150.0}} {
    set measures [::constraints::measure [::constraints::read_wave [case $name.dat]] [canned] 1.2]
    return [::constraints::verdict 1.2 1 $measures $reference]
}

proc trial {value works} {
    return [dict create value $value works $works reasons {}]
}

proc library {name} {
    return [::constraints::parse_liberty [::constraints::read_file [case $name.lib]]]
}

# Rows of stated values: pin, kind, edge, value and whether a problem was found
proc stated_rows {name cell} {
    lmap row [::constraints::stated [library $name] $cell] {
        lassign $row pin kind edge value problem
        list $pin $kind $edge $value [expr {$problem ne ""}]
    }
}

# Run the command line from the project root; its exit status, last line and output
proc run_check {args} {
    set folder [pwd]
    cd $::root
    set channel [open |[list [info nameofexecutable] $::script {*}$args 2>@1] r]
    cd $folder
    set output [read $channel]
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [lindex [split [string trimright $output \n] \n] end] $output]
}

# Evaluate a deck PWL of the clock at one shift, in ps and volts
proc clock_points {cell kind shift} {
    set scenario [::constraints::scenario $cell CLK $kind -]
    set points {}
    foreach {time level} [::constraints::ClockPoints $scenario] {
        set values {}
        foreach text [list $time $level] {
            set text [string map [list shift [expr {double($shift)}] \
                ramp [expr {double([::constraints::ramp])}] vdd 1.2 \{ "" \} ""] $text]
            lappend values [expr $text]
        }
        lappend points [expr {[lindex $values 0] * 1e12}] [lindex $values 1]
    }
    return $points
}

# Moved values

test moved-setup {setup moves to later data, smaller, by 30% or 5 ps} -body {
    lmap value {-0.045 0 0.030} {format %.4f [::constraints::moved setup $value]}
} -result {-0.0585 -0.0050 0.0210}

test moved-hold {hold moves to an earlier change, smaller, by 30% or 5 ps} -body {
    lmap value {-0.045 0 0.030} {format %.4f [::constraints::moved hold $value]}
} -result {-0.0585 -0.0050 0.0210}

test moved-pulse {a pulse width moves to a shorter phase} -body {
    lmap kind {pulse_high pulse_low} {
        lmap value {-0.045 0 0.030} {format %.4f [::constraints::moved $kind $value]}
    }
} -result {{-0.0585 -0.0050 0.0210} {-0.0585 -0.0050 0.0210}}

test moved-least {below 16.7 ps the 5 ps floor wins, above it 30%} -body {
    lmap value {0.016 0.017} {format %.5f [::constraints::moved setup $value]}
} -result {0.01100 0.01190}

test moved-unknown {an unknown kind fails} -body {
    problem {::constraints::moved recovery 0.1}
} -result {constraints: no constraint kind 'recovery'}

# Stimulus

test scenario-setup-antp {ANTP setup fall: X high from a pass, A falls before the rising edge, X must fall} -body {
    set s [::constraints::scenario ANTP_BUF A setup fall]
    list [dict get $s precharge] [dict get $s data] [dict get [lindex [dict get $s evaluations] 0] level]
} -result {0 {start 1 edges {{9000 -1}}} 0}

test scenario-setup-antn {ANTN setup rise: Y high from a stop, A rises before the falling edge, Y must fall} -body {
    set s [::constraints::scenario ANTN_BUF A setup rise]
    list [dict get $s precharge] [dict get $s data] [dict get [lindex [dict get $s evaluations] 0] level]
} -result {1 {start 0 edges {{9000 -1}}} 0}

test scenario-hold-antp {ANTP hold rise: a stop with X low, A rises after the falling edge} -body {
    set s [::constraints::scenario ANTP_BUF A hold rise]
    list [dict get $s data] [dict get [lindex [dict get $s evaluations] 0] level]
} -result {{start 1 edges {{7000 0} {13000 1}}} 0}

test scenario-hold-antn {ANTN hold fall: a pass with Y low, A falls after the rising edge} -body {
    set s [::constraints::scenario ANTN_BUF A hold fall]
    list [dict get $s data] [dict get [lindex [dict get $s evaluations] 0] level]
} -result {{start 0 edges {{7000 0} {13000 1}}} 0}

test scenario-pulse-roles {the evaluating phase is judged on a pass and a stop, the precharge on a stop} -body {
    lmap {cell kind} {ANTP_BUF pulse_high ANTP_BUF pulse_low ANTN_BUF pulse_high ANTN_BUF pulse_low} {
        lmap evaluation [dict get [::constraints::scenario $cell CLK $kind -] evaluations] {
            dict get $evaluation level
        }
    }
} -result {{1 0} 0 1 {0 1}}

test scenario-timing-types {setup on the evaluating edge, hold on the closing edge} -body {
    lmap cell {ANTP_BUF ANTN_BUF} {
        list [::constraints::timing_type $cell setup] [::constraints::timing_type $cell hold]
    }
} -result {{setup_rising hold_falling} {setup_falling hold_rising}}

test scenario-edge {setup needs a data edge} -body {
    problem {::constraints::scenario ANTP_BUF A setup -}
} -result {constraints: setup needs edge rise or fall, not '-'}

test clock-runt {a 100 ps evaluating pulse peaks at 0.5 + 100/580 of VDD with rising times} -body {
    set points [clock_points ANTP_BUF pulse_high 100]
    set rising 1
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 <= $t0} {
            set rising 0
        }
    }
    set peak [tcl::mathfunc::max {*}[lmap {t v} $points {
        expr {$t > 8800 && $t < 9400 ? $v : [continue]}
    }]]
    list $rising [format %.4f $peak] [format %.4f [expr {1.2 * (0.5 + 100.0 / 580)}]]
} -result {1 0.8069 0.8069}

test clock-full {a 4 ns phase reaches both rails} -body {
    set points [clock_points ANTN_BUF pulse_low 4000]
    list [tcl::mathfunc::min {*}[lmap {t v} $points {set v}]] [tcl::mathfunc::max {*}[lmap {t v} $points {set v}]]
} -result {0.0 1.2}

test valid-hold-range {a hold too early for the stimulus fails} -body {
    problem {::constraints::Valid [::constraints::scenario ANTP_BUF A hold fall] -6000}
} -result {constraints: -6000 ps is outside the bench's range -5710 to 3710 ps}

test valid-pulse-zero {a pulse width of zero fails} -body {
    problem {::constraints::Valid [::constraints::scenario ANTP_BUF CLK pulse_low -] 0}
} -result {constraints: 0 ps is outside the bench's range 0 to 8000 ps}

test runs-count {six ngspice runs a cell and corner} -body {
    list [::constraints::runs ANTP_BUF] [::constraints::runs ANTN_BUF] \
        [::constraints::trials ANTP_BUF A setup rise] [::constraints::trials ANTP_BUF A hold fall] \
        [::constraints::trials ANTN_BUF CLK pulse_low -]
} -result {{runs 6 trials 86} {runs 6 trials 86} 14 15 14}

test runs-unknown-cell {an unknown cell fails} -body {
    problem {::constraints::runs CKINV2}
} -result {constraints: no ANT cell CKINV2}

# Cells with several data pins

proc ao21 {levels} {
    dict with levels {
        return [expr {$B1 || ($A1 && $A2)}]
    }
}

# Deck lines that drive the data pins and the cell instance, and those that set each state
proc deck_sources {cell pin kind edge} {
    set deck [::constraints::deck $cell tt $pin $kind $edge [case none.cdl] [case none.lib]]
    lsearch -all -inline -regexp [split $deck \n] {^(\.param level|vdata|vdrive_|vhold_|xdut)}
}

proc deck_states {cell pin kind edge} {
    set deck [::constraints::deck $cell tt $pin $kind $edge [case none.cdl] [case none.lib]]
    set states {}
    foreach line [split $deck \n] {
        if {[regexp {^echo STATE (\d+)$} $line -> state]} {
            lappend states $state
        } elseif {[regexp {^alterparam (level_\w+|move_\w+) = (\d)$} $line -> key value]} {
            lappend states $key $value
        }
    }
    return $states
}

# Levels of a PWL source in V with some parameters
proc pwl_levels {line parameters} {
    regexp {pwl\((.*)\)$} $line -> points
    set levels {}
    foreach {time level} $points {
        lappend levels [expr [string map [concat $parameters {vdd 1.2 \{ "" \} ""}] $level]]
    }
    return $levels
}

# Moving pin and held levels of each state
proc drives {cell pin kind edge} {
    dict get [::constraints::scenario $cell $pin $kind $edge] drives
}

test jobs-pins {every data pin has its setup and hold, and CLK its pulse widths} -body {
    list [::constraints::pins ANTP_AO21] [::constraints::jobs ANTP_AO21] [::constraints::jobs ANTN_BUF]
} -result {{A1 A2 B1} {{A1 setup rise} {A1 setup fall} {A1 hold rise} {A1 hold fall} {A2 setup rise} {A2 setup fall} {A2 hold rise} {A2 hold fall} {B1 setup rise} {B1 setup fall} {B1 hold rise} {B1 hold fall} {CLK pulse_high -} {CLK pulse_low -}} {{A setup rise} {A setup fall} {A hold rise} {A hold fall} {CLK pulse_high -} {CLK pulse_low -}}}

test sides-ao21 {A1 and A2 are searched in one state, B1 in three, the pulse widths with A1 or A2 moving} -body {
    list [drives ANTP_AO21 A1 setup rise] [drives ANTP_AO21 A2 hold fall] [drives ANTP_AO21 B1 setup fall] \
        [drives ANTP_AO21 CLK pulse_high -]
} -result {{{A1 {A2 1 B1 0}}} {{A2 {A1 1 B1 0}}} {{B1 {A1 0 A2 0}} {B1 {A1 0 A2 1}} {B1 {A1 1 A2 0}}} {{A1 {A2 1 B1 0}} {A2 {A1 1 B1 0}}}}

test sides-decide {in every state the moving pin alone sets X = B1 | (A1 & A2)} -body {
    set outputs {}
    foreach job [::constraints::jobs ANTP_AO21] {
        foreach drive [drives ANTP_AO21 {*}$job] {
            lassign $drive mover levels
            foreach level {0 1} {
                dict set levels $mover $level
                lappend outputs [ao21 $levels]
            }
        }
    }
    list [llength $outputs] [lsort -unique [lmap {low high} $outputs {list $low $high}]]
} -result {48 {{0 1}}}

test sides-b1-all {B1 is searched in every state in which it alone sets X} -body {
    set found {}
    foreach a1 {0 1} {
        foreach a2 {0 1} {
            if {[ao21 [list A1 $a1 A2 $a2 B1 0]] != [ao21 [list A1 $a1 A2 $a2 B1 1]]} {
                lappend found [list B1 [list A1 $a1 A2 $a2]]
            }
        }
    }
    expr {$found eq [drives ANTP_AO21 B1 hold rise]}
} -result 1

test sides-pulse-pass {the pulse widths pass with A1 = A2 = 1 and B1 = 0 in every state} -body {
    lmap drive [drives ANTP_AO21 CLK pulse_low -] {
        lassign $drive mover levels
        dict set levels $mover 1
        lmap pin {A1 A2 B1} {dict get $levels $pin}
    }
} -result {{1 1 0} {1 1 0}}

test sides-same-stimulus {a data pin of ANTP_AO21 gets the stimulus of A in ANTP_BUF} -body {
    set buffer [::constraints::scenario ANTP_BUF A hold rise]
    lmap pin {A1 A2 B1} {
        set scenario [::constraints::scenario ANTP_AO21 $pin hold rise]
        expr {[dict remove $scenario drives] eq [dict remove $buffer drives]}
    }
} -result {1 1 1}

test deck-sources-one-state {A1 takes the waveform and A2 and B1 fixed levels} -body {
    lrange [deck_sources ANTP_AO21 A1 setup rise] 1 end
} -result {{vhold_a2 hold_a2 0 {vdd}} {vhold_b1 hold_b1 0 0} {xdut clk data hold_a2 hold_b1 out vdd vss ANTP_AO21}}

test deck-sources-states {B1 takes the waveform and A1 and A2 the levels that each state sets} -body {
    set lines [deck_sources ANTP_AO21 B1 hold fall]
    list [lindex $lines 0] [lrange $lines 2 end] [deck_states ANTP_AO21 B1 hold fall]
} -result {{.param level_a1=0 level_a2=0} {{vhold_a1 hold_a1 0 {vdd*level_a1}} {vhold_a2 hold_a2 0 {vdd*level_a2}} {xdut clk hold_a1 hold_a2 data out vdd vss ANTP_AO21}} {1 level_a1 0 level_a2 0 2 level_a1 0 level_a2 1 3 level_a1 1 level_a2 0}}

test deck-sources-pulse {in the pulse widths A1 and A2 each move in one state and stay high in the other} -body {
    set lines [deck_sources ANTP_AO21 CLK pulse_low -]
    set states [deck_states ANTP_AO21 CLK pulse_low -]
    set data [lsearch -inline $lines vdata*]
    set a1 [lsearch -inline $lines vdrive_a1*]
    set a2 [lsearch -inline $lines vdrive_a2*]
    list $data [lsearch -inline $lines vhold_b1*] [lsearch -inline $lines xdut*] \
        [pwl_levels $a1 [lrange $states 1 8]] [pwl_levels $a2 [lrange $states 1 8]] \
        [pwl_levels $a1 [lrange $states 10 17]] [pwl_levels $a2 [lrange $states 10 17]]
} -result {{} {vhold_b1 hold_b1 0 0} {xdut clk drive_a1 drive_a2 hold_b1 out vdd vss ANTP_AO21} {1.2 1.2 0.0} {1.2 1.2 1.2} {1.2 1.2 1.2} {1.2 1.2 0.0}}

test deck-sources-buffer {a buffer holds no pin, and its setup fall starts A high} -body {
    set lines [deck_sources ANTN_BUF A setup fall]
    list [llength $lines] [string match "vdata data 0 pwl(0 {vdd} *" [lindex $lines 0]] [lindex $lines 1] \
        [deck_states ANTN_BUF A setup fall]
} -result {2 1 {xdut clk data out vdd vss ANTN_BUF} {}}

test pin-wrong {a data constraint on CLK or on another cell's pin, and a pulse width on a data pin, fail} -body {
    list [problem {::constraints::scenario ANTP_AO21 CLK setup rise}] \
        [problem {::constraints::scenario ANTP_AO21 A hold fall}] \
        [problem {::constraints::scenario ANTP_AO21 A1 pulse_low -}] \
        [problem {::constraints::trials ANTP_BUF A1 setup rise}]
} -result {{constraints: ANTP_AO21 has no data pin 'CLK'} {constraints: ANTP_AO21 has no data pin 'A'} {constraints: pulse_low is a constraint of CLK, not of 'A1'} {constraints: ANTP_BUF has no data pin 'A1'}}

test sides-garbled {a state table that misses a pin, holds a level other than 0 or 1, repeats a state or is empty fails} -setup {
    set cells $::constraints::Cells
} -body {
    set problems {}
    foreach {key value job} {
        {data A1} {{A2 1}} {A1 setup rise}
        {data A1} {{A2 1 B1 x}} {A1 setup rise}
        {data B1} {{A1 0 A2 0} {A1 0 A2 0}} {B1 hold rise}
        {data B1} {} {B1 hold rise}
        pulse {{A2 {A1 1 B1 0 A2 1}}} {CLK pulse_high -}
        pulse {{C1 {A1 1 A2 1 B1 0}}} {CLK pulse_high -}
    } {
        set ::constraints::Cells $cells
        dict set ::constraints::Cells ANTP_AO21 {*}$key $value
        lappend problems [problem {::constraints::scenario ANTP_AO21 {*}$job}]
    }
    set problems
} -cleanup {
    set ::constraints::Cells $cells
} -result {{constraints: ANTP_AO21 holds A2 while A1 moves, not A2, B1} {constraints: ANTP_AO21 holds B1 at 'x', not 0 or 1} {constraints: ANTP_AO21 lists a state of B1 hold twice} {constraints: ANTP_AO21 has no state for B1 hold} {constraints: ANTP_AO21 holds A1, B1, A2 while A2 moves, not A1, B1} {constraints: ANTP_AO21 moves 'C1', not a data pin}}

test deck-no-port {a data pin that the netlist's ports lack fails the deck} -setup {
    set cells $::constraints::Cells
} -body {
    dict set ::constraints::Cells ANTP_AO21 ports {CLK A1 A2 X VDD VSS}
    problem {deck_sources ANTP_AO21 A1 setup rise}
} -cleanup {
    set ::constraints::Cells $cells
} -result {constraints: ANTP_AO21 has no port B1}

test folder-pin {search folders name the data pin, and pulse widths none} -body {
    list [::constraints::Folder ANTP_AO21 ss_cold B1 hold fall] [::constraints::Folder ANTP_AO21 ss_cold CLK pulse_low -]
} -result {ANTP_AO21_ss_cold_B1_hold_fall ANTP_AO21_ss_cold_pulse_low}

test runs-count-ao21 {fourteen ngspice runs of ANTP_AO21 a corner, B1 and the pulse widths with more trials} -body {
    list [::constraints::runs ANTP_AO21] [::constraints::trials ANTP_AO21 A1 setup rise] \
        [::constraints::trials ANTP_AO21 B1 setup rise] [::constraints::trials ANTP_AO21 CLK pulse_low -]
} -result {{runs 14 trials 346} 14 42 28}

test worst-orders {the worst of unequal state values is the greatest in both orders} -body {
    list [::constraints::worst {5 20 -6}] [::constraints::worst {20 5 -6}] [::constraints::worst {-6 5 20}] \
        [problem {::constraints::worst {}}]
} -result {20 20 20 {constraints: no value to take the worst of}}

test search-states {a search of three states gives each state's value and the worst, in both orders} -body {
    list [::constraints::values ANTP_AO21 tt B1 setup rise [log_of search_states]] \
        [::constraints::result ANTP_AO21 tt B1 setup rise [log_of search_states]] \
        [::constraints::values ANTP_AO21 tt B1 setup rise [log_of search_states_swapped]] \
        [::constraints::result ANTP_AO21 tt B1 setup rise [log_of search_states_swapped]]
} -result {{5.0 20.0 -6.0} 0.02 {20.0 5.0 -6.0} 0.02}

test search-states-missing {a log that lacks a state fails} -body {
    problem {::constraints::result ANTP_AO21 tt B1 setup rise [log_of search_states_missing]}
} -result {constraints: the log has 2 of 3 states}

test search-states-order {states out of order fail} -body {
    problem {::constraints::result ANTP_AO21 tt B1 setup rise [log_of search_states_order]}
} -match glob -result {constraints: log line *: state '2' where state 1 of 3 was due}

test search-states-no-failure {a state whose violating end works fails the log} -body {
    problem {::constraints::result ANTP_AO21 tt B1 setup rise [log_of search_states_no_failure]}
} -result {constraints: the trial at the violating end, -2000 ps of state 2, does not fail}

test search-states-one {a log of states fails a constraint of one state, and a log without states one of three} -body {
    list [problem {::constraints::result ANTP_AO21 tt A1 setup rise [log_of search_states]}] \
        [problem {::constraints::result ANTP_AO21 tt B1 setup rise [log_of search_good]}]
} -match glob -result {{constraints: log line *: 'STATE 1' in the log of a constraint searched in one state} {constraints: log line *: a trial before the first state}}

test outcome-states {the stated value works in every state and the moved value fails in one} -body {
    ::constraints::outcome ANTP_AO21 tt B1 setup rise [case check_states_good] 5 0
} -result {works 1 fails 1}

test outcome-states-optimistic {a stated value that fails in one state does not work} -body {
    ::constraints::outcome ANTP_AO21 tt B1 setup rise [case check_states_optimistic] 5 0
} -result {works 0 fails 1}

test outcome-states-no-failure {a moved value that works in every state does not fail} -body {
    ::constraints::outcome ANTP_AO21 tt B1 setup rise [case check_states_no_failure] 5 0
} -result {works 1 fails 0}

test outcome-states-missing-wave {a missing waveform of one state fails} -body {
    problem {::constraints::outcome ANTP_AO21 tt B1 setup rise [case check_states_missing_wave] 5 0}
} -match glob -result {constraints: cannot read *check_states_missing_wave/state3_trial1.dat}

test outcome-states-plain-log {a check log without states fails a constraint of three states} -body {
    problem {::constraints::outcome ANTP_AO21 tt B1 setup rise [case check_good] 5 0}
} -match glob -result {constraints: log line *: a trial before the first state}

# Judgement of canned waveforms

test judge-good {a clean rise works} -body {
    judged wave_good
} -result {}

test judge-level-wrong {an output left at the other rail fails} -body {
    judged wave_level_wrong
} -result {glitch level}

test judge-level-past {1.079 V at the closing edge is past 10% of 1.2 V} -body {
    judged wave_level_past
} -result {level}

test judge-level-inside {1.081 V at the closing edge is inside 10%} -body {
    judged wave_level_inside
} -result {}

test judge-push-past {165.5 ps against 150 ps is pushed out past 10%} -body {
    judged wave_push_past
} -result {pushout}

test judge-push-inside {164.5 ps against 150 ps is inside 10%} -body {
    judged wave_push_inside
} -result {}

test judge-push-reference {the reference trial has no push-out} -body {
    judged wave_push_past ""
} -result {}

test judge-glitch-after {a dip to 0.59 V after the closing edge fails} -body {
    judged wave_glitch_after
} -result {glitch}

test judge-glitch-inside {a dip to 0.61 V after the closing edge works} -body {
    judged wave_glitch_inside
} -result {}

test judge-glitch-before {a dip to 0.1 V before the closing edge works} -body {
    judged wave_glitch_before
} -result {}

test judge-delay {the delay runs from the evaluating edge to the first mid-swing crossing} -body {
    set measures [::constraints::measure [::constraints::read_wave [case wave_glitch_before.dat]] [canned] 1.2]
    format %.3f [dict get $measures delay]
} -result {150.000}

test judge-falling {an expected low judged on a rising output fails} -body {
    set measures [::constraints::measure [::constraints::read_wave [case wave_good.dat]] \
        {open 9000 close 13000 end 17000 level 0} 1.2]
    ::constraints::verdict 1.2 0 $measures ""
} -result {glitch level start}

test judge-garbled-wave {a garbled waveform fails} -body {
    problem {judged wave_garbled}
} -match glob -result {constraints: *wave_garbled.dat line 4: '1.2x0000000000e+00' is not a number}

test judge-backwards-wave {a waveform whose time goes back fails} -body {
    problem {judged wave_backwards}
} -match glob -result {constraints: *wave_backwards.dat line 4: time goes back}

test judge-short-wave {a waveform that ends before the window fails} -body {
    problem {judged wave_short}
} -result {constraints: 13000 ps lies outside the waveform}

test sample-rounded-end {a time a rounding error past the last sample is that sample, and one 0.1 ps past fails} -body {
    set wave [list 0.0 0.0 13231.699999999999 1.0]
    list [::constraints::Sample $wave 13231.7] [problem {::constraints::Sample $wave 13231.8}] \
        [::constraints::Sample $wave -0.0000001]
} -result {1.0 {constraints: 13231.8 ps lies outside the waveform} 0.0}

test judge-missing-wave {a missing waveform fails} -body {
    problem {judged wave_none}
} -match glob -result {constraints: cannot read *wave_none.dat}

test judge-no-delay {a right level without a delay measure fails} -body {
    problem {::constraints::verdict 1.2 1 {start 0 level 1.2 delay -1 extreme 1.2} 150}
} -result {constraints: the output reached its level but no delay was measured}

test judge-two-evaluations {a trial fails when either evaluation fails, in both orders} -body {
    set scenario [::constraints::scenario ANTP_BUF CLK pulse_high -]
    set good {start 0 level 1.2 delay 150 extreme 1.2}
    set bad {start 0 level 0.7 delay -1 extreme 0.7}
    set low {start 1.2 level 0 delay 140 extreme 0}
    set lowbad {start 1.2 level 0.5 delay -1 extreme 0.5}
    list [::constraints::TrialVerdict 1.2 $scenario [list $good $lowbad] {150 140}] \
        [::constraints::TrialVerdict 1.2 $scenario [list $bad $low] {150 140}] \
        [::constraints::TrialVerdict 1.2 $scenario [list $good $low] {150 140}]
} -result {level2 level1 {}}

# Search logs

test search-good {a real search log gives the least working setup} -body {
    ::constraints::result ANTP_BUF tt A setup rise [log_of search_good]
} -result 0.005

test search-garbled {a garbled number fails the log} -body {
    problem {::constraints::result ANTP_BUF tt A setup rise [log_of search_garbled]}
} -match glob -result {constraints: log line *: '145.2x9' is not a number}

test search-failed-measure {a failed measure fails the log} -body {
    problem {::constraints::result ANTP_BUF tt A setup rise [log_of search_failed_measure]}
} -match glob -result {constraints: log line *: Error: measure*}

test search-unparsed {an unknown line fails the log} -body {
    problem {::constraints::result ANTP_BUF tt A setup rise [log_of search_unparsed]}
} -match glob -result {constraints: log line *: unparsed line 'Note: Starting source stepping'}

test search-truncated {a log without its end line fails} -body {
    problem {::constraints::result ANTP_BUF tt A setup rise [log_of search_truncated]}
} -result {constraints: the log has no end line, so ngspice stopped early}

test search-empty {an empty log fails} -body {
    problem {::constraints::result ANTP_BUF tt A setup rise ""}
} -result {constraints: the log has no end line, so ngspice stopped early}

test search-missing {a missing log fails} -body {
    problem {log_of search_none}
} -match glob -result {constraints: cannot read *search_none.out}

test search-reference-fails {a reference trial that fails stops the search} -body {
    problem {::constraints::result ANTP_BUF tt A setup rise [log_of search_reference_fails]}
} -result {constraints: the reference trial at 2000 ps fails (glitch1, level1)}

test search-no-failure {a bracket that never fails holds no boundary} -body {
    problem {::constraints::result ANTP_BUF tt A setup rise [log_of search_no_failure]}
} -result {constraints: the trial at the violating end, -2000 ps, does not fail}

test search-disagree {a trial that ngspice judged otherwise fails the log} -body {
    problem {::constraints::result ANTP_BUF tt A setup rise [log_of search_disagree]}
} -result {constraints: ngspice and this script judge the trial at 3 ps differently}

test search-wrong-cell {a log of the wrong shape fails} -body {
    problem {::constraints::result ANTP_BUF tt CLK pulse_high - [log_of search_good]}
} -match glob -result {constraints: log line *: expected 11 fields in 'TRIAL 2000 *'}

test least-orders {the least working value holds for unequal trials in both orders} -body {
    list [::constraints::least [list [trial -12 0] [trial -11 1] [trial 40 1] [trial -30 0]]] \
        [::constraints::least [list [trial -30 0] [trial 40 1] [trial -11 1] [trial -12 0]]]
} -result {-11 -11}

test least-wide {a boundary wider than 1 ps fails} -body {
    problem {::constraints::least [list [trial -13 0] [trial -11 1]]}
} -result {constraints: the bisection stopped 2 ps wide}

test least-not-monotonic {a failure above a working value fails} -body {
    problem {::constraints::least [list [trial -12 0] [trial -11 1] [trial 5 0]]}
} -result {constraints: fails at 5 ps but works at -11 ps, not above it}

test least-none-works {no working trial fails} -body {
    problem {::constraints::least [list [trial -12 0]]}
} -result {constraints: no trial works}

# Check runs on canned waveforms

test outcome-good {the stated value works and the moved value fails} -body {
    ::constraints::outcome ANTP_BUF tt A setup rise [case check_good] 5 0
} -result {works 1 fails 1}

test outcome-optimistic {a value 30 ps optimistic does not work and is reported} -body {
    set outcome [::constraints::outcome ANTP_BUF tt A setup rise [case check_optimistic] -25 -32.5]
    string trim [::constraints::row ANTP_BUF A setup rise -0.025 -0.0325 \
        [dict get $outcome works] [dict get $outcome fails]]
} -result {ANTP_BUF  A    setup      rise     -0.025    -0.0325  no    yes   FAIL}

test outcome-disagree {a waveform verdict that ngspice does not share fails} -body {
    problem {::constraints::outcome ANTP_BUF tt A setup rise [case check_disagree] 5 0}
} -result {constraints: the waveform and ngspice judge the trial at 0 ps differently}

test outcome-missing-wave {a missing waveform fails} -body {
    problem {::constraints::outcome ANTP_BUF tt A setup rise [case check_missing_wave] 5 0}
} -match glob -result {constraints: cannot read *check_missing_wave/trial2.dat}

test outcome-two-trials {a log that lacks a trial fails} -body {
    problem {::constraints::outcome ANTP_BUF tt A setup rise [case check_two_trials] 5 0}
} -result {constraints: the log has 2 trials, not 3}

test outcome-other-value {a log run at another value fails} -body {
    problem {::constraints::outcome ANTP_BUF tt A setup rise [case check_good] 6 0}
} -result {constraints: trial 1 ran at 5 ps, not 6 ps}

test outcome-missing-log {a missing log fails} -body {
    problem {::constraints::outcome ANTP_BUF tt A setup rise [case check_none] 5 0}
} -match glob -result {constraints: cannot read *check_none/run.out}

test row-verdicts {only works and fails together pass} -body {
    lmap {works fails} {1 1 0 1 1 0 0 0} {
        lindex [::constraints::row ANTP_BUF A hold fall -3.8 -4.94 $works $fails] end
    }
} -result {PASS FAIL FAIL FAIL}

test row-problem {a problem fails the row with its reason} -body {
    string trim [::constraints::row ANTN_BUF CLK pulse_low - "" "" 0 0 "constraints: no cell (ANTN_BUF) in library"]
} -result {ANTN_BUF  CLK  pulse_low  -             -          -  -     -     FAIL (no cell (ANTN_BUF) in library)}

# Liberty

test liberty-good {every stated value of ANTP_BUF is read} -body {
    stated_rows liberty_good ANTP_BUF
} -result {{A setup rise 0.005 0} {A setup fall -0.073 0} {A hold rise -0.114 0} {A hold fall -3.831 0} {CLK pulse_high - 0.272 0} {CLK pulse_low - 0.229 0}}

test liberty-good-antn {ANTN_BUF is read from setup_falling and hold_rising} -body {
    stated_rows liberty_good ANTN_BUF
} -result {{A setup rise 0.003 0} {A setup fall -0.069 0} {A hold rise -0.21 0} {A hold fall -3.668 0} {CLK pulse_high - 0.232 0} {CLK pulse_low - 0.641 0}}

test liberty-missing-value {a missing fall_constraint is a problem of that row only} -body {
    list [stated_rows liberty_missing_value ANTP_BUF] \
        [lindex [::constraints::stated [library liberty_missing_value] ANTP_BUF] 3 4]
} -result {{{A setup rise 0.005 0} {A setup fall -0.073 0} {A hold rise -0.114 0} {A hold fall {} 1} {CLK pulse_high - 0.272 0} {CLK pulse_low - 0.229 0}} {no fall_constraint in hold_falling of pin (A) of ANTP_BUF}}

test liberty-no-cell {a cell with no values fails every row} -body {
    list [stated_rows liberty_no_cell ANTN_BUF] \
        [lindex [::constraints::stated [library liberty_no_cell] ANTN_BUF] 0 4]
} -result {{{A setup rise {} 1} {A setup fall {} 1} {A hold rise {} 1} {A hold fall {} 1} {CLK pulse_high - {} 1} {CLK pulse_low - {} 1}} {no cell (ANTN_BUF) in library}}

test liberty-wrong-type {a setup on the wrong clock edge does not count} -body {
    lindex [::constraints::stated [library liberty_wrong_type] ANTP_BUF] 0 4
} -result {no setup_rising timing from CLK in pin (A) of ANTP_BUF}

test liberty-table {a table instead of a scalar fails} -body {
    lindex [::constraints::stated [library liberty_table] ANTP_BUF] 0 4
} -result {rise_constraint in setup_rising of pin (A) of ANTP_BUF is not scalar}

test liberty-twice {a pulse width given twice fails} -body {
    lindex [::constraints::stated [library liberty_twice] ANTP_BUF] 4 4
} -result {min_pulse_width_high is given 2 times in pin (CLK) of ANTP_BUF}

test liberty-garbled {a library cut short fails} -body {
    problem {library liberty_garbled}
} -match glob -result {constraints: Liberty: *}

test liberty-header {a library of another corner fails} -body {
    problem {::constraints::Header [library liberty_good] ss}
} -result {constraints: Liberty nom_voltage is 1.2, not 1.08 of corner ss}

test liberty-ao21 {each data pin of ANTP_AO21 is read from its own pin group, in any order} -body {
    stated_rows liberty_ao21 ANTP_AO21
} -result {{A1 setup rise 0.011 0} {A1 setup fall -0.071 0} {A1 hold rise -0.111 0} {A1 hold fall -3.811 0} {A2 setup rise 0.012 0} {A2 setup fall -0.072 0} {A2 hold rise -0.112 0} {A2 hold fall -3.812 0} {B1 setup rise 0.013 0} {B1 setup fall -0.073 0} {B1 hold rise -0.113 0} {B1 hold fall -3.813 0} {CLK pulse_high - 0.281 0} {CLK pulse_low - 0.241 0}}

test liberty-ao21-missing-pin {a missing data pin fails its four rows only} -body {
    set rows [::constraints::stated [library liberty_ao21_missing_pin] ANTP_AO21]
    list [lmap row $rows {expr {[lindex $row 4] ne ""}}] [lindex $rows 4 4]
} -result {{0 0 0 0 1 1 1 1 0 0 0 0 0 0} {no pin (A2) in cell (ANTP_AO21)}}

test fragment-ao21 {a written fragment holds every pin and reads back the same} -body {
    set values [dict create]
    set number 0
    foreach job [::constraints::jobs ANTP_AO21] {
        dict set values $job [expr {[incr number] / 1000.0}]
    }
    set text [::constraints::fragment tt [dict create ANTP_AO21 $values] {none.spice}]
    set rows [::constraints::stated [::constraints::parse_liberty $text] ANTP_AO21]
    list [regexp -all {pin \((A1|A2|B1)\)} $text] [lmap row $rows {lindex $row 3}]
} -result {3 {0.001 0.002 0.003 0.004 0.005 0.006 0.007 0.008 0.009 0.01 0.011 0.012 0.013 0.014}}

test fragment-missing {a fragment without a pin's value fails} -body {
    problem {::constraints::fragment tt {ANTP_AO21 {{CLK pulse_high -} 0.3}} {none.spice}}
} -result {constraints: no setup rise value for pin A1 of ANTP_AO21}

# Command line, stopped before any ngspice run

test check-no-ant {a library without the ANT cells fails every row, 6 of each buffer and 14 of ANTP_AO21} -body {
    lassign [run_check check [case liberty_no_ant.lib] tt] status last output
    list $status $last [regexp -all -line {FAIL \(no cell} $output]
} -result {1 {CONSTRAINTS FAIL} 26}

test check-missing-library {a missing library fails} -body {
    lrange [run_check check [case liberty_none.lib] tt] 0 1
} -result {1 {CONSTRAINTS FAIL}}

test check-garbled-library {a garbled library fails} -body {
    lrange [run_check check [case liberty_garbled.lib] tt] 0 1
} -result {1 {CONSTRAINTS FAIL}}

test check-wrong-corner {a library checked at another corner fails} -body {
    lrange [run_check check [case liberty_good.lib] ss_cold] 0 1
} -result {1 {CONSTRAINTS FAIL}}

test check-unknown-cell {an unknown cell fails} -body {
    lrange [run_check check [case liberty_good.lib] tt CKINV2] 0 1
} -result {1 {CONSTRAINTS FAIL}}

test check-missing-netlist {a missing netlist fails its rows} -body {
    lassign [run_check check -netlists [case none] [case liberty_good.lib] tt ANTP_BUF] status last output
    list $status $last [regexp -all -line {FAIL \(no netlist} $output]
} -result {1 {CONSTRAINTS FAIL} 6}

test check-missing-netlist-ao21 {a missing ANTP_AO21 netlist fails its fourteen rows} -body {
    lassign [run_check check -netlists [case none] [case liberty_ao21.lib] tt ANTP_AO21] status last output
    list $status $last [regexp -all -line {^ANTP_AO21 (A1|A2|B1|CLK) .*FAIL \(no netlist} $output]
} -result {1 {CONSTRAINTS FAIL} 14}

test check-no-ngspice {no ngspice on the PATH fails every row} -setup {
    set path $env(PATH)
    set env(PATH) /usr/bin:/bin
} -body {
    lassign [run_check check -schematic [case liberty_good.lib] tt ANTP_BUF] status last output
    list $status $last [regexp -all -line {FAIL \(ngspice is not on the PATH\)} $output]
} -cleanup {
    set env(PATH) $path
} -result {1 {CONSTRAINTS FAIL} 6}

# ngspice on the CDL: a search, the check at its value and an optimistic value

proc check_at {cell pin kind edge value folder} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set moved [::constraints::moved $kind $value]
    set values [list [expr {$value * 1000.0}] [expr {$moved * 1000.0}]]
    exec {*}[::constraints::prepare $cell tt $pin $kind $edge [file join $::root cdl $cell.cdl] \
        $models $folder $values]
    set outcome [::constraints::outcome $cell tt $pin $kind $edge $folder {*}$values]
    return [lrange [::constraints::row $cell $pin $kind $edge $value $moved \
        [dict get $outcome works] [dict get $outcome fails]] 6 end]
}

test ngspice-search-check {runs ngspice: ANTP_BUF setup fall at tt, searched and then checked} -body {
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set searched [::constraints::search ANTP_BUF tt A setup fall [file join $root cdl ANTP_BUF.cdl] \
        $models [file join $root build constraints_test search]]
    check_at ANTP_BUF A setup fall $searched [file join $root build constraints_test stated]
} -result {yes yes PASS}

test ngspice-optimistic {runs ngspice: the searched value made 30 ps optimistic is reported} -body {
    check_at ANTP_BUF A setup fall [expr {$searched - 0.030}] [file join $root build constraints_test optimistic]
} -result {no yes FAIL}

test ngspice-states-search-check {runs ngspice: ANTP_AO21 B1 hold rise at tt in its three states, searched and then checked} -body {
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set folder [file join $root build constraints_test states_search]
    set searched [::constraints::search ANTP_AO21 tt B1 hold rise [file join $root cdl ANTP_AO21.cdl] \
        $models $folder]
    set states [::constraints::values ANTP_AO21 tt B1 hold rise \
        [::constraints::read_file [file join $folder run.out]]]
    puts "constraints: B1 hold rise at tt by state: [join $states {, }] ps"
    list [llength $states] [expr {[tcl::mathfunc::min {*}$states] < $searched * 1000.0}] \
        [check_at ANTP_AO21 B1 hold rise $searched [file join $root build constraints_test states_stated]]
} -result {3 1 {yes yes PASS}}

test ngspice-states-least {runs ngspice: the best state's value fails, because another state does not work at it} -body {
    set least [expr {[tcl::mathfunc::min {*}$states] / 1000.0}]
    check_at ANTP_AO21 B1 hold rise $least [file join $root build constraints_test states_least]
} -result {no yes FAIL}

cleanupTests
