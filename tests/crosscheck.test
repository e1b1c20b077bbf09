# CKINV2, ANTP_BUF and ANTN_BUF Liberty cross-check tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts crosscheck.tcl]
set cases [file join $here cases crosscheck]
source $script

# Helpers

proc case {name} {
    return [file join $::cases $name]
}

proc liberty {name} {
    return [::crosscheck::read_liberty [case $name.lib]]
}

proc log {name} {
    return [::crosscheck::parse_log [::crosscheck::read_text [case $name.out]]]
}

proc hand {name args} {
    return [::crosscheck::hand_capacitance [::crosscheck::read_text [case $name.spice]] {*}$args]
}

proc closing {name} {
    return [::crosscheck::read_closing_energy [case $name.lib]]
}

proc ant_log {name} {
    return [::crosscheck::parse_log [::crosscheck::read_text [case $name.out]] $::crosscheck::AntFigures]
}

proc leakage {name} {
    return [::crosscheck::read_leakage [case $name.lib]]
}

proc leakage_log {name} {
    return [::crosscheck::parse_log [::crosscheck::read_text [case $name.out]] [::crosscheck::leakage_names]]
}

proc hold_log {name} {
    return [::crosscheck::parse_log [::crosscheck::read_text [case $name.out]] \
        $::crosscheck::HoldFigures $::crosscheck::HoldFigures]
}

proc pulse_log {name} {
    return [::crosscheck::parse_log [::crosscheck::read_text [case $name.out]] \
        $::crosscheck::PulseFigures $::crosscheck::PulseFigures]
}

# Verdict, reason and both outcomes of a halving comparison
proc halving_result {comparison} {
    return [list [dict get $comparison verdict] [dict get $comparison reason] \
        [dict get $comparison value_works] [dict get $comparison half_works]]
}

# Pulse-width figures with each state's level at the closing edge, pass first
proc pulse_figures {pass_value stop_value pass_half stop_half} {
    return [dict create pass_value_start 1.2 pass_value_level $pass_value \
        pass_half_start 1.2 pass_half_level $pass_half \
        stop_value_start 0.0 stop_value_level $stop_value \
        stop_half_start 0.0 stop_half_level $stop_half]
}

proc verdict {liberty check limit} {
    return [lindex [::crosscheck::compare figure $liberty $check $limit] end]
}

# Run the command line and return its exit status and last line
proc run_check {args} {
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

# Run the command line and return its exit status and its error line
proc run_error {args} {
    set channel [open |[list [info nameofexecutable] $::script {*}$args 2>@1] r]
    set output [read $channel]
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^(usage|crosscheck: error):}]
    return [list $status [lindex $lines 0]]
}

# Liberty reader

test crosscheck-1.1 {the grid point and the pin A capacitances are read} -body {
    liberty good
} -result {cell_rise 0.183326 rise_transition 0.155537 cell_fall 0.177333 fall_transition 0.131938 pin_A_capacitance 0.0065 pin_A_rise_capacitance 0.0066 pin_A_fall_capacitance 0.0064}

test crosscheck-1.2 {a library without the cell fails} -body {
    liberty no_cell
} -returnCodes error -match glob -result {liberty: */no_cell.lib line 1: library (ugant_tt_1p20V_25C) has no cell (CKINV2)}

test crosscheck-1.3 {an arc without its fall_transition table fails} -body {
    liberty no_table
} -returnCodes error -match glob -result {liberty: */no_table.lib line 31: timing () has no fall_transition}

test crosscheck-1.4 {a garbled table value fails} -body {
    liberty garbled
} -returnCodes error -match glob -result {liberty: */garbled.lib line 68: values row 5 of cell_fall (TIMING_DELAY_7x7): '0.1x7' is not a number}

test crosscheck-1.5 {a row with one value missing fails} -body {
    liberty short_row
} -returnCodes error -match glob -result {liberty: */short_row.lib line 66: values row 3 of cell_fall (TIMING_DELAY_7x7) holds 6 values, expected 7}

test crosscheck-1.6 {an index without the grid point fails} -body {
    liberty off_grid
} -returnCodes error -match glob -result {liberty: */off_grid.lib line 47: rise_transition index_2 does not hold 0.078}

test crosscheck-1.7 {a library in other time units fails} -body {
    liberty wrong_unit
} -returnCodes error -match glob -result {liberty: */wrong_unit.lib line 3: library time_unit is 1ps, expected 1ns}

test crosscheck-1.8 {pin A without a capacitance fails} -body {
    liberty no_capacitance
} -returnCodes error -result {crosscheck: pin A of CKINV2 has no capacitance}

test crosscheck-1.9 {a missing Liberty file fails} -body {
    liberty none
} -returnCodes error -match glob -result {liberty: cannot read *none.lib}

test crosscheck-1.10 {lookup takes the exact entry of a grid point} -body {
    set table {type cell_rise file test.lib line 1 index_1 {0.1 0.2} index_2 {1.0 2.0} values {{1 2} {3 4}}}
    list [::liberty::entry $table 0.2 1.0] [::liberty::entry $table 0.1 2.0]
} -result {3 2}

test crosscheck-1.11 {lookup between index points fails} -body {
    set table {type cell_rise file test.lib line 1 index_1 {0.1 0.2} index_2 {1.0 2.0} values {{1 2} {3 4}}}
    ::liberty::entry $table 0.15 1.0
} -returnCodes error -result {liberty: test.lib line 1: cell_rise index_1 does not hold 0.15}

# Measure parser

test crosscheck-2.1 {the four figures are read from a good log} -body {
    log good
} -result {cell_rise 0.183326 rise_transition 0.155537 cell_fall 0.177333 fall_transition 0.131938}

test crosscheck-2.2 {a log lacking a measure fails} -body {
    log no_measure
} -returnCodes error -result {crosscheck: log has no fall_transition}

test crosscheck-2.3 {a failed measure fails} -body {
    log failed
} -returnCodes error -result {crosscheck: log line 28: Error: measure  fall_transition  trig(TRIG) : out of interval}

test crosscheck-2.4 {a garbled number fails} -body {
    log garbled
} -returnCodes error -result {crosscheck: log line 32: '0.17x333' is not a number}

test crosscheck-2.5 {a figure given twice fails} -body {
    ::crosscheck::parse_log "FIGURE cell_rise 0.1\nFIGURE cell_rise 0.2\n"
} -returnCodes error -result {crosscheck: log line 2: cell_rise given twice}

# Hand calculation

test crosscheck-3.1 {the extracted CKINV2 gives 6.162 fF on pin A} -body {
    set result [hand ckinv2]
    set terms {}
    dict for {term value} [dict get $result terms] {
        lappend terms $term [format %.4f [expr {$value * 1e15}]]
    }
    list $terms [format %.4f [expr {[dict get $result total] * 1e15}]]
} -result {{{sg13_lv_pmos intrinsic} 1.0334 {sg13_lv_pmos overlap} 1.3627 {sg13_lv_pmos fringe} 0.4860 {sg13_lv_nmos intrinsic} 0.8193 {sg13_lv_nmos overlap} 0.8940 {sg13_lv_nmos fringe} 0.5520 {wiring on A} 1.0147} 6.1620}

test crosscheck-3.2 {a netlist with no gate on A fails} -body {
    hand no_gate
} -returnCodes error -result {crosscheck: no device of CKINV2 has its gate on A}

test crosscheck-3.3 {a device of another model on A fails} -body {
    hand other_model
} -returnCodes error -result {crosscheck: X2 has its gate on A but model sg13_hv_nmos has no gate data}

# Comparison against the limits

test crosscheck-4.1 {delay with the Liberty 4.99% larger passes} -body {
    verdict 1.0499 1.0 5.0
} -result PASS

test crosscheck-4.2 {delay with the Liberty 5.01% larger fails} -body {
    verdict 1.0501 1.0 5.0
} -result FAIL

test crosscheck-4.3 {delay with the cross-check 4.99% larger passes} -body {
    verdict 0.9501 1.0 5.0
} -result PASS

test crosscheck-4.4 {delay with the cross-check 5.01% larger fails} -body {
    verdict 0.9499 1.0 5.0
} -result FAIL

test crosscheck-4.5 {capacitance with the Liberty 14.99% larger passes} -body {
    verdict 0.0071891 0.0062520 15.0
} -result PASS

test crosscheck-4.6 {capacitance with the Liberty 15.01% larger fails} -body {
    verdict 0.0071904 0.0062520 15.0
} -result FAIL

test crosscheck-4.7 {capacitance with the cross-check 14.99% larger passes} -body {
    verdict 0.0053148 0.0062520 15.0
} -result PASS

test crosscheck-4.8 {capacitance with the cross-check 15.01% larger fails} -body {
    verdict 0.0053136 0.0062520 15.0
} -result FAIL

test crosscheck-4.9 {a cross-check value of zero fails} -body {
    ::crosscheck::compare cell_rise 0.18 0.0 5.0
} -returnCodes error -result {crosscheck: cell_rise cross-check value 0.0 is not positive}

# Command line, stopped before any ngspice run

test crosscheck-5.1 {a missing argument fails} -body {
    run_check [case good.lib]
} -result {1 {CROSSCHECK FAIL}}

test crosscheck-5.2 {a missing netlist fails} -body {
    run_check [case good.lib] [case none.spice] [case antp_buf.spice] [case antn_buf.spice]
} -result {1 {CROSSCHECK FAIL}}

test crosscheck-5.3 {a netlist with no gate on A fails} -body {
    run_check [case good.lib] [case no_gate.spice] [case antp_buf.spice] [case antn_buf.spice]
} -result {1 {CROSSCHECK FAIL}}

test crosscheck-5.4 {the command line without the ANTP_BUF netlist fails} -body {
    run_check [case good.lib] [case ckinv2.spice]
} -result {1 {CROSSCHECK FAIL}}

test crosscheck-5.5 {a missing ANTP_BUF netlist fails} -body {
    run_check [case good.lib] [case ckinv2.spice] [case none.spice] [case antn_buf.spice]
} -result {1 {CROSSCHECK FAIL}}

test crosscheck-5.6 {an ANTP_BUF netlist without the subckt fails} -body {
    run_check [case good.lib] [case ckinv2.spice] [case ckinv2.spice] [case antn_buf.spice]
} -result {1 {CROSSCHECK FAIL}}

# Closing-edge energy of the ANTP_BUF clock pin

test crosscheck-6.1 {the first fall_power value of pin CLK is read} -body {
    closing antp_good
} -result 0.00647832

test crosscheck-6.2 {a clock pin without the fall_power table fails} -body {
    closing antp_no_table
} -returnCodes error -match glob -result {liberty: */antp_no_table.lib line 48: pin (CLK) has no fall_power in internal_power}

test crosscheck-6.3 {a clock pin with rise_power in place of fall_power fails} -body {
    closing antp_rise_power
} -returnCodes error -match glob -result {liberty: */antp_rise_power.lib line 48: pin (CLK) has no fall_power in internal_power}

test crosscheck-6.4 {a garbled fall_power value fails} -body {
    closing antp_garbled
} -returnCodes error -match glob -result {liberty: */antp_garbled.lib line 55: values row 1 of fall_power (clock_energy_7): '0.0064x832' is not a number}

test crosscheck-6.5 {a fall_power table one value short fails} -body {
    closing antp_short
} -returnCodes error -match glob -result {liberty: */antp_short.lib line 55: values row 1 of fall_power (clock_energy_7) holds 6 values, expected 7}

test crosscheck-6.6 {an index without the first slew fails} -body {
    closing antp_off_grid
} -returnCodes error -match glob -result {liberty: */antp_off_grid.lib line 53: fall_power index_1 does not hold 0.0186}

test crosscheck-6.7 {a library in other voltage units fails} -body {
    closing antp_wrong_voltage
} -returnCodes error -match glob -result {liberty: */antp_wrong_voltage.lib line 4: library voltage_unit is 1mV, expected 1V}

test crosscheck-6.8 {a library without ANTP_BUF fails} -body {
    closing antp_no_cell
} -returnCodes error -match glob -result {liberty: */antp_no_cell.lib line 1: library (ugant_tt_1p20V_25C) has no cell (ANTP_BUF)}

test crosscheck-6.9 {a library without voltage_unit fails} -body {
    closing good
} -returnCodes error -match glob -result {liberty: */good.lib line 1: library (ugant_tt_1p20V_25C) has no voltage_unit}

test crosscheck-6.10 {a missing Liberty file fails} -body {
    closing none
} -returnCodes error -match glob -result {liberty: cannot read *none.lib}

# Closing-edge log

test crosscheck-7.1 {the closing-edge figures are read from a good log} -body {
    ant_log antp_good
} -result {after_pass 0.0117048 after_stop 0.00195622 closing_energy 0.00683049 leakage_a_low 74.5935 leakage_a_high 93.3068}

test crosscheck-7.2 {a log without the mean fails} -body {
    ant_log antp_no_figure
} -returnCodes error -result {crosscheck: log has no closing_energy}

test crosscheck-7.3 {a run whose stage never passed fails} -body {
    ant_log antp_stuck
} -returnCodes error -result {crosscheck: log line 79: output failed to pass: X is -3.73712E-08 V at the closing edge}

test crosscheck-7.4 {a CKINV2 figure in the closing-edge log fails} -body {
    ::crosscheck::parse_log "FIGURE cell_rise 0.18\n" $::crosscheck::AntFigures
} -returnCodes error -result {crosscheck: log line 1: unknown figure cell_rise}

# Hand estimate of the closing-edge energy

test crosscheck-8.1 {the extracted ANTP_BUF gives 4.320 fF on AP and 0.00311 pJ} -body {
    set result [hand antp_buf ANTP_BUF ap]
    set total [dict get $result total]
    list [format %.4f [expr {$total * 1e15}]] [format %.6f [::crosscheck::hand_closing_energy $total]]
} -result {4.3198 0.003110}

test crosscheck-8.2 {a netlist without ANTP_BUF fails} -body {
    hand ckinv2 ANTP_BUF ap
} -returnCodes error -result {crosscheck: netlist has no subckt ANTP_BUF}

# Closing-edge energy against its limit

test crosscheck-9.1 {the Liberty 9.99% above the cross-check passes} -body {
    verdict 0.0075129 0.00683049 $::crosscheck::ClosingLimit
} -result PASS

test crosscheck-9.2 {the Liberty 10.01% above the cross-check fails} -body {
    verdict 0.0075142 0.00683049 $::crosscheck::ClosingLimit
} -result FAIL

test crosscheck-9.3 {the Liberty 9.99% below the cross-check passes} -body {
    verdict 0.0061481 0.00683049 $::crosscheck::ClosingLimit
} -result PASS

test crosscheck-9.4 {the Liberty 10.01% below the cross-check fails} -body {
    verdict 0.0061468 0.00683049 $::crosscheck::ClosingLimit
} -result FAIL

test crosscheck-9.5 {a Liberty holding the pass case alone or half the mean fails} -body {
    list [verdict 0.0117048 0.00683049 $::crosscheck::ClosingLimit] \
        [verdict 0.00341525 0.00683049 $::crosscheck::ClosingLimit]
} -result {FAIL FAIL}

# ANT leakage Liberty reader

test crosscheck-10.1 {the ANTP_BUF !CLK&A and ANTN_BUF CLK&!A leakage is read} -body {
    leakage leakage_good
} -result {ANTP_BUF {!CLK&A 93.3069} ANTN_BUF {CLK&!A 189.296}}

test crosscheck-10.2 {a library without the ANTN_BUF CLK&!A state fails} -body {
    leakage leakage_no_state
} -returnCodes error -result {crosscheck: ANTN_BUF has no leakage_power when "CLK&!A"}

test crosscheck-10.3 {a state given twice fails} -body {
    leakage leakage_twice
} -returnCodes error -result {crosscheck: ANTP_BUF leakage_power when "!CLK&A" given 2 times}

test crosscheck-10.4 {a garbled leakage value fails} -body {
    leakage leakage_garbled
} -returnCodes error -result {crosscheck: ANTP_BUF leakage_power when "!CLK&A": '93.3x69' is not a number}

test crosscheck-10.5 {a state without its value fails} -body {
    leakage leakage_no_value
} -returnCodes error -result {crosscheck: ANTN_BUF leakage_power when "CLK&!A" has no value}

test crosscheck-10.6 {a library in other power units fails} -body {
    leakage leakage_wrong_unit
} -returnCodes error -match glob -result {liberty: *leakage_wrong_unit.lib line *: library leakage_power_unit is 1nW, expected 1pW}

test crosscheck-10.7 {a library without ANTN_BUF fails} -body {
    leakage leakage_no_cell
} -returnCodes error -match glob -result {liberty: *leakage_no_cell.lib line *: library (*) has no cell (ANTN_BUF)}

test crosscheck-10.8 {a missing Liberty file fails} -body {
    leakage none
} -returnCodes error -match glob -result {liberty: cannot read *none.lib}

test crosscheck-10.9 {a when string with spaces names the same state} -body {
    leakage leakage_spaced
} -result {ANTP_BUF {!CLK&A 93.3069} ANTN_BUF {CLK&!A 189.296}}

test crosscheck-10.10 {a library with the states of each cell swapped fails every comparison} -body {
    lmap comparison [::crosscheck::leakage_comparisons [leakage_log leakage_good] [leakage leakage_swapped]] {
        lindex $comparison end
    }
} -result {FAIL FAIL FAIL FAIL}

test crosscheck-10.11 {the committed figures pass every comparison} -body {
    lmap comparison [::crosscheck::leakage_comparisons [leakage_log leakage_good] [leakage leakage_good]] {
        list [lindex $comparison 0] [lindex $comparison end]
    }
} -result {{{ANTP_BUF !CLK&A after pass} PASS} {{ANTP_BUF !CLK&A after stop} PASS} {{ANTN_BUF CLK&!A after pass} PASS} {{ANTN_BUF CLK&!A after stop} PASS}}

test crosscheck-10.12 {the held-output figures are printed against their state} -body {
    lrange [::crosscheck::leakage_notes [leakage_log leakage_good] [leakage leakage_good]] 0 1
} -result {{ANTP_BUF !CLK&A X held high            cross-check   74.6306 pW  against liberty  -20.02%  not judged} {ANTP_BUF !CLK&A X held low             cross-check  124.6620 pW  against liberty  +33.60%  not judged}}

# Leakage log

test crosscheck-11.1 {the leakage figures are read from a good log} -body {
    leakage_log leakage_good
} -result {antp_after_pass 93.3067 antp_after_stop 93.3067 antn_after_pass 189.296 antn_after_stop 189.296 antp_x_high 74.6306 antp_x_low 124.662 antn_y_high 172.241 antn_y_low 230.148 antp_x_after_pass 1.02609 antp_x_after_stop 1.02609 antn_y_after_pass 1.13526 antn_y_after_stop 1.13526 antp_x_operating_point 1.02609 antn_y_operating_point 1.13526}

test crosscheck-11.2 {a garbled leakage figure fails} -body {
    leakage_log leakage_garbled
} -returnCodes error -result {crosscheck: log line 124: '189.2x96' is not a number}

test crosscheck-11.3 {a log of an ngspice run that failed fails} -body {
    leakage_log leakage_failed
} -returnCodes error -result {crosscheck: log line 1: Error: unknown subckt: xn_pass clk_n_pass a_n_pass y_pass vdd_n_pass vss antn_buf}

test crosscheck-11.4 {a run whose stage did not evaluate fails} -body {
    leakage_log leakage_evaluation
} -returnCodes error -result {crosscheck: log line 106: evaluation failed: ANTP_BUF X after a stop is 1.2 V at the closing edge}

test crosscheck-11.5 {a run whose window had not settled fails} -body {
    leakage_log leakage_unsettled
} -returnCodes error -result {crosscheck: log line 113: settling failed: p_stop leakage moved from 105.004 to 101.242 pW over the window}

test crosscheck-11.6 {a log without one judged figure fails} -body {
    leakage_log leakage_no_figure
} -returnCodes error -result {crosscheck: log has no antn_after_stop}

test crosscheck-11.7 {a closing-edge figure in the leakage log fails} -body {
    ::crosscheck::parse_log "FIGURE closing_energy 0.0068\n" [::crosscheck::leakage_names]
} -returnCodes error -result {crosscheck: log line 1: unknown figure closing_energy}

# Leakage against its limit

test crosscheck-12.1 {ANTP_BUF with the Liberty 2.99% above the cross-check passes} -body {
    verdict 96.0966 93.3067 $::crosscheck::LeakageLimit
} -result PASS

test crosscheck-12.2 {ANTP_BUF with the Liberty 3.01% above the cross-check fails} -body {
    verdict 96.1152 93.3067 $::crosscheck::LeakageLimit
} -result FAIL

test crosscheck-12.3 {ANTP_BUF with the Liberty 2.99% below the cross-check passes} -body {
    verdict 90.5168 93.3067 $::crosscheck::LeakageLimit
} -result PASS

test crosscheck-12.4 {ANTP_BUF with the Liberty 3.01% below the cross-check fails} -body {
    verdict 90.4982 93.3067 $::crosscheck::LeakageLimit
} -result FAIL

test crosscheck-12.5 {ANTN_BUF with the Liberty 2.99% above the cross-check passes} -body {
    verdict 194.956 189.296 $::crosscheck::LeakageLimit
} -result PASS

test crosscheck-12.6 {ANTN_BUF with the Liberty 3.01% above the cross-check fails} -body {
    verdict 194.9938 189.296 $::crosscheck::LeakageLimit
} -result FAIL

test crosscheck-12.7 {ANTN_BUF with the Liberty 2.99% below the cross-check passes} -body {
    verdict 183.636 189.296 $::crosscheck::LeakageLimit
} -result PASS

test crosscheck-12.8 {ANTN_BUF with the Liberty 3.01% below the cross-check fails} -body {
    verdict 183.5982 189.296 $::crosscheck::LeakageLimit
} -result FAIL

test crosscheck-12.9 {ANTP_BUF !CLK&A holding another state's value or a factor of 2 fails} -body {
    lmap liberty {74.5936 139.673 186.6134 46.65335} {
        verdict $liberty 93.3067 $::crosscheck::LeakageLimit
    }
} -result {FAIL FAIL FAIL FAIL}

test crosscheck-12.10 {ANTN_BUF CLK&!A holding another state's value or a factor of 2 fails} -body {
    lmap liberty {177.262 306.634 378.592 94.648} {
        verdict $liberty 189.296 $::crosscheck::LeakageLimit
    }
} -result {FAIL FAIL FAIL FAIL}

# Command line with the ANTN_BUF netlist, stopped before any ngspice run

test crosscheck-13.1 {the command line without the ANTN_BUF netlist fails} -body {
    run_error [case good.lib] [case ckinv2.spice] [case antp_buf.spice]
} -result {1 {usage: tclsh scripts/crosscheck.tcl LIBERTY CKINV2_NETLIST ANTP_BUF_NETLIST ANTN_BUF_NETLIST}}

test crosscheck-13.2 {a missing ANTN_BUF netlist fails} -body {
    run_error [case good.lib] [case ckinv2.spice] [case antp_buf.spice] [case none.spice]
} -match glob -result {1 {crosscheck: error: cannot read *none.spice}}

test crosscheck-13.3 {an ANTN_BUF netlist without the subckt fails} -body {
    run_error [case good.lib] [case ckinv2.spice] [case antp_buf.spice] [case ckinv2.spice]
} -match glob -result {1 {crosscheck: error: *ckinv2.spice has no subckt ANTN_BUF}}

# Hold of falling A and evaluating pulse width, Liberty reader

test crosscheck-14.1 {the ANTP_BUF hold of falling A is read from its hold_rising group at the least data slew} -body {
    ::crosscheck::read_hold [case halving_good.lib]
} -result {slew 0.0132481 hold 0.1}

test crosscheck-14.2 {the ANTN_BUF min_pulse_width_low and the setups of A are read at the least data slew} -body {
    ::crosscheck::read_pulse [case halving_good.lib]
} -result {width 0.704 setup_rise -0.093 setup_fall -0.062 slew 0.0132481}

test crosscheck-14.3 {a library with the hold of falling A on the closing edge fails} -body {
    ::crosscheck::read_hold [case halving_closing_edge.lib]
} -returnCodes error -match glob -result {liberty: */halving_closing_edge.lib line 86: pin (A) has no timing with related_pin CLK, timing_type hold_rising}

test crosscheck-14.4 {a hold_rising group holding a rise_constraint in place of the fall_constraint fails} -body {
    ::crosscheck::read_hold [case halving_rise_only.lib]
} -returnCodes error -match glob -result {liberty: */halving_rise_only.lib line 112: timing () has no fall_constraint}

test crosscheck-14.5 {a hold_rising group holding the closing-edge hold fails, because halving it moves it later} -body {
    ::crosscheck::read_hold [case halving_negative.lib]
} -returnCodes error -result {crosscheck: ANTP_BUF pin A hold_rising fall_constraint is -0.078 ns, and only a positive hold can be halved toward a violation}

test crosscheck-14.6 {a garbled hold value fails} -body {
    ::crosscheck::read_hold [case halving_garbled.lib]
} -returnCodes error -match glob -result {liberty: */halving_garbled.lib line 117: values row 1 of fall_constraint (constraint_2): '0.1x' is not a number}

test crosscheck-14.7 {a constraint table over the related pin's transition fails} -body {
    list [catch {::crosscheck::read_hold [case halving_off_template.lib]} hold] $hold \
        [catch {::crosscheck::read_pulse [case halving_off_template.lib]} pulse] $pulse
} -result {1 {crosscheck: ANTP_BUF pin A hold_rising fall_constraint is over related_pin_transition, expected constrained_pin_transition alone} 1 {crosscheck: ANTN_BUF pin A setup_falling rise_constraint is over related_pin_transition, expected constrained_pin_transition alone}}

test crosscheck-14.8 {a clock pin without min_pulse_width_low fails} -body {
    ::crosscheck::read_pulse [case halving_no_width.lib]
} -returnCodes error -match glob -result {liberty: */halving_no_width.lib line 74: pin (CLK) has no min_pulse_width_low}

test crosscheck-14.9 {an ANTN_BUF with its setup on the closing edge fails} -body {
    ::crosscheck::read_pulse [case halving_setup_rising.lib]
} -returnCodes error -match glob -result {liberty: */halving_setup_rising.lib line 39: pin (A) has no timing with related_pin CLK, timing_type setup_falling}

test crosscheck-14.10 {setup tables of rising and falling A that start at other slews fail} -body {
    ::crosscheck::read_pulse [case halving_slews.lib]
} -returnCodes error -result {crosscheck: ANTN_BUF pin A setup_falling starts at 0.0132481 ns for rising A and at 0.02 ns for falling A}

test crosscheck-14.11 {a missing Liberty file fails} -body {
    list [catch {::crosscheck::read_hold [case none.lib]} hold] [string match {liberty: cannot read *none.lib} $hold] \
        [catch {::crosscheck::read_pulse [case none.lib]} pulse] [string match {liberty: cannot read *none.lib} $pulse]
} -result {1 1 1 1}

test crosscheck-14.12 {a library without ANTP_BUF fails} -body {
    ::crosscheck::read_hold [case antp_no_cell.lib]
} -returnCodes error -match glob -result {liberty: */antp_no_cell.lib line 1: library (ugant_tt_1p20V_25C) has no cell (ANTP_BUF)}

test crosscheck-14.13 {a low pulse width of zero fails} -body {
    ::crosscheck::read_pulse [case halving_zero_width.lib]
} -returnCodes error -result {crosscheck: ANTN_BUF pin CLK min_pulse_width_low is 0.0 ns, not a positive width}

# Hold of falling A, logs

test crosscheck-15.1 {the hold figures are read from a good log} -body {
    hold_log hold_good
} -result {reference_start -0.0234307 reference_level 1.19725 reference_delay 0.1476 value_start -0.0234307 value_level 1.19732 value_delay 0.15537 half_start -0.0234307 half_level -0.0130401 half_delay -1.0}

test crosscheck-15.2 {the committed hold works and half of it fails} -body {
    halving_result [::crosscheck::hold_comparison [hold_log hold_good] 0.1]
} -result {PASS {} 1 0}

test crosscheck-15.3 {a hold whose half still works is at least 2 times too large and fails} -body {
    halving_result [::crosscheck::hold_comparison [hold_log hold_half_works] 0.2]
} -result {FAIL {half of it still works, so the stated value is at least 2 times too large} 1 1}

test crosscheck-15.4 {a hold at which X stays low is too small and fails} -body {
    halving_result [::crosscheck::hold_comparison [hold_log hold_too_small] 0.05]
} -result {FAIL {the stated value fails, so it is too small} 0 0}

test crosscheck-15.5 {a hold at which X rises but is pushed out 32% is too small and fails} -body {
    set comparison [::crosscheck::hold_comparison [hold_log hold_pushed] 0.09]
    list {*}[halving_result $comparison] [dict get $comparison value]
} -result {FAIL {the stated value fails, so it is too small} 0 0 {fails (pushed out, 1.1973 V at the closing edge, clock-to-output 0.19499 ns, +32.1%)}}

test crosscheck-15.6 {a garbled hold log fails} -body {
    hold_log hold_garbled
} -returnCodes error -result {crosscheck: log line 71: '1.19x732' is not a number}

test crosscheck-15.7 {a log of an ngspice run that failed fails} -body {
    hold_log hold_failed
} -returnCodes error -result {crosscheck: log line 1: Error: unknown subckt: xvalue clk a_value x_value vdd vss antp_buf}

test crosscheck-15.8 {a reference run whose X did not rise fails} -body {
    set figures [dict replace [hold_log hold_good] reference_level 0.5 reference_delay -1]
    ::crosscheck::hold_comparison $figures 0.1
} -returnCodes error -result {crosscheck: the reference run of ANTP_BUF, with A falling after the closing edge, fails (0.5000 V at the closing edge)}

test crosscheck-15.9 {a delay that is neither positive nor -1 fails} -body {
    ::crosscheck::hold_comparison [dict replace [hold_log hold_good] half_delay 0.0] 0.1
} -returnCodes error -result {crosscheck: half_delay of 0.0 ns is neither a delay nor -1}

test crosscheck-15.10 {a leakage figure in the hold log fails} -body {
    ::crosscheck::parse_log "FIGURE antp_after_pass 93.3\n" $::crosscheck::HoldFigures $::crosscheck::HoldFigures
} -returnCodes error -result {crosscheck: log line 1: unknown figure antp_after_pass}

test crosscheck-15.11 {the hold lines give the Liberty value, both outcomes and the reason} -body {
    ::crosscheck::halving_lines [::crosscheck::hold_comparison [hold_log hold_half_works] 0.2]
} -result {{ANTP_BUF A hold_rising fall liberty  0.200000 ns  at value works  at half works  FAIL} {                             at 0.200000 ns works (1.1973 V at the closing edge, clock-to-output 0.14760 ns, +0.0%)} {                             at 0.100000 ns works (1.1973 V at the closing edge, clock-to-output 0.15537 ns, +5.3%)} {                             half of it still works, so the stated value is at least 2 times too large}}

# Evaluating pulse width, logs

test crosscheck-16.1 {the pulse-width figures are read from a good log} -body {
    pulse_log pulse_good
} -result {pass_value_start 1.24338 pass_value_level 0.00114982 pass_half_start 1.24338 pass_half_level 0.326215 stop_value_start -0.00531408 stop_value_level 1.09891 stop_half_start -0.00531408 stop_half_level 0.546861}

test crosscheck-16.2 {the committed width works and half of it fails} -body {
    halving_result [::crosscheck::pulse_comparison [pulse_log pulse_good] 0.704]
} -result {PASS {} 1 0}

test crosscheck-16.3 {a width whose half still works is at least 2 times too large and fails} -body {
    halving_result [::crosscheck::pulse_comparison [pulse_log pulse_half_works] 1.408]
} -result {FAIL {half of it still works, so the stated value is at least 2 times too large} 1 1}

test crosscheck-16.4 {min_pulse_width_high in place of the low width is too small and fails} -body {
    halving_result [::crosscheck::pulse_comparison [pulse_log pulse_too_small] 0.244]
} -result {FAIL {the stated value fails, so it is too small} 0 0}

test crosscheck-16.5 {a garbled pulse-width log fails} -body {
    pulse_log pulse_garbled
} -returnCodes error -result {crosscheck: log line 83: '1.0989l' is not a number}

test crosscheck-16.6 {a log of an ngspice run that failed fails} -body {
    pulse_log pulse_failed
} -returnCodes error -result {crosscheck: log line 8: Formula() error.}

test crosscheck-16.7 {a log without one figure fails} -body {
    pulse_log pulse_no_figure
} -returnCodes error -result {crosscheck: log has no stop_half_level}

test crosscheck-16.8 {the width fails when either state fails, in both orders} -body {
    lmap levels {{0.0011 1.0 0.3 0.5} {0.2 1.1 0.3 0.5}} {
        dict get [::crosscheck::pulse_comparison [pulse_figures {*}$levels] 0.704] value_works
    }
} -result {0 0}

test crosscheck-16.9 {half fails when either state fails, in both orders} -body {
    lmap levels {{0.0011 1.1 0.0011 0.5} {0.0011 1.1 0.3 1.1}} {
        lindex [halving_result [::crosscheck::pulse_comparison [pulse_figures {*}$levels] 0.704]] 0
    }
} -result {PASS PASS}

# Outcome of one run against its limits

test crosscheck-17.1 {X 0.0001 V inside 10% of VDD at the closing edge works, 0.0001 V outside fails} -body {
    lmap level {1.0801 1.0799} {dict get [::crosscheck::outcome X 0.0 $level 1] works}
} -result {1 0}

test crosscheck-17.2 {Y 0.0001 V inside 10% of ground at the closing edge works, 0.0001 V outside fails} -body {
    lmap level {0.1199 0.1201} {dict get [::crosscheck::outcome Y 1.2 $level 0] works}
} -result {1 0}

test crosscheck-17.3 {a push-out of 9.99% works and of 10.01% fails} -body {
    lmap delay {0.162345 0.162375} {dict get [::crosscheck::outcome X 0.0 1.19 1 $delay 0.1476] works}
} -result {1 0}

test crosscheck-17.4 {a clock-to-output shorter than the reference works} -body {
    dict get [::crosscheck::outcome X 0.0 1.19 1 0.12 0.1476] text
} -result {works (1.1900 V at the closing edge, clock-to-output 0.12000 ns, -18.7%)}

test crosscheck-17.5 {an output that starts 0.0001 V inside 10% of its other rail is judged} -body {
    list [dict get [::crosscheck::outcome X 0.1199 1.19 1] works] [dict get [::crosscheck::outcome Y 1.0801 0.0 0] works]
} -result {1 1}

test crosscheck-17.6 {an output that starts 0.0001 V outside 10% of its other rail fails the run} -body {
    list [catch {::crosscheck::outcome X 0.1201 1.19 1} high] $high [catch {::crosscheck::outcome Y 1.0799 0.0 0} low] $low
} -result {1 {crosscheck: X started at 0.1201 V, not within 10% of its other rail, so the run does not test the value} 1 {crosscheck: Y started at 1.0799 V, not within 10% of its other rail, so the run does not test the value}}

test crosscheck-17.7 {an output at its rail without a delay fails the run} -body {
    ::crosscheck::outcome X 0.0 1.19 1 -1 0.1476
} -returnCodes error -result {crosscheck: X reached its rail but the deck gave no clock-to-output delay}

test crosscheck-17.8 {each pair of outcomes gives its verdict} -body {
    lmap pair {{1 0} {1 1} {0 0} {0 1}} {::crosscheck::halving {*}$pair}
} -result {{PASS {}} {FAIL {half of it still works, so the stated value is at least 2 times too large}} {FAIL {the stated value fails, so it is too small}} {FAIL {the stated value fails, so it is too small, and half of it still works, so the stated value is at least 2 times too large}}}

# Runs of the hold and pulse-width decks, stopped before ngspice

test crosscheck-18.1 {a missing netlist fails both decks} -body {
    list [catch {::crosscheck::run_hold [case none.spice] {hold 0.1 slew 0.0132481}} hold] \
        [string match {crosscheck: cannot read *none.spice} $hold] \
        [catch {::crosscheck::run_pulse [case none.spice] {width 0.704 setup_rise -0.093 setup_fall -0.062 slew 0.0132481}} pulse] \
        [string match {crosscheck: cannot read *none.spice} $pulse]
} -result {1 1 1 1}

test crosscheck-18.2 {a netlist of the other cell fails both decks} -body {
    list [catch {::crosscheck::run_hold [case antn_buf.spice] {hold 0.1 slew 0.0132481}} hold] \
        [string match {crosscheck: *antn_buf.spice has no subckt ANTP_BUF} $hold] \
        [catch {::crosscheck::run_pulse [case antp_buf.spice] {width 0.704 setup_rise -0.093 setup_fall -0.062 slew 0.0132481}} pulse] \
        [string match {crosscheck: *antp_buf.spice has no subckt ANTN_BUF} $pulse]
} -result {1 1 1 1}

test crosscheck-18.3 {the command line with the hold of falling A on the closing edge fails} -body {
    run_error [case halving_closing_edge.lib] [case ckinv2.spice] [case antp_buf.spice] [case antn_buf.spice]
} -match glob -result {1 {crosscheck: error: liberty: */halving_closing_edge.lib line 86: pin (A) has no timing with related_pin CLK, timing_type hold_rising}}

test crosscheck-18.4 {the command line with a library that lacks ANTN_BUF's low pulse width fails} -body {
    run_error [case halving_no_width.lib] [case ckinv2.spice] [case antp_buf.spice] [case antn_buf.spice]
} -match glob -result {1 {crosscheck: error: liberty: */halving_no_width.lib line 74: pin (CLK) has no min_pulse_width_low}}

cleanupTests
