# Hold-time script tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts hold_time.tcl]
set cases [file join $here cases hold_time]
source $script

# Helpers

proc case {name} {
    return [file join $::cases $name.out]
}

proc parsed {name} {
    return [::holdtime::parse [::holdtime::ReadFile [case $name]]]
}

proc figures {name} {
    return [dict get [parsed $name] figures]
}

# Least value and corner of every node, then the overall pick
proc picks {name} {
    set summary [::holdtime::summary [figures $name]]
    set result {}
    dict for {node row} [dict get $summary rows] {
        lappend result $node [dict get $row least] [dict get $row corner]
    }
    return [list $result [dict get $summary node] [dict get $summary corner] [dict get $summary half_period]]
}

# Run the command line and return its exit status and last line
proc run_script {args} {
    set channel [open |[list [info nameofexecutable] $::script {*}$args 2>@1] r]
    set output [read $channel]
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [lindex [split [string trimright $output \n] \n] end]]
}

# Reading signoff sim output

test hold_time-1.1 {a good output gives every corner of every bench} -body {
    set result [parsed good]
    list [dict get $result netlists] [lsort [dict keys [dict get $result figures]]]
} -result {{Schematic of ANTP_BUF, ANTN_BUF, ANTP_AO21} {ant_hold,ff_hot ant_hold,ss ant_hold,ss_cold ant_hold,tt ant_hold_current,ff_hot ant_hold_current,ss ant_hold_current,ss_cold ant_hold_current,tt antn_ao21_hold,ff_hot antn_ao21_hold,ss antn_ao21_hold,ss_cold antn_ao21_hold,tt antp_ao21_hold,ff_hot antp_ao21_hold,ss antp_ao21_hold,ss_cold antp_ao21_hold,tt antp_xor2_hold,ff_hot antp_xor2_hold,ss antp_xor2_hold,ss_cold antp_xor2_hold,tt}}

test hold_time-1.2 {figures are read as numbers} -body {
    set values [dict get [figures good] ant_hold,ff_hot]
    list [dict get $values antn_y_hold_ns] [dict get $values antp_x_high_hold_ns] [dict get $values antn_y_high_moved_pct]
} -result {32.412 1000000000.0 -0.021297}

test hold_time-1.3 {a garbled number fails} -body {
    parsed garbled
} -returnCodes error -result {hold_time: line 4, antp_x_hold_ns: "4l.641" is not a number}

test hold_time-1.4 {a run that printed a message in place of figures fails} -body {
    parsed not_run
} -returnCodes error -result {hold_time: line 8: ant_hold_current at ff_hot did not run: layout of ANTP_BUF: there is no file mag/ANTP_BUF.mag}

test hold_time-1.5 {an unknown line fails} -body {
    parsed unparsed
} -returnCodes error -result {hold_time: line 3: unparsed line "timestep too small; run aborted"}

test hold_time-1.6 {a corner given twice fails} -body {
    parsed twice
} -returnCodes error -result {hold_time: line 3: ant_hold at ss given twice}

test hold_time-1.7 {an output without signoff's closing line fails} -body {
    parsed no_closing
} -returnCodes error -result {hold_time: no closing line from signoff sim}

test hold_time-1.8 {a bench the script does not know fails} -body {
    parsed unknown_bench
} -returnCodes error -result {hold_time: line 1: unknown bench ckinv2}

test hold_time-1.9 {row verdicts of a configuration with rows are read} -body {
    dict map {row verdict} [dict get [parsed rows] rows] {lindex $verdict 0}
} -result {antp_x_hold missed antp_ap_hold met antn_y_hold met antn_an_hold met}

test hold_time-1.10 {a row verdict other than met or missed fails} -body {
    parsed row_verdict
} -returnCodes error -match glob -result {hold_time: line 10: unparsed line "row antp_ap_hold, skipped: *"}

test hold_time-1.11 {a missing file fails} -body {
    parsed none
} -returnCodes error -match glob -result {hold_time: cannot read *none.out}

test hold_time-1.12 {row verdicts on the schematic are read} -body {
    dict map {row verdict} [dict get [parsed rows_schematic] rows] {lindex $verdict 0}
} -result {antp_x_hold met antp_ap_hold met antn_y_hold met antn_an_hold met}

test hold_time-1.13 {a line that signoff sim cut short fails} -body {
    parsed truncated
} -returnCodes error -result {hold_time: line 1: signoff sim printed only part of ant_hold at tt}

# Missing corners and figures

test hold_time-2.1 {a missing corner fails} -body {
    ::holdtime::summary [figures missing_corner]
} -returnCodes error -result {hold_time: no ant_hold figures at ss_cold}

test hold_time-2.2 {a missing node figure fails} -body {
    ::holdtime::summary [figures missing_figure]
} -returnCodes error -result {hold_time: ant_hold at ss has no antn_an_hold_ns}

test hold_time-2.3 {a missing moved figure fails} -body {
    ::holdtime::summary [figures missing_moved]
} -returnCodes error -result {hold_time: ant_hold at tt has no antn_y_high_moved_pct}

test hold_time-2.4 {a zero hold time fails} -body {
    ::holdtime::summary [figures zero]
} -returnCodes error -result {hold_time: antn_y_hold_ns at ss is 0.0, not a positive time}

test hold_time-2.5 {missing hand calculation figures fail} -body {
    ::holdtime::hand [figures missing_hand]
} -returnCodes error -result {hold_time: no ant_hold_current figures at ff_hot}

test hold_time-2.6 {a missing ANTP_AO21 corner fails} -body {
    ::holdtime::summary [figures missing_ao21]
} -returnCodes error -result {hold_time: no antp_ao21_hold figures at ss_cold}

test hold_time-2.7 {a missing ANTP_AO21 AP start figure fails} -body {
    set figures [figures good]
    dict unset figures antp_ao21_hold,ss antp_ao21_ap_share_moved_pct
    ::holdtime::summary $figures
} -returnCodes error -result {hold_time: antp_ao21_hold at ss has no antp_ao21_ap_share_moved_pct}

test hold_time-2.8 {a missing charge-sharing start level fails} -body {
    set figures [figures good]
    dict unset figures antp_ao21_hold,ff_hot antp_ao21_ap_share_start_pct
    ::holdtime::share_start $figures
} -returnCodes error -result {hold_time: antp_ao21_hold at ff_hot has no antp_ao21_ap_share_start_pct}

test hold_time-2.9 {a negative charge-sharing start level fails} -body {
    set figures [figures good]
    dict set figures antp_ao21_hold,ss antp_ao21_ap_share_start_pct -0.5
    ::holdtime::share_start $figures
} -returnCodes error -result {hold_time: antp_ao21_ap_share_start_pct at ss is -0.5, not a share of the supply}

test hold_time-2.10 {a charge-sharing start level of the whole supply fails} -body {
    set figures [figures good]
    dict set figures antp_ao21_hold,ss antp_ao21_ap_share_start_pct 100.0
    ::holdtime::share_start $figures
} -returnCodes error -result {hold_time: antp_ao21_ap_share_start_pct at ss is 100.0, not a share of the supply}

# Picking the least value

test hold_time-3.1 {the least at the last corner, on the third node} -body {
    picks good
} -result {{antp_x_hold_ns 41.641 ff_hot antp_ap_hold_ns 125.21 ff_hot antn_y_hold_ns 32.412 ff_hot antn_an_hold_ns 116.0 ff_hot antp_ao21_x_hold_ns 41.551 ff_hot antp_ao21_ap_hold_ns 59.354 ff_hot antp_xor2_x_hold_ns 46942.0 ff_hot antp_xor2_ap_hold_ns 58949.0 ff_hot antp_xor2_s1_hold_ns 18936.0 ff_hot antp_xor2_s2_hold_ns 18950.0 ff_hot antn_ao21_y_hold_ns 37995.0 ff_hot antn_ao21_an_hold_ns 198810.0 ff_hot antn_ao21_mid_hold_ns 169140.0 ff_hot} antn_y_hold_ns ff_hot 6.4824}

test hold_time-3.2 {the least at the first corner, on the first node} -body {
    picks least_first
} -result {{antp_x_hold_ns 20.5 tt antp_ap_hold_ns 60.25 tt antn_y_hold_ns 30.75 tt antn_an_hold_ns 50.125 tt antp_ao21_x_hold_ns 41.551 ff_hot antp_ao21_ap_hold_ns 59.354 ff_hot antp_xor2_x_hold_ns 46942.0 ff_hot antp_xor2_ap_hold_ns 58949.0 ff_hot antp_xor2_s1_hold_ns 18936.0 ff_hot antp_xor2_s2_hold_ns 18950.0 ff_hot antn_ao21_y_hold_ns 37995.0 ff_hot antn_ao21_an_hold_ns 198810.0 ff_hot antn_ao21_mid_hold_ns 169140.0 ff_hot} antp_x_hold_ns tt 4.1}

test hold_time-3.3 {the least at the last corner, on the last node of ANTP_AO21} -body {
    picks least_last
} -result {{antp_x_hold_ns 41.641 ff_hot antp_ap_hold_ns 125.21 ff_hot antn_y_hold_ns 32.412 ff_hot antn_an_hold_ns 116.0 ff_hot antp_ao21_x_hold_ns 41.551 ff_hot antp_ao21_ap_hold_ns 12.5 ff_hot antp_xor2_x_hold_ns 46942.0 ff_hot antp_xor2_ap_hold_ns 58949.0 ff_hot antp_xor2_s1_hold_ns 18936.0 ff_hot antp_xor2_s2_hold_ns 18950.0 ff_hot antn_ao21_y_hold_ns 37995.0 ff_hot antn_ao21_an_hold_ns 198810.0 ff_hot antn_ao21_mid_hold_ns 169140.0 ff_hot} antp_ao21_ap_hold_ns ff_hot 2.5}

test hold_time-3.4 {the value at ss is kept apart from the least} -body {
    set rows [dict get [::holdtime::summary [figures good]] rows]
    lmap node {antp_x_hold_ns antp_ap_hold_ns antn_y_hold_ns antn_an_hold_ns} {dict get $rows $node ss}
} -result {998.88 4543.0 1147.0 4393.8}

test hold_time-3.5 {on equal values the first corner is kept} -body {
    set figures [figures good]
    dict set figures ant_hold,ss antn_y_hold_ns 32.412
    dict set figures ant_hold,ss antn_y_low_hold_ns 32.412
    dict get [::holdtime::summary $figures] rows antn_y_hold_ns corner
} -result ss

test hold_time-3.6 {a node figure equal to its first level passes} -body {
    set figures [figures good]
    dict set figures antp_ao21_hold,ff_hot antp_ao21_ap_a1_hold_ns 20.0
    dict set figures antp_ao21_hold,ff_hot antp_ao21_ap_hold_ns 20.0
    ::holdtime::hold $figures ff_hot antp_ao21_ap_hold_ns
} -result {20.0 0}

test hold_time-3.7 {a node figure above its first level fails} -body {
    set figures [figures good]
    dict set figures antp_ao21_hold,ff_hot antp_ao21_ap_a1_hold_ns 20.0
    ::holdtime::hold $figures ff_hot antp_ao21_ap_hold_ns
} -returnCodes error -result {hold_time: antp_ao21_ap_hold_ns at ff_hot is 59.354, not the least of its levels (20.0)}

test hold_time-3.8 {a node figure above its last level fails} -body {
    set figures [figures good]
    dict set figures antp_ao21_hold,ff_hot antp_ao21_ap_share_hold_ns 20.0
    ::holdtime::hold $figures ff_hot antp_ao21_ap_hold_ns
} -returnCodes error -result {hold_time: antp_ao21_ap_hold_ns at ff_hot is 59.354, not the least of its levels (20.0)}

test hold_time-3.9 {a node figure 0.009% off its least level passes} -body {
    set figures [figures good]
    dict set figures antp_ao21_hold,ff_hot antp_ao21_x_hold_ns 41.5547
    lindex [::holdtime::hold $figures ff_hot antp_ao21_x_hold_ns] 0
} -result 41.5547

test hold_time-3.10 {a node figure 0.011% off its least level fails} -body {
    set figures [figures good]
    dict set figures antp_ao21_hold,ff_hot antp_ao21_x_hold_ns 41.5556
    ::holdtime::hold $figures ff_hot antp_ao21_x_hold_ns
} -returnCodes error -result {hold_time: antp_ao21_x_hold_ns at ff_hot is 41.5556, not the least of its levels (41.551)}

test hold_time-3.11 {the greatest charge-sharing start at the first corner} -body {
    set figures [figures good]
    dict set figures antp_ao21_hold,tt antp_ao21_ap_share_start_pct 12.5
    ::holdtime::share_start $figures
} -result {12.5 tt}

test hold_time-3.12 {the greatest charge-sharing start at the last corner} -body {
    set figures [figures good]
    dict set figures antp_ao21_hold,ff_hot antp_ao21_ap_share_start_pct 12.5
    ::holdtime::share_start $figures
} -result {12.5 ff_hot}

test hold_time-3.13 {on equal charge-sharing starts the first corner is kept} -body {
    set figures [figures good]
    dict set figures antp_ao21_hold,ss antp_ao21_ap_share_start_pct 12.5
    dict set figures antp_ao21_hold,ff_hot antp_ao21_ap_share_start_pct 12.5
    ::holdtime::share_start $figures
} -result {12.5 ss}

# Levels that never moved 10%

test hold_time-4.1 {a level that moved 7% is a lower bound} -body {
    ::holdtime::hold [figures good] ss antp_x_high_hold_ns
} -result {1000000000.0 1}

test hold_time-4.2 {a node with one level past 10% is not a lower bound} -body {
    ::holdtime::hold [figures good] ss antp_x_hold_ns
} -result {998.88 0}

test hold_time-4.3 {a node whose levels all held is a lower bound} -body {
    set figures [figures good]
    dict set figures ant_hold,ss antn_y_low_moved_pct 9.99
    lindex [::holdtime::hold $figures ss antn_y_hold_ns] 1
} -result 1

test hold_time-4.4 {a level that moved exactly 10% is not a lower bound} -body {
    set figures [figures good]
    dict set figures ant_hold,ss antn_y_high_moved_pct 10.0
    lindex [::holdtime::hold $figures ss antn_y_high_hold_ns] 1
} -result 0

test hold_time-4.5 {ANTP_AO21 AP is a lower bound when all four starts held} -body {
    set figures [figures good]
    foreach start {a1 a2 low share} {
        dict set figures antp_ao21_hold,ss antp_ao21_ap_${start}_moved_pct 9.99
    }
    lindex [::holdtime::hold $figures ss antp_ao21_ap_hold_ns] 1
} -result 1

test hold_time-4.6 {ANTP_AO21 AP is not a lower bound when one start moved 10%} -body {
    set figures [figures good]
    foreach start {a1 a2 low} {
        dict set figures antp_ao21_hold,ss antp_ao21_ap_${start}_moved_pct 9.99
    }
    dict set figures antp_ao21_hold,ss antp_ao21_ap_share_moved_pct 10.0
    lindex [::holdtime::hold $figures ss antp_ao21_ap_hold_ns] 1
} -result 0

# Hand calculation

test hold_time-5.1 {AP at ff_hot by hand} -body {
    set hand [::holdtime::hand [figures good]]
    lmap key {capacitance_ff swing_v current_na hand_ns top_ns simulated_ns} {format %.4g [dict get $hand $key]}
} -result {4.363 0.132 5.573 103.3 68.24 125.2}

test hold_time-5.7 {the hand calculation is compared with AP on a grounded A, not the driven AP, in both orders} -body {
    set figures [figures good]
    dict set figures ant_hold,ff_hot antp_ap_hold_ns 22.3
    dict set figures ant_hold,ff_hot antp_ap_ideal_hold_ns 130.5
    set lower [dict get [::holdtime::hand $figures] simulated_ns]
    dict set figures ant_hold,ff_hot antp_ap_hold_ns 140.0
    list $lower [dict get [::holdtime::hand $figures] simulated_ns]
} -result {130.5 130.5}

test hold_time-5.8 {a missing grounded-A AP figure fails the hand calculation} -body {
    set figures [figures good]
    dict unset figures ant_hold,ff_hot antp_ap_ideal_hold_ns
    ::holdtime::hand $figures
} -returnCodes error -result {hold_time: ant_hold at ff_hot has no antp_ap_ideal_hold_ns}

test hold_time-5.2 {a hand time 29.9% short passes} -body {
    lindex [::holdtime::compare 70.1 100.0 30.0] 1
} -result PASS

test hold_time-5.3 {a hand time 30.1% short fails} -body {
    lindex [::holdtime::compare 69.9 100.0 30.0] 1
} -result FAIL

test hold_time-5.4 {a hand time 29.9% long passes} -body {
    lindex [::holdtime::compare 129.9 100.0 30.0] 1
} -result PASS

test hold_time-5.5 {a hand time 30.1% long fails} -body {
    lindex [::holdtime::compare 130.1 100.0 30.0] 1
} -result FAIL

test hold_time-5.6 {a capacitance twice too large fails the comparison} -body {
    set hand [::holdtime::hand [figures factor_two]]
    ::holdtime::compare [dict get $hand hand_ns] [dict get $hand simulated_ns] 30.0
} -match glob -result {6* FAIL}

# Document

test hold_time-6.1 {the document names the script and the run on its first line} -body {
    set text [::holdtime::document [parsed good] "the figures in good.out" 2026-01-02]
    lindex [split $text \n] 0
} -result {.. Generated by scripts/hold_time.tcl from the figures in good.out on 2026-01-02, do not edit.}

test hold_time-6.2 {the node table holds the value at ss, the least and its corner} -body {
    set text [::holdtime::document [parsed good] "the figures in good.out" 2026-01-02]
    set start [string first "   * - ANTN_BUF\n     - Y\n" $text]
    lrange [split [string range $text $start end] \n] 0 5
} -result {{   * - ANTN_BUF} {     - Y} {     - CLK high} {     - 1147} {     - 32.41} {     - ff_hot}}

test hold_time-6.4 {the node table holds ANTP_AO21 AP} -body {
    set text [::holdtime::document [parsed good] "the figures in good.out" 2026-01-02]
    set start [string first "   * - ANTP_AO21\n     - AP\n" $text]
    lrange [split [string range $text $start end] \n] 0 5
} -result {{   * - ANTP_AO21} {     - AP} {     - CLK high, N-block off} {     - 1301} {     - 59.35} {     - ff_hot}}

test hold_time-6.5 {the document gives the greatest charge-sharing start} -body {
    set text [::holdtime::document [parsed good] "the figures in good.out" 2026-01-02]
    regexp -inline {AP then starts up to \S+ below the supply \(at \S+\)} [string map {\n " "} $text]
} -result {{AP then starts up to 11% below the supply (at ss)}}

test hold_time-6.3 {a level that held is shown as held} -body {
    set text [::holdtime::document [parsed good] "the figures in good.out" 2026-01-02]
    set start [string first "   * - ANTP_BUF X high\n" $text]
    lrange [split [string range $text $start end] \n] 0 4
} -result {{   * - ANTP_BUF X high} {     - 1.175e+05} {     - held} {     - 1.132e+07} {     - held}}

# Command line

test hold_time-7.1 {good figures pass and write the document and the half-period} -body {
    set doc [file join [makeDirectory hold_time_doc] hold_times.rst]
    set limit [file join [makeDirectory hold_time_doc] phase.txt]
    file delete $doc $limit
    list [run_script -figures [case good] -doc $doc -limit $limit] [file exists $doc] \
        [::holdtime::read_limit $limit]
} -result {{0 {HOLD_TIME PASS}} 1 6.482}

test hold_time-7.2 {a capacitance twice too large fails} -body {
    run_script -figures [case factor_two] -doc [file join [makeDirectory hold_time_doc] hold_times.rst] \
        -limit [file join [makeDirectory hold_time_doc] phase.txt]
} -result {1 {HOLD_TIME FAIL}}

test hold_time-7.3 {a missing corner fails and writes no document} -body {
    set doc [file join [makeDirectory hold_time_doc] missing.rst]
    file delete $doc
    list [run_script -figures [case missing_corner] -doc $doc -limit [file join [makeDirectory hold_time_doc] phase.txt]] [file exists $doc]
} -result {{1 {HOLD_TIME FAIL}} 0}

test hold_time-7.4 {a missing figures file fails} -body {
    run_script -figures [case none] -doc [file join [makeDirectory hold_time_doc] none.rst] \
        -limit [file join [makeDirectory hold_time_doc] phase.txt]
} -result {1 {HOLD_TIME FAIL}}

test hold_time-7.5 {an unknown option fails} -body {
    run_script -corner ss
} -result {1 {HOLD_TIME FAIL}}

# Floating nodes from the cell table

test hold_time-9.1 {the phase in which a node floats is the cell table's} -body {
    list [::holdtime::floats {cell ANTP_BUF node AP}] [::holdtime::floats {cell ANTN_BUF node Y}]
} -result {{CLK high, A low} {CLK high}}

test hold_time-9.2 {a node or cell the table does not give fails} -body {
    list [catch {::holdtime::floats {cell ANTP_BUF node BP}} one] $one \
        [catch {::holdtime::floats {cell CKINV2 node Y}} two] $two
} -result {1 {hold_time: the cell table gives no floating node BP of ANTP_BUF} 1 {hold_time: the cell table gives no floating node of CKINV2}}

# Half-period file

proc limit_of {text} {
    set path [makeFile $text limit.txt [makeDirectory hold_time_limit]]
    try {
        return [::holdtime::read_limit $path]
    } on error message {
        return "error: $message"
    }
}

proc limit_of_path {path} {
    try {
        return [::holdtime::read_limit $path]
    } on error message {
        return "error: $message"
    }
}

test hold_time-8.1 {the half-period is read back} -body {
    limit_of "# Generated\nleast_hold_time_ns 45.19\nlongest_half_period_ns 9.038\n"
} -result 9.038

test hold_time-8.2 {a file without the half-period fails} -body {
    string match "error: *gives no longest_half_period_ns" [limit_of "least_hold_time_ns 45.19\n"]
} -result 1

test hold_time-8.3 {a garbled half-period fails} -body {
    string match "error: *is not a number" [limit_of "longest_half_period_ns 9.0x\n"]
} -result 1

test hold_time-8.4 {a half-period of zero fails} -body {
    string match "error: *must be positive" [limit_of "longest_half_period_ns 0\n"]
} -result 1

test hold_time-8.5 {a half-period given twice fails} -body {
    string match "error: *twice" [limit_of "longest_half_period_ns 9\nlongest_half_period_ns 8\n"]
} -result 1

test hold_time-8.6 {an unknown name fails} -body {
    string match "error: *unknown name*" [limit_of "longest_half_period 9\n"]
} -result 1

test hold_time-8.7 {a missing file fails} -body {
    string match "error: *cannot read*" [limit_of_path [file join [temporaryDirectory] no_such_limit.txt]]
} -result 1

cleanupTests
