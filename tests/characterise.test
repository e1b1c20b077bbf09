# Characteriser tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts characterise.tcl]
set cases [file join $here cases characterise]
source $script
source [file join $root scripts steps.tcl]

# Helpers

proc log_of {name} {
    set channel [open [file join $::cases $name.out] r]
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

# A parsed run with every grid point: each figure grows with slew and load,
# so a swapped index or a missed point shows
proc grid {args} {
    set options [dict merge [list \
        leak {0 75.0 1 160.0} first fall q1 -7.2e-15 q2 6.0e-15 skip {} \
        e1 1.0e-15 e2 -6.0e-15 slews $::char::Slews loads $::char::Loads \
    ] $args]
    set points [dict create]
    set i 0
    foreach slew [dict get $options slews] {
        set j 0
        foreach load [dict get $options loads] {
            if {[list $i $j] ne [dict get $options skip]} {
                set second [expr {[dict get $options first] eq "fall" ? "rise" : "fall"}]
                set point [dict create]
                dict set point [dict get $options first] [dict create \
                    delay [expr {(10 + $i + 10 * $j) * 1e-12}] \
                    transition [expr {(20 + $i + 10 * $j) * 1e-12}] \
                    supply [dict get $options e1] input [dict get $options q1] order 0]
                dict set point $second [dict create \
                    delay [expr {(30 + $i + 10 * $j) * 1e-12}] \
                    transition [expr {(40 + $i + 10 * $j) * 1e-12}] \
                    supply [dict get $options e2] input [dict get $options q2] order 1]
                dict set points [list $slew $load] $point
            }
            incr j
        }
        incr i
    }
    return [dict create leak [dict get $options leak] points $points]
}

proc near {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)}]
}

# Log parser

test parse-good {a good log gives leakage per state and the point} -body {
    set parsed [::char::parse [log_of one_point]]
    set point [dict get $parsed points {0.0186 0.001}]
    list [dict get $parsed leak] [dict get $point fall delay] [dict get $point rise order]
} -result {{0 75.1933 1 159.984} 1.57538E-11 1}

test parse-failed-measure {a measure that did not trigger fails the log} -body {
    problem {::char::parse [log_of failed_measure]}
} -match glob -result {characterise: log line 23: Error: measure*}

test parse-garbled {a garbled number fails the log} -body {
    problem {::char::parse [log_of garbled_number]}
} -result {characterise: log line 31: '1.5x7538E-11' is not a number}

test parse-short {a point that lacks a measure fails the log} -body {
    problem {::char::parse [log_of short_point]}
} -match glob -result {characterise: log line 31: expected 13 fields*}

test parse-unknown {an unknown line fails the log} -body {
    problem {::char::parse [log_of unknown_line]}
} -match glob -result {characterise: log line 14: *}

test parse-no-leakage {a log without leakage has no figures} -body {
    set parsed [::char::parse [log_of no_leakage]]
    problem {::char::tables $parsed 1.2}
} -result {characterise: no leakage state in the log}

test parse-empty {an empty log gives nothing to tabulate} -body {
    problem {::char::tables [::char::parse ""] 1.2}
} -result {characterise: no leakage state in the log}

# Tables from points

test tables-index {rows are slews and columns are loads} -body {
    set tables [::char::tables [grid] 1.2]
    lmap value [list [lindex [dict get $tables fall,delay] 1 2] [lindex [dict get $tables rise,delay] 2 1]] {
        format %.4g $value
    }
} -result {0.031 0.042}

test tables-transition {a slew is the plain 20% to 80% time} -body {
    set tables [::char::tables [grid] 1.2]
    list [lindex [dict get $tables fall,transition] 0 0] [lindex [dict get $tables rise,transition] 0 0]
} -result {0.02 0.04}

test tables-edges-positive {a rising first edge lands in the rise tables} -body {
    set tables [::char::tables [grid first rise] 1.2]
    list [lindex [dict get $tables rise,delay] 0 0] [lindex [dict get $tables fall,delay] 0 0]
} -result {0.01 0.03}

test tables-missing-point {one missing grid point fails} -body {
    problem {::char::tables [grid skip {3 4}] 1.2}
} -result {characterise: no point at slew 0.174 ns, load 0.0234 pF}

test tables-negative-leakage {a negative leakage fails} -body {
    problem {::char::tables [grid leak {0 75.0 1 -1.0}] 1.2}
} -result {characterise: leakage of state 1 is negative (-1.0 pW)}

test tables-leakage-mean {the mean holds for unequal states in both orders} -body {
    set one [dict get [::char::tables [grid leak {0 75.0 1 160.0}] 1.2] leakmean]
    set two [dict get [::char::tables [grid leak {0 160.0 1 75.0}] 1.2] leakmean]
    list $one $two
} -result {117.5 117.5}

test tables-capacitance-order {the rising input's charge is the rise capacitance, both orders} -body {
    set one [::char::tables [grid q1 -7.2e-15 q2 6.0e-15] 1.2]
    set two [::char::tables [grid q1 -6.0e-15 q2 7.2e-15] 1.2]
    list [near [dict get $one cap_rise] 0.006] [near [dict get $one cap_fall] 0.005] \
        [near [dict get $two cap_rise] 0.005] [near [dict get $two cap_fall] 0.006]
} -result {1 1 1 1}

test tables-energy {the rising output's energy is less the load's CV2} -body {
    set tables [::char::tables [grid leak {0 0.0 1 0.0} e1 1.0e-15 e2 -6.0e-15] 1.2]
    set rise [lindex [dict get $tables rise,energy] 0 1]
    set fall [lindex [dict get $tables fall,energy] 0 1]
    list [near $rise [expr {6.0e-15 * 1.2 * 1e12 - 0.0035 * 1.44}]] [near $fall -0.0012]
} -result {1 1}

test tables-energy-leakage {leakage over the window comes off the energy} -body {
    set quiet [::char::tables [grid leak {0 0.0 1 0.0}] 1.2]
    set leaky [::char::tables [grid leak {0 1000.0 1 1000.0}] 1.2]
    set window [dict get [::char::times 0.0186 0.001 1.2] tb]
    set window [expr {$window - [dict get [::char::times 0.0186 0.001 1.2] ta]}]
    set drop [expr {[lindex [dict get $quiet fall,energy] 0 0] - [lindex [dict get $leaky fall,energy] 0 0]}]
    near $drop [expr {1000.0 * $window * 1e-9}]
} -result 1

test tables-not-positive {a delay of zero fails} -body {
    set parsed [grid]
    dict set parsed points {0.0186 0.001} rise delay 0.0
    problem {::char::tables $parsed 1.2}
} -result {characterise: rise at slew 0.0186 ns, load 0.001 pF is not positive}

# Liberty and Verilog writers

test liberty-cell {the library holds the cell, its states and its tables} -body {
    set text [::char::liberty tt [dict create CKINV2 [::char::tables [grid] 1.2]]]
    list [string match "/\\* Generated by scripts/characterise.tcl*" $text] \
        [regexp {library \(ugant_tt_1p20V_25C\)} $text] \
        [regexp {when : "!A";} $text] [regexp {timing_sense : negative_unate;} $text] \
        [regexp -all {values \( \\} $text] [regexp {voltage : 1.2;} $text]
} -result {1 1 1 1 6 1}

test liberty-index {a static cell's tables use the 8 by 11 templates and index, with the last slew and load as its limits} -body {
    set text [::char::liberty tt [dict create CKINV2 [::char::tables [grid] 1.2]]]
    list [regexp {lu_table_template \(delay_8x11\)} $text] [regexp {power_lut_template \(energy_8x11\)} $text] \
        [regexp -all {(cell|rise|fall)_(rise|fall|transition) \(delay_8x11\)} $text] [regexp -all {(rise|fall)_power \(energy_8x11\)} $text] \
        [regexp -all {index_2 \("0.001, 0.0035, 0.0067, 0.0117, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6"\)} $text] \
        [regexp {max_capacitance : 0.6;} $text] [regexp {max_transition : 2.5074;} $text] [regexp {7x7} $text]
} -result {1 1 4 2 8 1 1 0}

test liberty-tap {a cell with no arcs has area and leakage only} -body {
    set text [::char::liberty ss [dict create TAP [::char::tables [grid leak {0 0.0} points {}] 1.08]]]
    list [regexp {cell \(TAP\)} $text] [regexp {pin \(} $text] [regexp {dont_use : true;} $text] \
        [regexp {library \(ugant_ss_1p08V_125C\)} $text]
} -result {1 0 1 1}

test liberty-tie {a cell of constant outputs has output pins with their constants, and no arcs, states or dont_use} -body {
    set text [::char::liberty tt [dict create TIEHL [::char::tables [grid leak {0 37.7} points {}] 1.2]]]
    list [regexp {pin \(HI\) \{\s+direction : output;\s+function : "1";} $text] \
        [regexp {pin \(LO\) \{\s+direction : output;\s+function : "0";} $text] \
        [regexp {cell_leakage_power : 37.7;} $text] \
        [regexp {timing \(\)|leakage_power \(\)|when :|dont_use|dont_touch|direction : input} $text]
} -result {1 1 1 0}

test tie-garbled {a constant-output row that misses or repeats an output, or holds a stray name, number or nothing, fails} -setup {
    set saved $::cells::Table
} -body {
    set figures [dict create TIEHL [::char::tables [grid leak {0 37.7} points {}] 1.2]]
    set problems {}
    foreach function {{HI 1} {HI 1 LO} {HI 1 HI 0} {HI 1 LO 2} {HI 1 LO B} {HI 1 LO {}}} {
        dict set ::cells::Table TIEHL function $function
        lappend problems [problem {::char::liberty tt $figures}]
    }
    lappend problems [problem {::char::verilog TIEHL [dict get $figures TIEHL]}]
    join $problems \n
} -cleanup {
    set ::cells::Table $saved
} -result {cells: TIEHL function 'HI 1' does not pair each of HI, LO with a function once
cells: TIEHL function 'HI 1 LO' does not pair each of HI, LO with a function once
cells: TIEHL function 'HI 1 HI 0' does not pair each of HI, LO with a function once
cells: TIEHL output LO function '2' has '2', which is no input, constant or operator
cells: TIEHL output LO function 'B' has 'B', which is no input, constant or operator
cells: TIEHL output LO has no function
cells: TIEHL output LO has no function}
test liberty-kit {the kit partners' library has its own name, the static index and the kit's area} -body {
    set figures [::char::tables [grid] 1.2]
    set text [::char::liberty tt [dict create sg13g2_inv_2 $figures] kit]
    list [regexp {library \(kit_reference_tt\)} $text] [regexp {area : 7.2576;} $text] \
        [regexp -all {cell_rise \(delay_8x11\)} $text] [regexp {lu_table_template \(delay_8x11\)} $text] \
        [regexp {index_2 \("0.001, 0.0035, 0.0067, 0.0117,} $text] [regexp {ugant} $text]
} -result {1 1 1 1 1 0}

test liberty-added-point {a run without one of the points added to the kit's index fails} -body {
    problem {::char::tables [grid skip {1 2}] 1.2}
} -result {characterise: no point at slew 0.0576 ns, load 0.0067 pF}

test liberty-short-row {a table row with one value missing fails} -body {
    set rows [lrepeat 8 [lrepeat 11 0.1]]
    lset rows 2 [lrange [lindex $rows 2] 0 9]
    problem {::char::Table cell_rise delay_8x11 $rows ""}
} -result {characterise: cell_rise row 3 has 10 values, not 11}

test liberty-short-table {a table with one row missing fails} -body {
    problem {::char::Table cell_rise delay_8x11 [lrepeat 7 [lrepeat 11 0.1]] ""}
} -result {characterise: cell_rise has 7 rows, not 8}

test liberty-corner {a corner that is not characterised fails} -body {
    problem {::char::liberty nokit {}}
} -result {characterise: no Liberty corner nokit}

test verilog-point {specify delays are cell_rise then cell_fall at the stated point} -body {
    set text [::char::verilog CKINV2 [::char::tables [grid] 1.2]]
    list [regexp {\(A => Y\) = \(0\.082, 0\.062\);} $text] [regexp {assign Y = ~A;} $text] \
        [string match "// Generated by scripts/characterise.tcl*0.0966 ns and 0.0468 pF*" $text]
} -result {1 1 1}

test verilog-point-off-index {a specify point that is not on the static index fails} -setup {
    set saved $::char::SpecifyPoint
    set ::char::SpecifyPoint {0.0966 0.05}
} -body {
    problem {::char::verilog CKINV2 [::char::tables [grid] 1.2]}
} -cleanup {
    set ::char::SpecifyPoint $saved
} -result {characterise: the specify point, slew 0.0966 ns and load 0.05 pF, is not on the static index}

test verilog-tap {a cell with no pins has an empty module} -body {
    set text [::char::verilog TAP [dict create]]
    regexp {module TAP \(\);} $text
} -result 1

test verilog-tie {a cell of constant outputs assigns them and has an empty specify block} -body {
    set text [::char::verilog TIEHL [::char::tables [grid leak {0 37.7} points {}] 1.2]]
    list [regexp {module TIEHL \(HI, LO\);} $text] [regexp {output HI;\s+output LO;} $text] \
        [regexp {assign HI = 1'b1;\s+assign LO = 1'b0;} $text] [regexp {specify\s+endspecify} $text] \
        [regexp {input} $text]
} -result {1 1 1 1 0}

test verilog-icarus {Icarus compiles the committed models and the inverter inverts} -body {
    set folder [makeDirectory icarus]
    set binary [file join $folder ckinv2]
    exec iverilog -gspecify -o $binary {*}[glob [file join $root verilog *.v]] [file join $cases ckinv2_tb.v] 2>@1
    lindex [split [exec vvp -n $binary] \n] 0
} -result {ckinv2_tb: PASS}

# ANT stages

# A parsed ANT run with every grid point; the slowest row and column grow
proc ant_grid {args} {
    set options [dict merge {leak {0 75.0 1 900.0 2 95.0 3 140.0} skip {} level 1.2 data {2.0e-15 -3.0e-15} shifts {}} $args]
    set points [dict create]
    set i 0
    foreach slew $::char::AntSlews {
        set j 0
        foreach load $::char::AntLoads {
            if {[list $i $j] ne [dict get $options skip]} {
                set point [dict create data [dict get $options data]]
                dict set point rise [dict create delay [expr {(100 + $i + 10 * $j) * 1e-12}] \
                    transition [expr {(50 + $i) * 1e-12}] supply -8.0e-15 clock 4.0e-15 \
                    level [dict get $options level] closing_clock -5.0e-15 closing_supply -6.0e-15]
                dict set point fall [dict create delay [expr {(80 + $i + 10 * $j) * 1e-12}] \
                    transition [expr {(40 + $i) * 1e-12}] supply 1.0e-16 clock -4.4e-15 \
                    level 0.0 closing_clock 5.0e-15 closing_supply -6.0e-15]
                dict set points [list $slew $load] 0 $point
                set candidate 0
                foreach shift [dict get $options shifts] {
                    set other $point
                    foreach edge {rise fall} {
                        dict set other $edge delay [expr {[dict get $point $edge delay] + $shift * 1e-12}]
                        dict set other $edge transition [expr {[dict get $point $edge transition] + $shift * 1e-12}]
                    }
                    dict set points [list $slew $load] [incr candidate] $other
                }
            }
            incr j
        }
        incr i
    }
    return [dict create leak [dict get $options leak] points {} apoints $points]
}

set ao21_data {2.0e-15 -3.0e-15 2.0e-15 -3.0e-15 2.0e-15 -3.0e-15}

proc ant_constraints {name} {
    set constraints [dict create pulse_high 1.0 pulse_low 1.0]
    foreach job [::constraints::jobs $name] {
        lassign $job pin kind edge
        if {$kind ni {pulse_high pulse_low}} {
            dict set constraints $kind $pin $edge {0.1 0.1}
        }
    }
    return $constraints
}

test ant-parse {an ANT log gives four leakage states and the point} -body {
    set parsed [::char::parse [log_of ant_point]]
    set point [dict get $parsed apoints {0.0186 0.001} 0]
    list [dict size [dict get $parsed leak]] [dict get $point rise delay] [dict get $point fall level] \
        [llength [dict get $point data]]
} -match glob -result {4 6.29821E-11 * 2}

test ant-slowest-state {each edge takes the passing state with the longer delay, in both orders} -body {
    set slow [dict create rise {delay 2.0e-10 transition 1} fall {delay 1.0e-10 transition 2}]
    set fast [dict create rise {delay 1.5e-10 transition 3} fall {delay 1.2e-10 transition 4}]
    list [dict get [::char::Slowest [dict create 0 $slow 1 $fast] rise] transition] \
        [dict get [::char::Slowest [dict create 0 $fast 1 $slow] rise] transition] \
        [dict get [::char::Slowest [dict create 0 $slow 1 $fast] fall] transition] \
        [dict get [::char::Slowest [dict create 0 $fast 1 $slow] fall] transition]
} -result {1 1 4 4}

test ant-missing-state {a grid point that lacks one passing state fails} -body {
    set saved $::cells::Table
    dict set ::cells::Table ANTP_BUF passes {{A 1} {A 1}}
    set result [problem {::char::ant_tables ANTP_BUF [ant_grid] 1.2}]
    set ::cells::Table $saved
    set result
} -result {characterise: ANTP_BUF has 1 runs of its passing states and data starts at slew 0.0186 ns, load 0.001 pF, not 2}

test ant-parse-state {a garbled state line fails the log} -body {
    problem {::char::parse "STATE x"}
} -result {characterise: log line 1: 'x' is not a number}

test ant-parse-short {an ANT point that lacks a measure fails the log} -body {
    problem {::char::parse [log_of ant_short_point]}
} -match glob -result {characterise: log line *: expected 19 fields and two a data pin*}

test ant-states-faster-second {each passing state keeps its own rising edge when the second is faster} -body {
    set tables [::char::ant_tables ANTP_AO21 [ant_grid shifts {-30 -40} data $::ao21_data] 1.2]
    set states [dict get $tables states]
    list [lmap state $states {dict get $state when}] [lmap state $states {dict get $state edge}] \
        [lmap state $states {format %.4g [lindex [dict get $state delay] 0 0]}] \
        [format %.4g [lindex [dict get $tables rise,delay] 0 0]]
} -result {{A1&A2&!B1 A1&!A2&B1 A1&A2&B1} {rise rise rise} {0.1 0.07 0.06} 0.1}

test ant-states-slower-second {the default arc takes the slower state in the other order too} -body {
    set tables [::char::ant_tables ANTP_AO21 [ant_grid shifts {30 -40} data $::ao21_data] 1.2]
    list [lmap state [dict get $tables states] {format %.4g [lindex [dict get $state transition] 0 0]}] \
        [format %.4g [lindex [dict get $tables rise,delay] 0 0]]
} -result {{0.05 0.08 0.01} 0.13}

test ant-states-antn {an ANTN cell's passing edge is the output's fall} -body {
    set saved $::cells::Table
    dict set ::cells::Table ANTN_BUF passes {{A 1} {A 1}}
    try {
        lmap state [dict get [::char::ant_tables ANTN_BUF [ant_grid shifts 5] 1.2] states] {
            list [dict get $state when] [dict get $state edge]
        }
    } finally {
        set ::cells::Table $saved
    }
} -result {{A fall} {A fall}}

test ant-states-one {a cell of one passing state has no state arcs} -body {
    dict exists [::char::ant_tables ANTP_BUF [ant_grid] 1.2] states
} -result 0

test ant-state-when-missing {a passing state without a level of every data pin fails} -body {
    problem {::char::StateWhen ANTP_AO21 {A1 1 B1 0}}
} -result {characterise: ANTP_AO21 passing state 'A1 1 B1 0' has no level of A2}

test ant-liberty-states {the Liberty of a cell of two passing states holds one conditional rising arc each} -body {
    set figures [::char::ant_tables ANTP_AO21 [ant_grid shifts {-30 -40} data $::ao21_data] 1.2]
    dict set figures constraints [ant_constraints ANTP_AO21]
    dict set figures slews {0.05 0.3}
    set text [join [::char::AntLibertyCell ANTP_AO21 $figures] \n]
    list [regexp -all {when : "A1&A2&!B1";} $text] [regexp -all {when : "A1&!A2&B1";} $text] \
        [regexp -all {when : "A1&A2&B1";} $text] [regexp -all {cell_rise} $text] [regexp -all {cell_fall} $text]
} -result {1 1 1 4 1}

test ant-tables-floating {the floating evaluation state stays out of the leakage} -body {
    set tables [::char::ant_tables ANTP_BUF [ant_grid] 1.2]
    list [dict keys [dict get $tables leak]] [format %.4g [dict get $tables leakmean]]
} -result {{0 2 3} 103.3}

test ant-tables-floating-antn {ANTN leaves out its own floating state} -body {
    dict keys [dict get [::char::ant_tables ANTN_BUF [ant_grid] 1.2] leak]
} -result {1 2 3}

test ant-tables-level {an output short of its rail at the closing edge fails} -body {
    problem {::char::ant_tables ANTP_BUF [ant_grid level 1.0] 1.2}
} -match glob -result {characterise: ANTP_BUF output rise at slew 0.0186 ns, load 0.001 pF ends at 1.0 V*}

test ant-tables-level-inside {an output just inside 10% of its rail is kept} -body {
    dict exists [::char::ant_tables ANTP_BUF [ant_grid level 1.081] 1.2] rise,delay
} -result 1

test ant-tables-missing {one missing ANT grid point fails} -body {
    problem {::char::ant_tables ANTN_BUF [ant_grid skip {6 4}] 1.2}
} -result {characterise: ANTN_BUF has no point at slew 0.6408 ns, load 0.0312 pF}

test ant-tables-capacitance {a data pin first toggles away from its last level: rising in ANTP, falling in ANTN} -body {
    set p [::char::ant_tables ANTP_BUF [ant_grid data {2.4e-15 -3.6e-15}] 1.2]
    set n [::char::ant_tables ANTN_BUF [ant_grid data {2.4e-15 -3.6e-15}] 1.2]
    lmap value [list [dict get $p caps A rise] [dict get $p caps A fall] [dict get $n caps A rise] [dict get $n caps A fall]] {
        format %.4g $value
    }
} -result {0.002 0.003 0.003 0.002}

test ant-tables-clock {the evaluating edge's charge goes to the evaluating clock edge} -body {
    set p [::char::ant_tables ANTP_BUF [ant_grid] 1.2]
    set n [::char::ant_tables ANTN_BUF [ant_grid] 1.2]
    lmap value [list [dict get $p clock_rise] [dict get $p clock_fall] [dict get $n clock_rise] [dict get $n clock_fall]] {
        format %.4g $value
    }
} -result {0.0035 0.004167 0.004167 0.0035}

test ant-liberty {an ANT cell is a flip-flop with its setup, both holds, pulse widths and the data pins' max_transition} -body {
    set figures [::char::ant_tables ANTN_BUF [ant_grid] 1.2]
    dict set figures constraints {setup {A {rise {0.01 0.3} fall {0.02 0.1}}} hold {A {rise {-0.1 -0.2}}} hold_evaluate {A {fall {1.5 2.8}}} pulse_high 0.3 pulse_low 2.1}
    dict set figures slews {0.02 1.475}
    set text [::char::liberty ss_cold [dict create ANTN_BUF $figures CKINV2 [::char::tables [grid] 1.08]]]
    list [regexp {clocked_on : "!CLK";} $text] [regexp {timing_type : setup_falling;} $text] \
        [regexp {timing_type : hold_rising;\s+rise_constraint \(constraint_2\) \{\s+index_1 \("0.02, 1.475"\);\s+values \("-0.1, -0.2"\);\s+\}\s+\}} $text] \
        [regexp {timing_type : hold_falling;\s+fall_constraint \(constraint_2\) \{\s+index_1 \("0.02, 1.475"\);\s+values \("1.5, 2.8"\);\s+\}\s+\}} $text] \
        [regexp {min_pulse_width_low : 2.1;} $text] \
        [regexp {pin \(A\) \{\s+direction : input;\s+max_transition : 1.475;} $text] \
        [regexp {lu_table_template \(constraint_2\) \{\s+variable_1 : constrained_pin_transition;\s+index_1 \("0.02, 1.475"\);} $text] \
        [regexp {timing_type : falling_edge;} $text] [regexp -all {index_1 \("0.0186, 0.0576, 0.0966, 0.174, 0.3294} $text]
} -result {1 1 1 1 1 1 1 1 8}

test ant-liberty-missing-constraint {an ANT cell without its evaluating-edge hold, without its data slews or with a constraint of one value fails} -body {
    set figures [::char::ant_tables ANTP_BUF [ant_grid] 1.2]
    dict set figures slews {0.02 1.475}
    dict set figures constraints {setup {A {rise {0.01 0.2} fall {0.02 0.1}}} hold {A {rise {-0.1 -0.2}}} pulse_high 0.3 pulse_low 0.2}
    set garbled [dict replace $figures constraints {setup {A {rise 0.01 fall {0.02 0.1}}} hold {A {rise {-0.1 -0.2}}} hold_evaluate {A {fall {0.1 0.2}}} pulse_high 0.3 pulse_low 0.2}]
    list [problem {::char::liberty tt [dict create ANTP_BUF $figures]}] \
        [problem {::char::liberty tt [dict create ANTP_BUF [dict remove $figures slews]]}] \
        [problem {::char::liberty tt [dict create ANTP_BUF $garbled]}]
} -match glob -result {{key "hold_evaluate" not known in dictionary*} {key "slews" not known in dictionary*} {characterise: ANTP_BUF A setup rise has 1 values, not one a data slew}}

# ANT Liberty of one cell with its constraints
proc ant_liberty {name} {
    set figures [::char::ant_tables $name [ant_grid] 1.2]
    dict set figures constraints {setup {A {rise {0.01 0.3} fall {0.02 0.1}}} hold {A {rise {-0.1 -0.2}}} hold_evaluate {A {fall {1.5 2.8}}} pulse_high 0.3 pulse_low 2.1}
    dict set figures slews {0.02 1.475}
    return [::char::liberty tt [dict create $name $figures]]
}

test ant-max-capacitance {an ANT output's max_capacitance is the constraint bench's largest load, inside the tables' grid} -body {
    lmap name {ANTP_BUF ANTN_BUF} {
        regexp -inline {max_capacitance : \S+;} [ant_liberty $name]
    }
} -result {{{max_capacitance : 0.019;}} {{max_capacitance : 0.016;}}}

test ant-max-capacitance-read {max_capacitance follows MaxLoad, up to the last grid load and not 0.1 fF past it} -setup {
    set saved $::constraints::MaxLoad
} -body {
    set ::constraints::MaxLoad {rise 0.0234 fall 0.010}
    set middle [regexp -inline {max_capacitance : \S+;} [ant_liberty ANTP_BUF]]
    set ::constraints::MaxLoad {rise 0.0312 fall 0.010}
    set last [regexp -inline {max_capacitance : \S+;} [ant_liberty ANTP_BUF]]
    set ::constraints::MaxLoad {rise 0.0313 fall 0.010}
    list $middle $last [problem {ant_liberty ANTP_BUF}]
} -cleanup {
    set ::constraints::MaxLoad $saved
} -result {{{max_capacitance : 0.0234;}} {{max_capacitance : 0.0312;}} {characterise: the largest ANT load of 0.0313 pF lies past the tables' last load of 0.0312 pF}}

test ant-max-capacitance-garbled {a missing or garbled largest load fails the ANT Liberty} -setup {
    set saved $::constraints::MaxLoad
} -body {
    set ::constraints::MaxLoad {rise 0.019 fall 0.0l9}
    set garbled [problem {ant_liberty ANTN_BUF}]
    unset ::constraints::MaxLoad
    list $garbled [problem {ant_liberty ANTN_BUF}]
} -cleanup {
    set ::constraints::MaxLoad $saved
} -result {{constraints: the largest ANT load '0.0l9' is not a positive number of pF} {constraints: no largest ANT load (MaxLoad) of a cell evaluating on fall}}

test ant-verilog-writer {an ANT model stores A on its evaluating edge with the tt checks} -body {
    set figures [::char::ant_tables ANTN_BUF [ant_grid] 1.2]
    dict set figures constraints {setup {A {rise 0.011 fall -0.07}} hold {A {rise -0.2}} hold_evaluate {A {fall 0.6}} pulse_high 0.3 pulse_low 0.6}
    set text [::char::verilog ANTN_BUF $figures]
    list [regexp {// Evaluate on the falling edge of CLK} $text] [regexp {always @\(negedge CLK\) state <= A;} $text] \
        [regexp {\$setup\(posedge A, negedge CLK, 0.011\);} $text] [regexp {\$hold\(posedge CLK, posedge A, -0.2\);} $text] \
        [regexp {\$hold\(negedge CLK, negedge A, 0.6\);} $text] [regexp -all {\$hold} $text] \
        [regexp {assign Y = ~state;} $text] [regexp {\(negedge CLK => \(Y -: A\)\) = \(0.122, 0.102\);} $text]
} -result {1 1 1 1 1 2 1 1}

test ant-verilog-late-input {the models give x when data moves while a stage evaluates} -body {
    set folder [makeDirectory icarus_ant]
    set binary [file join $folder ant]
    exec iverilog -gspecify -o $binary {*}[glob [file join $root verilog *.v]] [file join $cases ant_late_input_tb.v] 2>@1
    lindex [split [exec vvp -n $binary] \n] 0
} -result {ant_late_input_tb: PASS}

# Data slews and constraint stages

proc slew_results {first second} {
    dict create ANTP_BUF [dict create tt [dict create rise,transition [list $first] fall,transition {{0.2}}]] \
        ANTN_BUF [dict create tt [dict create rise,transition {{0.3}} fall,transition [list $second]]] \
        CKINV2 [dict create tt [dict create rise,transition {{2.5}} fall,transition {{0.001}}]]
}

test slews-bounds {the data slews run from the least to the greatest ANT output transition, in both orders, static cells aside} -body {
    list [::char::data_slews [slew_results {0.05 0.6011} {0.013 0.4}] tt] \
        [::char::data_slews [slew_results {0.013 0.4} {0.05 0.6011}] tt] \
        [::char::data_slews [slew_results {0.05 0.6} {0.0132481 0.4}] tt]
} -result {{tt {0.013 0.602}} {tt {0.013 0.602}} {tt {0.0132481 0.6}}}

test slews-missing {a corner without ANT transitions has no data slews} -body {
    problem {::char::data_slews [slew_results {0.05} {0.04}] ss}
} -result {characterise: no ANT output transition at ss, so no data slews}

test stages-jobs {the data stage searches every setup and hold at both slews, the clock stage the pulse widths with the values found at each slew} -body {
    set slews {tt {0.02 1.0}}
    set data [::char::constraint_jobs {ANTP_BUF CKINV2} tt data $slews {}]
    set results [dict create ANTP_BUF [dict create tt [dict create constraints \
        {setup {A {rise {0.02 0.3} fall {-0.05 0.01}}} hold {A {rise {-0.1 -0.12}}} hold_evaluate {A {fall {0.1 0.4}}}}]]]
    set clock [::char::constraint_jobs {ANTP_BUF CKINV2} tt clock $slews $results]
    list [lmap job $data {lrange $job 2 4}] [lsort -unique [lmap job $data {dict get [lindex $job 5] slews}]] \
        [lmap job $clock {list [lindex $job 3] [dict remove [lindex $job 5] tv tp]}] \
        [problem {::char::constraint_jobs {ANTP_BUF} tt clock $slews {}}]
} -result {{{A setup rise} {A setup fall} {A hold rise} {A hold_evaluate fall}} {{0.02 1.0}} {{pulse_high {slews 0.02 setups {A {rise 20.0 fall -50.0}}}} {pulse_high {slews 1.0 setups {A {rise 300.0 fall 10.0}}}} {pulse_low {slews 0.02 hold {A {fall 100.0}}}}} {constraints: no stated setup rise of A for the pulse_high run}}

test stages-estimate {the estimate counts every case of every stage, the other phase's launch runs with the static tables} -setup {
    set saved $::char::SecondsPerRun
    set ::char::SecondsPerRun {static 11 empty 1 ant 31 launch 5 search 2 kit 17}
} -body {
    set stages [::char::stages {ANTP_BUF CKINV2 TAP sg13g2_buf_4} {tt}]
    list [dict get $stages launch] [dict get $stages tables] [dict get $stages data] [dict get $stages clock] [dict get $stages close]
} -cleanup {
    set ::char::SecondsPerRun $saved
} -result {{5 15 11 1 17} 62 {4 4 4 4} {2 2 2} {4 2}}

test stages-kit {the estimate counts a kit partner's tables at tt and ss, none at ss_cold} -setup {
    set saved $::char::SecondsPerRun
    set ::char::SecondsPerRun {static 11 empty 1 ant 31 launch 5 search 2 kit 17}
} -body {
    set stages [::char::stages {CKINV2 sg13g2_inv_8} {tt ss ss_cold}]
    list [dict get $stages launch] [dict get $stages tables]
} -cleanup {
    set ::char::SecondsPerRun $saved
} -result {{11 17 11 17 11} {}}

test stages-close {the closing-edge holds and the precharge pulse width run again at the evaluating pulse width, and fail without one} -body {
    set results [dict create ANTN_BUF [dict create ss_cold [dict create constraints \
        {setup {A {rise {0.1 0.3} fall {-0.05 0.02}}} hold {A {rise {-0.6 -0.7}}} hold_evaluate {A {fall {1.8 2.8}}} pulse_high 0.38 pulse_low 2.387}]]]
    set jobs [::char::constraint_jobs {ANTN_BUF} ss_cold close {ss_cold {0.02 1.475}} $results]
    list [lmap job $jobs {list {*}[lrange $job 2 4] [dict get [lindex $job 5] tv] [dict get [lindex $job 5] tp]}] \
        [problem {::char::constraint_jobs {ANTN_BUF} ss_cold close {ss_cold {0.02 1.475}} \
            [dict create ANTN_BUF [dict create ss_cold [dict create constraints {hold {A {rise -0.6}}}]]]}]
} -result {{{A hold rise 2387 4000} {CLK pulse_high - 2387 4000}} {characterise: ANTN_BUF at ss_cold has no pulse_low for its closing-edge holds}}

test stages-keep {a hold or pulse width searched again keeps the worse of its two values, in both orders} -body {
    set first [::char::Keep {} ANTP_BUF tt A hold rise {-0.08 -0.1}]
    set second [::char::Keep {} ANTP_BUF tt A hold rise {-0.02 -0.12}]
    list [dict get [::char::Keep $first ANTP_BUF tt A hold rise {-0.02 -0.12}] ANTP_BUF tt constraints hold A rise] \
        [dict get [::char::Keep $second ANTP_BUF tt A hold rise {-0.08 -0.1}] ANTP_BUF tt constraints hold A rise] \
        [dict get [::char::Keep [::char::Keep {} ANTP_BUF tt CLK pulse_low - 0.23] ANTP_BUF tt CLK pulse_low - 0.7] ANTP_BUF tt constraints pulse_low] \
        [dict get [::char::Keep [::char::Keep {} ANTP_BUF tt CLK pulse_low - 0.7] ANTP_BUF tt CLK pulse_low - 0.23] ANTP_BUF tt constraints pulse_low] \
        [problem {::char::Keep $first ANTP_BUF tt A hold rise -0.01}]
} -result {{-0.02 -0.1} {-0.02 -0.1} 0.7 0.7 {characterise: ANTP_BUF at tt A hold rise has 2 values and then 1}}

# Runs, the dry run and the budget

test runs-count {one ngspice run a cell and corner} -body {
    list [::char::runs CKINV2] [::char::runs TAP] [::char::runs TIEHL]
} -result {{runs 1 points 88} {runs 1 points 0} {runs 1 points 0}}

test runs-count-kit {one ngspice run a cell and corner, a kit partner on the same index} -body {
    list [::char::runs CKINV2] [::char::runs TAP] [::char::runs sg13g2_buf_16]
} -result {{runs 1 points 88} {runs 1 points 0} {runs 1 points 88}}

test jobs-kit-corners {a kit partner runs at the kit reference's corners only} -body {
    ::char::jobs {CKINV2 sg13g2_inv_2} {tt ss ss_cold}
} -result {{CKINV2 tt} {sg13g2_inv_2 tt} {CKINV2 ss} {sg13g2_inv_2 ss} {CKINV2 ss_cold}}

test jobs-longest-first {table jobs run the longest first, whatever order they come in} -setup {
    set saved $::char::SecondsPerRun
    set ::char::SecondsPerRun {static 14 empty 0.2 ant 13 launch 5 search 1.6 kit 18}
} -body {
    set jobs {{TAP tt} {CKINV2 tt} {sg13g2_inv_2 tt} {ANTP_AO21 tt} {ANTP_BUF tt}}
    list [::char::longest_first $jobs] [::char::longest_first [lreverse $jobs]]
} -cleanup {
    set ::char::SecondsPerRun $saved
} -result {{{ANTP_AO21 tt} {ANTP_BUF tt} {sg13g2_inv_2 tt} {CKINV2 tt} {TAP tt}} {{ANTP_AO21 tt} {ANTP_BUF tt} {sg13g2_inv_2 tt} {CKINV2 tt} {TAP tt}}}

test jobs-longest-first-launch {a launch run counts its passing states at the launch run's seconds} -setup {
    set saved $::char::SecondsPerRun
    set ::char::SecondsPerRun {static 14 empty 0.2 ant 13 launch 5 search 1.6 kit 18}
} -body {
    set jobs {{CKINV2 tt} {ANTN_AO21 tt {} launch {} {}} {ANTP_BUF tt {} launch {} {}}}
    list [::char::longest_first $jobs] [::char::longest_first [lreverse $jobs]]
} -cleanup {
    set ::char::SecondsPerRun $saved
} -result {{{ANTN_AO21 tt {} launch {} {}} {CKINV2 tt} {ANTP_BUF tt {} launch {} {}}} {{ANTN_AO21 tt {} launch {} {}} {CKINV2 tt} {ANTP_BUF tt {} launch {} {}}}}

test cells-kit-names {the kit partners stay out of ugant's names, and an unknown library fails} -body {
    list [lsearch -all -inline [::cells::names] sg13g2_*] [::cells::names "" kit] [::cells::names static kit] \
        [lsearch -inline [::cells::names static] sg13g2_*] [problem {::cells::names "" nokit}]
} -result {{} {sg13g2_inv_2 sg13g2_inv_8 sg13g2_buf_4 sg13g2_buf_16} {sg13g2_inv_2 sg13g2_inv_8 sg13g2_buf_4 sg13g2_buf_16} {} {cells: no library nokit}}

test cells-central {the central cells are the five marked rows, in table order, and a row marked 0 drops out} -setup {
    set saved $::cells::Table
} -body {
    set before [::cells::central]
    dict set ::cells::Table TAP central 0
    dict set ::cells::Table CKBUF4 central 1
    list $before [::cells::central]
} -cleanup {
    set ::cells::Table $saved
} -result {{CKINV2 TAP ANTP_BUF ANTN_BUF ANTP_AO21} {CKINV2 CKBUF4 ANTP_BUF ANTN_BUF ANTP_AO21}}

test deck-kit-ports {a kit partner is instantiated in its netlist's port order, in the deck and the leakage circuit} -body {
    set deck [::char::deck sg13g2_inv_2 tt net.spice models.lib]
    set leak [::char::leak_deck sg13g2_inv_2 tt net.spice models.lib]
    set buffer [::char::deck sg13g2_buf_4 ss net.spice models.lib]
    list [regexp -line {^xdut out in vdd vss sg13g2_inv_2$} $deck] \
        [regexp -line {^xleak0 leak0_Y vss leak0 vss sg13g2_inv_2$} $leak] \
        [regexp -line {^xleak1 leak1_Y leak1 leak1 vss sg13g2_inv_2$} $leak] \
        [regexp -line {^xdut out in vdd vss sg13g2_buf_4$} $buffer] \
        [regexp -line {^meas tran d1 trig v\(in\) val=0.54 rise=1 targ v\(out\) val=0.54 rise=1$} $buffer] \
        [regexp -all -line {^tran } $deck] [regexp -line {^source leak.sp$} $deck]
} -result {1 1 1 1 1 88 1}

test deck-index {a clock cell and its kit partner run the same 88 points} -body {
    set own [::char::deck CKINV2 tt net.spice models.lib]
    set kit [::char::deck sg13g2_inv_2 tt net.spice models.lib]
    set points [lmap deck [list $own $kit] {lsearch -all -inline -regexp [split $deck \n] {^alterparam}}]
    list [regexp -all -line {^tran } $own] [string equal [lindex $points 0] [lindex $points 1]]
} -result {88 1}

test ant-deck-step {every transient of an ANT deck carries the step limit, one a grid point and passing state} -body {
    set deck [::char::ant_deck ANTP_AO21 ss_cold net.spice models.lib]
    set trans [lsearch -all -inline -regexp [split $deck \n] {^tran }]
    list [llength $trans] [llength [lsearch -all -inline -not -regexp $trans { 0 0\.01n$}]]
} -result {105 0}

test ant-deck-starts {each data start moves the data at its delay with its ramp, a transient each grid point, passing state and start} -body {
    set starts [dict create]
    foreach slew $::char::AntSlews {
        dict set starts $slew {{0.03 0.02} {0.2 0.15}}
    }
    set deck [split [::char::ant_deck ANTN_AO21 ss_cold net.spice models.lib "" $starts] \n]
    set moves [lsearch -all -inline -regexp $deck {^alterparam l[dr]=}]
    list [llength [lsearch -all -inline -regexp $deck {^tran }]] [lrange $moves 0 1] [lrange $moves end-1 end] \
        [regexp {\{2\*ph\+ld-lr/2\} \S+ \{2\*ph\+ld\+lr/2\}} [lsearch -inline -regexp $deck {^vd_A1 }]] \
        [llength [lsearch -all -inline -regexp $deck {^echo STATE }]]
} -result {210 {{alterparam ld=0.03n} {alterparam lr=0.03333333333333333n}} {{alterparam ld=0.2n} {alterparam lr=0.25n}} 1 6}

test ant-deck-launch {a launch run moves the data a quarter phase after the closing edge at the two loads given} -body {
    set deck [split [::char::ant_deck ANTP_BUF tt net.spice models.lib {0.001 0.019}] \n]
    list [lsort -unique [lsearch -all -inline -regexp $deck {^alterparam l[dr]=}]] \
        [lsort -unique [lsearch -all -inline -regexp $deck {^alterparam cl=}]]
} -result {{{alterparam ld=1.0n} {alterparam lr=0.29n}} {{alterparam cl=0.001p} {alterparam cl=0.019p}}}

test ant-starts-bounds {a data ramp may begin with the closing clock ramp and end a quarter phase before the next edge, not past either} -body {
    set slews $::char::AntSlews
    proc at {start} {
        set starts [dict create]
        foreach slew $::char::AntSlews {
            dict set starts $slew [list $start]
        }
        return $starts
    }
    # The first clock slew is 0.0186 ns, so its ramp begins 0.0155 ns before the edge
    list [::char::CheckStarts ANTP_BUF [at {0.0 0.0186}]] \
        [problem {::char::CheckStarts ANTP_BUF [at {-0.0001 0.0186}]}] \
        [::char::CheckStarts ANTP_BUF [at {2.85 0.18}]] \
        [problem {::char::CheckStarts ANTP_BUF [at {2.851 0.18}]}] \
        [problem {::char::CheckStarts ANTP_BUF [at {0.2 0}]}] \
        [problem {::char::CheckStarts ANTP_BUF [at {0.2 x}]}] \
        [problem {::char::CheckStarts ANTP_BUF [dict remove [at {0.2 0.1}] 0.174]}] \
        [problem {::char::CheckStarts ANTP_BUF [dict replace [at {0.2 0.1}] 0.174 {{0.2 0.1} {0.3 0.1}}]}]
} -result {1 {characterise: ANTP_BUF data start of -0.0001 ns with a 0.0186 ns transition begins before the closing clock edge at clock slew 0.0186 ns} 1 {characterise: ANTP_BUF data start of 2.851 ns with a 0.18 ns transition ends within a quarter phase of the evaluating edge} {characterise: ANTP_BUF data start '0.2 0' at clock slew 0.0186 ns is not a delay and a positive transition} {characterise: ANTP_BUF data start '0.2 x' at clock slew 0.0186 ns is not a delay and a positive transition} {characterise: ANTP_BUF has no data start at clock slew 0.174 ns} {characterise: ANTP_BUF has 2 data starts at clock slew 0.174 ns, not 1}}

# A parsed launch run at two loads with one point a passing state: the
# rise of each state's values and the fall 10 ps later
proc launch_grid {rises {transitions {}}} {
    set points [dict create]
    foreach slew $::char::AntSlews {
        foreach load {0.001 0.019} scale {1 3} {
            set candidate 0
            foreach rise $rises transition $transitions {
                if {$transition eq ""} {
                    set transition [expr {$rise / 2.0}]
                }
                dict set points [list $slew $load] $candidate [dict create \
                    rise [dict create delay [expr {$rise * $scale * 1e-12}] transition [expr {$transition * $scale * 1e-12}]] \
                    fall [dict create delay [expr {($rise + 10) * $scale * 1e-12}] transition [expr {$transition * $scale * 1e-12}]]]
                incr candidate
            }
        }
    }
    return [dict create leak {} points {} apoints $points]
}

test launch-window-picks {the window is the fastest edge at the least load and the slowest at the greater, over the states in both orders} -body {
    lmap rises {{20 30} {30 20}} transitions {{8 12} {12 8}} {
        lmap value [dict get [::char::launch_window ANTP_AO21 [launch_grid $rises $transitions]] 0.0186] {
            lmap number $value {format %.4g $number}
        }
    }
} -result {{{0.02 0.008} {0.12 0.036}} {{0.02 0.008} {0.12 0.036}}}

test launch-window-garbled {a launch run without a point, with a third load or with a delay of zero fails} -body {
    set grid [launch_grid {20}]
    set missing [dict remove [dict get $grid apoints] {0.174 0.019}]
    set extra [dict get $grid apoints]
    dict set extra {0.174 0.0312} [dict get $extra {0.174 0.019}]
    set zero [dict get $grid apoints]
    dict set zero {0.174 0.001} 0 rise delay 0.0
    lmap points [list $missing $extra $zero] {problem {::char::launch_window ANTP_BUF [dict create apoints $points]}}
} -result {{characterise: ANTP_BUF launch run has no point at slew 0.174 ns, load 0.019 pF} {characterise: ANTP_BUF launch run has 3 loads, not its least and its largest} {characterise: ANTP_BUF launch rise at slew 0.174 ns, load 0.001 pF is not positive}}

test launch-starts {the starts are the earliest and the latest launch of the other phase's cells, in both orders} -body {
    set fast [::char::launch_window ANTP_BUF [launch_grid {20} {8}]]
    set slow [::char::launch_window ANTP_AO21 [launch_grid {40} {16}]]
    lmap windows [list [dict create ANTP_BUF $fast ANTP_AO21 $slow] [dict create ANTP_AO21 $slow ANTP_BUF $fast]] {
        lmap start [dict get [::char::starts $windows] 0.4851] {lmap number $start {format %.4g $number}}
    }
} -result {{{0.02 0.008} {0.15 0.048}} {{0.02 0.008} {0.15 0.048}}}

test launch-starts-placed {a start is kept inside the precharge phase: an early ramp moves to the closing clock ramp's beginning, a late one to a quarter phase before the evaluating edge, each just past its bound} -body {
    list [::char::Placed {0.0 0.06} 0.0186] [::char::Placed {-0.0001 0.0186} 0.0186] \
        [::char::Placed {2.85 0.18} 0.0186] [::char::Placed {2.851 0.18} 0.0186] \
        [::char::Placed {2.45 1.39} 0.6408] \
        [problem {::char::Placed {1.0 3.0} 0.0186}] \
        [::char::CheckStarts ANTP_BUF [dict map {slew -} [dict create {*}[join [lmap slew $::char::AntSlews {list $slew {}}]]] {
            list [::char::Placed {0.0 0.535746} $slew] [::char::Placed {3.0 1.39} $slew]
        }]]
} -result {{0.0345 0.06} {0.0 0.0186} {2.85 0.18} {2.85 0.18} {1.8416666666666668 1.39} {characterise: a data transition of 3 ns does not fit the precharge phase at clock slew 0.0186 ns} 2}

test launch-starts-missing {no window of the other phase, or a window without a clock slew, fails} -body {
    set window [dict remove [::char::launch_window ANTP_BUF [launch_grid {20}]] 0.2517]
    list [problem {::char::starts {}}] [problem {::char::starts [dict create ANTP_BUF $window]}]
} -result {{characterise: no launch window of the other phase} {characterise: ANTP_BUF has no launch window at clock slew 0.2517 ns}}

test launch-jobs {an ANTN cell's data comes from the launch runs of every ANTP cell, and a static cell needs none} -body {
    list [lmap job [::char::launch_jobs {ANTN_AO21 CKINV2} {tt}] {lrange $job 0 3}] [::char::launch_jobs {CKINV2} {tt ss}]
} -result {{{ANTP_BUF tt {} launch} {ANTP_AO21 tt {} launch} {ANTP_XOR2 tt {} launch}} {}}

test launch-start-jobs {an ANT table job takes the windows of the other phase at its own corner; without one it fails} -body {
    set fast [::char::launch_window ANTP_BUF [launch_grid {20}]]
    set other [::char::launch_window ANTN_BUF [launch_grid {500}]]
    set windows [dict create ANTP_BUF [dict create tt $fast] ANTN_BUF [dict create tt $other ss $other]]
    set jobs [::char::start_jobs {{ANTN_AO21 tt} {CKINV2 tt}} $windows]
    list [format %.4g [lindex [dict get [lindex $jobs 0 5] 0.0186] 1 0]] [lindex $jobs 1] \
        [problem {::char::start_jobs {{ANTN_AO21 ss}} $windows}]
} -result {0.09 {CKINV2 tt} {characterise: ANTN_AO21 at ss: no launch window of the other phase}}

test ant-tables-starts {each edge takes the slowest run over passing states and starts, and a state arc the slowest of its own starts} -body {
    # Candidates 0 and 1 are the first state's two starts, 2 and 3 the second's
    set tables [::char::ant_tables ANTP_XOR2 [ant_grid shifts {25 -40 -30} data {2.0e-15 -3.0e-15 2.0e-15 -3.0e-15}] 1.2 2]
    list [format %.4g [lindex [dict get $tables rise,delay] 0 0]] \
        [lmap state [dict get $tables states] {format %.4g [lindex [dict get $state delay] 0 0]}] \
        [problem {::char::ant_tables ANTP_XOR2 [ant_grid shifts {25 -40} data {2.0e-15 -3.0e-15 2.0e-15 -3.0e-15}] 1.2 2}]
} -result {0.125 {0.125 0.07} {characterise: ANTP_XOR2 has 3 runs of its passing states and data starts at slew 0.0186 ns, load 0.001 pF, not 4}}

test static-step {a static transient's step and largest step are at most the step limit and about a thousandth of the run, a whole number of them and a half to its end, and the deck tightens the step control} -body {
    set steps [lmap tend {63.124 14.89 2.296 10.0 10.01} {::char::StaticStep $tend}]
    list $steps [lmap tend {63.124 14.89 2.296 10.0 10.01} step $steps {
        format %.2f [expr {$tend / [string trimright [lindex $step 0] n]}]
    }] [lsearch -inline -regexp [split [::char::deck CKBUF16 tt net.spice models.lib] \n] {^\.option}]
} -result {{{0.009998n 63.124n 0 0.009998n} {0.009997n 14.89n 0 0.009997n} {0.002295n 2.296n 0 0.002295n} {0.009995n 10.0n 0 0.009995n} {0.009995n 10.01n 0 0.009995n}} {6313.66 1489.45 1000.44 1000.50 1001.50} {.option trtol=0.2 reltol=1e-4}}

test jobs-unknown {an unknown cell or corner fails} -body {
    list [problem {::char::jobs {CKINV2} {nokit}}] [problem {::char::jobs {NOCELL} {tt}}]
} -result {{characterise: no Liberty corner nokit} {characterise: no cell NOCELL}}

test estimate-workers {runs share the workers, and the longest run bounds the time} -body {
    list [::char::estimate {11 11 11 11 11} 2] [::char::estimate {11 11 11 11 11} 5] \
        [::char::estimate {4 31} 2] [::char::estimate {31 4} 2] [::char::estimate {} 2] \
        [::char::estimate {5.5 16.5} 6] \
        [problem {::char::estimate {11} 0}]
} -result {28 11 31 31 0 17 {characterise: 0 workers}}

test budget-verdict {an estimate just past its line is over} -body {
    list [::char::verdict 600 600] [::char::verdict 601 600]
} -result {within over}

test budget-dry-run {the dry run's count on two workers, the kit partners' runs at tt and ss included, fits the characterisation line} -body {
    set output [exec [info nameofexecutable] $script -dry -workers 2]
    regexp -line {characterise: (\d+) runs on 2 workers, about (\d+) s} $output -> runs seconds
    set line [dict get [::steps::read_budget [file join $root .ci budget]] characterisation]
    puts "budget: $runs runs, about $seconds s against $line s"
    set kit [::cells::names "" kit]
    set listed [regexp -all -line {^characterise: sg13g2_\S+ at (tt|ss): 1 ngspice runs, 88 points$} $output]
    set cold [regexp -all -line {^characterise: sg13g2_\S+ at ss_cold} $output]
    set own [llength [concat {*}[dict values [::char::stages [::cells::names] {tt ss ss_cold}]]]]
    list [expr {$listed == 2 * [llength $kit]}] $cold [expr {$runs == $own + 2 * [llength $kit]}] [::char::verdict $seconds $line]
} -result {1 0 1 within}

test collect-missing-log {a run folder without a log fails} -body {
    set folder [makeDirectory empty_run]
    problem {::char::Collect {CKINV2 tt} $folder}
} -match glob -result {couldn't open *run.log*}

test collect-points {a log with fewer points than the grid fails} -body {
    set folder [makeDirectory short_run]
    file copy -force [file join $cases one_point.out] [file join $folder run.log]
    problem {::char::Collect {CKINV2 tt} $folder}
} -result {characterise: CKINV2 at tt: 1 points, not 88}

test collect-tie {a constant-output cell's log gives its one leakage state, and a log of two states fails} -body {
    set folder [makeDirectory tie_run]
    file copy -force [file join $cases tiehl.out] [file join $folder run.log]
    set good [dict get [::char::Collect {TIEHL tt} $folder] leakmean]
    file copy -force [file join $cases one_point.out] [file join $folder run.log]
    list $good [problem {::char::Collect {TIEHL tt} $folder}]
} -result {37.7302 {characterise: TIEHL at tt: 2 leakage states, not 1}}

test start-missing-netlist {a missing netlist fails before ngspice starts} -body {
    set folder [makeDirectory runs]
    problem {::char::Start {CKINV2 tt} $folder [file join $folder none] models init}
} -match glob -result {characterise: no netlist *CKINV2.spice; run signoff extract signoff/ugant.toml first}

test start-missing-kit-netlist {a missing kit netlist fails and names the kit reference's extraction} -body {
    set folder [makeDirectory kit_runs]
    problem {::char::Start {sg13g2_buf_16 ss} $folder [file join $folder none] models init}
} -match glob -result {characterise: no netlist *sg13g2_buf_16.spice; run signoff extract signoff/kit_reference.toml first}

cleanupTests
