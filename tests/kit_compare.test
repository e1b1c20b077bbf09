# Kit comparison tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts kit_compare.tcl]
set cases [file join $here cases kit_compare]
source $script

# Helpers

proc case {name} {
    return [file join $::cases $name]
}

proc log_of {name} {
    return [::kitcompare::ReadFile [case $name.out]]
}

proc problem {body} {
    try {
        uplevel 1 $body
    } on error {message} {
        return $message
    }
    return "no error"
}

# Figures of both cells, with one value for CKINV2 and one for the kit
proc figures {own kit} {
    set result [dict create]
    foreach figure $::kitcompare::Figures {
        dict set result own_$figure $own
        dict set result kit_$figure $kit
    }
    return $result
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
    return [list $status [split [string trimright $output \n] \n]]
}

# Corners and wrapper

test kit_compare-1.1 {known corners} -body {
    lmap name {tt ss ss_cold} {::kitcompare::corner $name}
} -result {{section mos_tt vdd 1.2  temp 25} {section mos_ss vdd 1.08 temp 125} {section mos_ss vdd 1.08 temp -40}}

test kit_compare-1.2 {an unknown corner fails} -body {
    ::kitcompare::corner ss_hot
} -returnCodes error -result {kit_compare: no corner ss_hot (known: tt, ss, ss_cold)}

test kit_compare-1.3 {the wrapper of an unknown corner fails} -body {
    ::kitcompare::wrapper ff models.lib own.spice kit.spice deck.sp
} -returnCodes error -match glob -result {kit_compare: no corner ff *}

test kit_compare-1.4 {the ss_cold wrapper sets models, temperature and supply} -body {
    split [::kitcompare::wrapper ss_cold models.lib own.spice kit.spice deck.sp] \n
} -result {{* CKINV2 against sg13g2_inv_2 at ss_cold, written by scripts/kit_compare.tcl} {.lib "models.lib" mos_ss} {.include "own.spice"} {.include "kit.spice"} {.temp -40} {.param vdd=1.08} {.include "deck.sp"} .end {}}

# Port order

test kit_compare-2.1 {ports are read from the extracted netlists} -body {
    list \
        [::kitcompare::check_ports [case CKINV2.spice] CKINV2] \
        [::kitcompare::check_ports [case sg13g2_inv_2.spice] sg13g2_inv_2]
} -result {{A Y VDD VSS} {Y A VDD VSS}}

test kit_compare-2.2 {the kit cell with CKINV2's port order fails} -body {
    ::kitcompare::check_ports [case swapped.spice] sg13g2_inv_2
} -returnCodes error -match glob -result {kit_compare: */swapped.spice: sg13g2_inv_2 ports are "A Y VDD VSS", the deck expects "Y A VDD VSS"}

test kit_compare-2.3 {a netlist without the subcircuit fails} -body {
    ::kitcompare::check_ports [case no_subckt.spice] sg13g2_inv_2
} -returnCodes error -match glob -result {kit_compare: */no_subckt.spice: no .subckt sg13g2_inv_2}

test kit_compare-2.4 {a missing netlist fails} -body {
    ::kitcompare::check_ports [case none.spice] CKINV2
} -returnCodes error -match glob -result {kit_compare: cannot read */none.spice}

test kit_compare-2.5 {a cell with no known port order fails} -body {
    ::kitcompare::check_ports [case CKINV2.spice] TAP
} -returnCodes error -result {kit_compare: no port order known for TAP}

# Areas

test kit_compare-3.1 {LEF area of the macro asked for, between two others} -body {
    format %.4f [::kitcompare::lef_area [case cells.lef] CKINV2]
} -result 9.6768

test kit_compare-3.2 {Liberty area of the cell asked for, between two others} -body {
    ::kitcompare::liberty_area [case cells.lib] sg13g2_inv_2
} -result 7.2576

test kit_compare-3.3 {a SIZE without BY fails} -body {
    ::kitcompare::lef_area [case garbled_size.lef] CKINV2
} -returnCodes error -match glob -result {kit_compare: */garbled_size.lef:5: SIZE must read SIZE width BY height}

test kit_compare-3.4 {a macro not in the LEF fails} -body {
    ::kitcompare::lef_area [case cells.lef] CKBUF4
} -returnCodes error -match glob -result {kit_compare: */cells.lef:22: END LIBRARY reached without MACRO CKBUF4}

test kit_compare-3.5 {a cell not in the Liberty fails} -body {
    ::kitcompare::liberty_area [case cells.lib] sg13g2_inv_8
} -returnCodes error -match glob -result {liberty: */cells.lib line 1: library (small) has no cell (sg13g2_inv_8)}

# Log parser

test kit_compare-4.1 {a good log gives every figure} -body {
    set figures [::kitcompare::parse [log_of good]]
    list [dict size $figures] [dict get $figures own_fall_ps] [dict get $figures kit_leak_high_pw]
} -result {16 59.3342 157.029}

test kit_compare-4.2 {a log lacking a figure fails} -body {
    ::kitcompare::parse [log_of missing_figure]
} -returnCodes error -result {kit_compare: no figure kit_energy_fj in the log}

test kit_compare-4.3 {a failed measure fails} -body {
    ::kitcompare::parse [log_of failed_measure]
} -returnCodes error -result {kit_compare: log line 28: Error: measure  own_fall  trig(TARG) : out of interval}

test kit_compare-4.4 {a garbled number fails} -body {
    ::kitcompare::parse [log_of garbled_number]
} -returnCodes error -result {kit_compare: log line 38, own_rise_ps: "54.55.34" is not a number}

test kit_compare-4.5 {a nan fails} -body {
    ::kitcompare::parse [log_of nan]
} -returnCodes error -result {kit_compare: log line 41, own_cap_rise_ff: "nan" is not a number}

test kit_compare-4.6 {an error line fails} -body {
    ::kitcompare::parse [log_of error_line]
} -returnCodes error -result {kit_compare: log line 13: Error: no such vector own_low}

test kit_compare-4.7 {an unparsed line fails} -body {
    ::kitcompare::parse [log_of unparsed]
} -returnCodes error -result {kit_compare: log line 14: unparsed line "Warning: singular matrix:  check node own_y"}

test kit_compare-4.8 {a figure printed twice fails} -body {
    ::kitcompare::parse [log_of twice]
} -returnCodes error -result {kit_compare: log line 39: own_rise_ps printed twice}

test kit_compare-4.9 {an unknown figure fails} -body {
    ::kitcompare::parse [log_of unknown_figure]
} -returnCodes error -result {kit_compare: log line 47: unknown figure kit_slew_ps}

test kit_compare-4.10 {a zero delay fails} -body {
    ::kitcompare::parse [log_of zero_delay]
} -returnCodes error -result {kit_compare: log line 37: own_fall_ps is 0.0, not a positive figure}

test kit_compare-4.11 {a delay just above zero is taken} -body {
    dict get [::kitcompare::parse [log_of small_delay]] own_fall_ps
} -result 0.001

test kit_compare-4.12 {an empty log fails} -body {
    ::kitcompare::parse ""
} -returnCodes error -result {kit_compare: no figure own_fall_ps in the log}

# Document

test kit_compare-5.1 {every row holds both figures and the ratio} -body {
    set text [::kitcompare::document [dict create tt [figures 50.0 40.0]] {own 9.6768 kit 7.2576} \
        "tclsh scripts/kit_compare.tcl" 2000-01-01]
    set rows {}
    foreach {- label own kit ratio} [regexp -all -inline -line \
        {^   \* - (.*)\n     - (.*)\n     - (.*)\n     - (.*)$} $text] {
        lappend rows [list $label $own $kit $ratio]
    }
    set rows
} -result {{Figure CKINV2 sg13g2_inv_2 Ratio} {{Area (um2)} 9.6768 7.2576 1.333} {{Fall delay (ps)} 50.0 40.0 1.250} {{Rise delay (ps)} 50.0 40.0 1.250} {{Input capacitance, rise (fF)} 50.00 40.00 1.250} {{Input capacitance, fall (fF)} 50.00 40.00 1.250} {{Energy per cycle (fJ)} 50.00 40.00 1.250} {{Leakage, A low (pW)} 50.0 40.0 1.250} {{Leakage, A high (pW)} 50.0 40.0 1.250} {{Leakage, mean (pW)} 50.0 40.0 1.250}}

test kit_compare-5.2 {a smaller CKINV2 figure gives a ratio under one} -body {
    set text [::kitcompare::document [dict create ss [figures 30.0 40.0]] {own 6.0 kit 8.0} x 2000-01-01]
    regexp -inline {Fall delay \(ps\)\n     - \S+\n     - \S+\n     - \S+} $text
} -result {{Fall delay (ps)
     - 30.0
     - 40.0
     - 0.750}}

test kit_compare-5.3 {first line, title, run and one heading a corner} -body {
    set text [::kitcompare::document [dict create tt [figures 2.0 1.0] ss_cold [figures 1.0 2.0]] \
        {own 2.0 kit 1.0} "tclsh scripts/kit_compare.tcl" 2000-01-01]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 2] \
        [string match {*made by ``tclsh scripts/kit_compare.tcl`` on 2000-01-01*} $text] \
        [regexp -all -inline -line {^Corner .*$} $text]
} -result {{.. Generated by scripts/kit_compare.tcl, do not edit.} {CKINV2 against the kit inverter} 1 {{Corner tt (mos_tt, 1.2 V, 25 C)} {Corner ss_cold (mos_ss, 1.08 V, -40 C)}}}

test kit_compare-5.4 {a table for an unknown corner fails} -body {
    ::kitcompare::document [dict create nokit [figures 1.0 1.0]] {own 1.0 kit 1.0} x 2000-01-01
} -returnCodes error -match glob -result {kit_compare: no corner nokit *}

test kit_compare-5.5 {a figure missing from the dict fails} -body {
    set partial [dict remove [figures 1.0 1.0] kit_energy_fj]
    ::kitcompare::document [dict create tt $partial] {own 1.0 kit 1.0} x 2000-01-01
} -returnCodes error -match glob -result {key "kit_energy_fj" not known in dictionary}

# Command line, without ngspice

test kit_compare-6.1 {an argument is refused} -body {
    lassign [run_script tt] status lines
    list $status [lindex $lines 0]
} -result {2 {kit_compare: error: no arguments are taken, got "tt"}}

test kit_compare-6.2 {no ngspice or signoff on the PATH fails} -setup {
    set saved $env(PATH)
    set env(PATH) $cases
} -body {
    lassign [run_script] status lines
    list $status [lrange $lines end-1 end]
} -cleanup {
    set env(PATH) $saved
} -result {1 {{kit_compare: error: signoff is not on the PATH} {KIT_COMPARE FAIL}}}

cleanupTests
