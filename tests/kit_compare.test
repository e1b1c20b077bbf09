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

# Figures of both cells, with one value for the ugant cell and one for the kit
proc figures {own kit} {
    set result [dict create]
    foreach figure $::kitcompare::Figures {
        dict set result own_$figure $own
        dict set result kit_$figure $kit
    }
    return $result
}

# A run of CKINV2 for the document, with RESULTS of each corner and other keys replaced
proc run_of {results args} {
    return [dict merge [dict create \
        pairs {{CKINV2 sg13g2_inv_2}} results [dict create CKINV2 $results] \
        areas {CKINV2 {own 9.6768 kit 7.2576}} liberty none kit_folder build/kit_reference/lib \
        left_out {} command "tclsh scripts/kit_compare.tcl" date 2000-01-01] $args]
}

# Rows of the four-column tables of a document: label, ugant, kit and ratio
proc rows {text} {
    set rows {}
    foreach {- label own kit ratio} [regexp -all -inline -line \
        {^   \* - (.*)\n     - (.*)\n     - (.*)\n     - (.*)$} $text] {
        lappend rows [list $label $own $kit $ratio]
    }
    return $rows
}

# The cell table with a CKBUF4 row beside CKINV2, for the pair cases
proc buffer_table {} {
    set table [dict create CKINV2 [dict get $::cells::Table CKINV2] TAP [dict get $::cells::Table TAP]]
    dict set table CKBUF4 {
        kind static ports {A X VDD VSS} inputs {A} outputs {X} function {A}
        footprint ckbuf arcs {{A X positive_unate}} partner sg13g2_buf_4
    }
    return $table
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
    ::kitcompare::wrapper {CKINV2 sg13g2_inv_2} ff models.lib own.spice kit.spice deck.sp {}
} -returnCodes error -match glob -result {kit_compare: no corner ff *}

test kit_compare-1.4 {the ss_cold wrapper sets models, subcircuits, temperature and supply} -body {
    split [::kitcompare::wrapper {CKINV2 sg13g2_inv_2} ss_cold models.lib own.spice kit.spice deck.sp \
        {{.subckt own_cell A Z VDD VSS} {.ends own_cell}}] \n
} -result {{* CKINV2 against sg13g2_inv_2 at ss_cold, written by scripts/kit_compare.tcl} {.lib "models.lib" mos_ss} {.include "own.spice"} {.include "kit.spice"} {.subckt own_cell A Z VDD VSS} {.ends own_cell} {.temp -40} {.param vdd=1.08} {.include "deck.sp"} .end {}}

test kit_compare-1.5 {the bench instantiates the two wrappers and no cell} -body {
    set text [::kitcompare::ReadFile [file join [file dirname $here] bench kit_compare.sp]]
    set used {}
    foreach {- name} [regexp -all -inline -line {^x\S+(?:[ \t]+\S+)+[ \t]+(\S+)$} $text] {
        dict incr used $name
    }
    set used
} -result {own_cell 39 kit_cell 39}

# Port order

test kit_compare-2.1 {ports are read from the extracted netlists} -body {
    list \
        [::kitcompare::check_ports [case CKINV2.spice] CKINV2] \
        [::kitcompare::ports [case sg13g2_inv_2.spice] sg13g2_inv_2]
} -result {{A Y VDD VSS} {Y A VDD VSS}}

test kit_compare-2.2 {the kit cell in CKINV2's port order gets a wrapper in that order} -body {
    ::kitcompare::subckt kit_cell sg13g2_inv_2 [::kitcompare::ports [case swapped.spice] sg13g2_inv_2] \
        {input A output Y function !(A)}
} -result {{.subckt kit_cell A Z VDD VSS} {xcell A Z VDD VSS sg13g2_inv_2} {.ends kit_cell}}

test kit_compare-2.3 {a netlist without the subcircuit fails} -body {
    ::kitcompare::ports [case no_subckt.spice] sg13g2_inv_2
} -returnCodes error -match glob -result {kit_compare: */no_subckt.spice: no .subckt sg13g2_inv_2}

test kit_compare-2.4 {a missing netlist fails} -body {
    ::kitcompare::check_ports [case none.spice] CKINV2
} -returnCodes error -match glob -result {kit_compare: cannot read */none.spice}

test kit_compare-2.5 {a cell with no known port order fails} -body {
    ::kitcompare::check_ports [case CKINV2.spice] NOCELL
} -returnCodes error -result {kit_compare: no port order known for NOCELL}

test kit_compare-2.6 {CKINV2 in the kit inverter's port order fails} -body {
    ::kitcompare::check_ports [case CKINV2_swapped.spice] CKINV2
} -returnCodes error -match glob -result {kit_compare: */CKINV2_swapped.spice: CKINV2 ports are "Y A VDD VSS", the cell table has "A Y VDD VSS"}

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

test kit_compare-3.6 {area of a library already read} -body {
    ::kitcompare::cell_area [::liberty::read [case cells.lib]] sg13g2_inv_4
} -result 10.8864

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
    rows [::kitcompare::document [run_of [dict create tt [figures 50.0 40.0]]]]
} -result {{Figure CKINV2 sg13g2_inv_2 Ratio} {{Area (um2)} 9.6768 7.2576 1.333} {{Rise delay (ps)} 50.0 40.0 1.250} {{Fall delay (ps)} 50.0 40.0 1.250} {{Balance (%)} 0.0 0.0 n/a} {{Input capacitance, A rising (fF)} 50.00 40.00 1.250} {{Input capacitance, A falling (fF)} 50.00 40.00 1.250} {{Energy per cycle (fJ)} 50.00 40.00 1.250} {{Leakage, A low (pW)} 50.0 40.0 1.250} {{Leakage, A high (pW)} 50.0 40.0 1.250} {{Leakage, mean (pW)} 50.0 40.0 1.250}}

test kit_compare-5.2 {a smaller CKINV2 figure gives a ratio under one} -body {
    set text [::kitcompare::document [run_of [dict create ss [figures 30.0 40.0]] areas {CKINV2 {own 6.0 kit 8.0}}]]
    regexp -inline {Fall delay \(ps\)\n     - \S+\n     - \S+\n     - \S+} $text
} -result {{Fall delay (ps)
     - 30.0
     - 40.0
     - 0.750}}

test kit_compare-5.3 {first line, title, run and one heading a corner} -body {
    set text [::kitcompare::document [run_of [dict create tt [figures 2.0 1.0] ss_cold [figures 1.0 2.0]] \
        areas {CKINV2 {own 2.0 kit 1.0}}]]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 2] \
        [string match {*made by ``tclsh scripts/kit_compare.tcl`` on 2000-01-01*} $text] \
        [regexp -all -inline -line {^CKINV2 and sg13g2_inv_2 at .*$} $text]
} -result {{.. Generated by scripts/kit_compare.tcl, do not edit.} {Clock cells against the kit} 1 {{CKINV2 and sg13g2_inv_2 at tt (mos_tt, 1.2 V, 25 C)} {CKINV2 and sg13g2_inv_2 at ss_cold (mos_ss, 1.08 V, -40 C)}}}

test kit_compare-5.4 {a table for an unknown corner fails} -body {
    ::kitcompare::document [run_of [dict create nokit [figures 1.0 1.0]]]
} -returnCodes error -match glob -result {kit_compare: no corner nokit *}

test kit_compare-5.5 {a figure missing from the dict fails} -body {
    ::kitcompare::document [run_of [dict create tt [dict remove [figures 1.0 1.0] kit_energy_fj]]]
} -returnCodes error -match glob -result {key "kit_energy_fj" not known in dictionary}

test kit_compare-5.6 {clock cells left out are named with their reasons} -body {
    set text [::kitcompare::document [run_of [dict create tt [figures 1.0 1.0]] \
        left_out {{CKINV8 {no partner in the cell table}} {CKBUF4 {not named by -pairs}} {CKBUF16 {no partner in the cell table}}}]]
    regexp -inline -line {^This run covers .*$} $text
} -result {{This run covers CKINV2. CKINV8 and CKBUF16, which the specification also compares with the kit, were not compared (no partner in the cell table). CKBUF4, which the specification also compares with the kit, was not compared (not named by -pairs).}}

test kit_compare-5.7 {a run without the kit reference says so and holds no Liberty table} -body {
    set text [::kitcompare::document [run_of [dict create tt [figures 1.0 1.0]] \
        command "tclsh scripts/kit_compare.tcl -kitlib none"]]
    list [regexp -inline -line {^This run was made with ``-kitlib none``.*$} $text] [regexp -all -line {^Liberty of } $text]
} -result {{{This run was made with ``-kitlib none`` and read no Liberty, so the tables of this part are missing. You can make them with the kit reference Liberty in build/kit_reference/lib, which the comparison reads by default.}} 0}

test kit_compare-5.8 {Liberty tables at tt and ss, and ss_cold named as without a kit reference} -body {
    set sides {own {cell_rise 0.1 cell_fall 0.1 rise_transition 0.1 fall_transition 0.1 rise_power 0.001 fall_power 0.001 capacitance 0.001} kit {cell_rise 0.1 cell_fall 0.1 rise_transition 0.1 fall_transition 0.1 rise_power 0.001 fall_power 0.001 capacitance 0.001}}
    set text [::kitcompare::document [run_of [dict create tt [figures 1.0 1.0]] \
        liberty [dict create CKINV2 [dict create tt $sides ss $sides]]]]
    list [regexp -all -inline -line {^Liberty of .*$} $text] \
        [string match {*so ss_cold has no kit reference and no table here.*} $text] \
        [string match {*input slew of 0.0966 ns and a load of 0.0468 pF*} $text]
} -result {{{Liberty of CKINV2 and sg13g2_inv_2 at tt (mos_tt, 1.2 V, 25 C)} {Liberty of CKINV2 and sg13g2_inv_2 at ss (mos_ss, 1.08 V, 125 C)}} 1 1}

# Command line, without ngspice

test kit_compare-6.1 {an unknown argument is refused} -body {
    lassign [run_script tt] status lines
    list $status [lindex $lines 0]
} -result {2 {kit_compare: error: options come in pairs, got "tt"}}

test kit_compare-6.2 {no ngspice or signoff on the PATH fails} -setup {
    set saved $env(PATH)
    set env(PATH) $cases
} -body {
    lassign [run_script] status lines
    list $status [lrange $lines end-1 end]
} -cleanup {
    set env(PATH) $saved
} -result {1 {{kit_compare: error: signoff is not on the PATH} {KIT_COMPARE FAIL}}}

test kit_compare-6.3 {options: defaults, pairs split at commas and spaces, workers} -body {
    list [::kitcompare::options {}] [::kitcompare::options {-pairs CKINV2,CKBUF4 -workers 1}] \
        [dict get [::kitcompare::options {-pairs {CKINV2 CKBUF16} -kitlib none}] pairs]
} -result {{pairs {} kitlib build/kit_reference/lib workers 2} {pairs {CKINV2 CKBUF4} kitlib build/kit_reference/lib workers 1} {CKINV2 CKBUF16}}

test kit_compare-6.4 {a bad option fails} -body {
    list [problem {::kitcompare::options {-workers 0}}] [problem {::kitcompare::options {-pairs ,}}] \
        [problem {::kitcompare::options {-corners tt}}]
} -result {{kit_compare: -workers takes a positive count, got "0"} {kit_compare: -pairs names no cell} {kit_compare: unknown option "-corners" (known: -pairs, -kitlib, -workers)}}

test kit_compare-6.5 {an unknown option is refused with the usage} -body {
    lassign [run_script -corners tt] status lines
    list $status $lines
} -result {2 {{kit_compare: error: unknown option "-corners" (known: -pairs, -kitlib, -workers)} {kit_compare: usage: tclsh scripts/kit_compare.tcl ?-pairs CELL,...? ?-kitlib FOLDER|none? ?-workers N?}}}

# Wrapper subcircuits

test kit_compare-7.1 {inverter pair: both wrappers in their netlists' port orders} -body {
    set library [::liberty::read [case pins.lib]]
    concat \
        [::kitcompare::subckt own_cell CKINV2 [::kitcompare::check_ports [case CKINV2.spice] CKINV2] \
            [::kitcompare::table_pins CKINV2]] \
        [::kitcompare::subckt kit_cell sg13g2_inv_2 [::kitcompare::ports [case sg13g2_inv_2.spice] sg13g2_inv_2] \
            [::kitcompare::liberty_pins $library sg13g2_inv_2]]
} -result {{.subckt own_cell A Z VDD VSS} {xcell A Z VDD VSS CKINV2} {.ends own_cell} {.subckt kit_cell A Z VDD VSS} {xcell Z A VDD VSS sg13g2_inv_2} {.ends kit_cell}}

test kit_compare-7.2 {buffer pair: both wrappers in their netlists' port orders} -setup {
    set saved $::cells::Table
    set ::cells::Table [buffer_table]
} -body {
    set library [::liberty::read [case pins.lib]]
    concat \
        [::kitcompare::subckt own_cell CKBUF4 [::kitcompare::check_ports [case CKBUF4.spice] CKBUF4] \
            [::kitcompare::table_pins CKBUF4]] \
        [::kitcompare::subckt kit_cell sg13g2_buf_4 [::kitcompare::ports [case sg13g2_buf_4.spice] sg13g2_buf_4] \
            [::kitcompare::liberty_pins $library sg13g2_buf_4]]
} -cleanup {
    set ::cells::Table $saved
} -result {{.subckt own_cell A Z VDD VSS} {xcell A Z VDD VSS CKBUF4} {.ends own_cell} {.subckt kit_cell A Z VDD VSS} {xcell Z A VDD VSS sg13g2_buf_4} {.ends kit_cell}}

test kit_compare-7.3 {a ugant buffer netlist in the kit's port order fails} -setup {
    set saved $::cells::Table
    set ::cells::Table [buffer_table]
} -body {
    ::kitcompare::check_ports [case CKBUF4_swapped.spice] CKBUF4
} -cleanup {
    set ::cells::Table $saved
} -returnCodes error -match glob -result {kit_compare: */CKBUF4_swapped.spice: CKBUF4 ports are "X A VDD VSS", the cell table has "A X VDD VSS"}

test kit_compare-7.4 {a kit buffer netlist whose output is not the Liberty's fails} -body {
    set library [::liberty::read [case pins.lib]]
    ::kitcompare::subckt kit_cell sg13g2_buf_4 [::kitcompare::ports [case misnamed_buf.spice] sg13g2_buf_4] \
        [::kitcompare::liberty_pins $library sg13g2_buf_4]
} -returnCodes error -result {kit_compare: sg13g2_buf_4 ports are "Y A VDD VSS", expected A, X, VDD, VSS in any order}

test kit_compare-7.5 {a port given twice fails} -body {
    ::kitcompare::subckt kit_cell sg13g2_buf_4 [::kitcompare::ports [case twice_port.spice] sg13g2_buf_4] \
        {input A output X function A}
} -returnCodes error -result {kit_compare: sg13g2_buf_4 ports are "X A A VSS", expected A, X, VDD, VSS in any order}

test kit_compare-7.6 {a cell of two inputs fails on either side} -body {
    list \
        [problem {::kitcompare::liberty_pins [::liberty::read [case pins.lib]] sg13g2_nand2_1}] \
        [problem {::kitcompare::table_pins ANTP_AO21}] \
        [problem {::kitcompare::table_pins NOCELL}]
} -match glob -result {{kit_compare: */pins.lib: sg13g2_nand2_1 has inputs "A B" and outputs "Y", expected one of each} {kit_compare: ANTP_AO21 has inputs "A1 A2 B1" and outputs "X", expected one of each} {kit_compare: NOCELL is not in the cell table}}

test kit_compare-7.7 {the kit's !(A) is CKINV2's !A, and a buffer partner fails} -setup {
    set library [::liberty::read [case pins.lib]]
} -body {
    set own [::kitcompare::table_pins CKINV2]
    list \
        [::kitcompare::check_function {CKINV2 sg13g2_inv_2} $own [::kitcompare::liberty_pins $library sg13g2_inv_2]] \
        [problem {::kitcompare::check_function {CKINV2 sg13g2_buf_4} $own [::kitcompare::liberty_pins $library sg13g2_buf_4]}]
} -result {{} {kit_compare: CKINV2 is "!A" but its partner sg13g2_buf_4 is "A"}}

# Pairs

test kit_compare-8.1 {CKINV2 names sg13g2_inv_2 in the cell table} -body {
    lsearch -inline -exact -index 0 [::kitcompare::pairs] CKINV2
} -result {CKINV2 sg13g2_inv_2}

test kit_compare-8.2 {every row with a partner, or those named in the order given} -setup {
    set saved $::cells::Table
    set ::cells::Table [buffer_table]
} -body {
    list [::kitcompare::pairs] [::kitcompare::pairs {CKBUF4 CKINV2}] [::kitcompare::pairs CKINV2]
} -cleanup {
    set ::cells::Table $saved
} -result {{{CKINV2 sg13g2_inv_2} {CKBUF4 sg13g2_buf_4}} {{CKBUF4 sg13g2_buf_4} {CKINV2 sg13g2_inv_2}} {{CKINV2 sg13g2_inv_2}}}

test kit_compare-8.3 {a named cell without a partner, an unknown one and one named twice fail} -setup {
    set saved $::cells::Table
    set ::cells::Table [buffer_table]
} -body {
    list [problem {::kitcompare::pairs TAP}] [problem {::kitcompare::pairs NOCELL}] \
        [problem {::kitcompare::pairs {CKINV2 CKINV2}}]
} -cleanup {
    set ::cells::Table $saved
} -result {{kit_compare: TAP names no partner in the cell table (pairs: CKINV2, CKBUF4)} {kit_compare: NOCELL names no partner in the cell table (pairs: CKINV2, CKBUF4)} {kit_compare: CKINV2 is named twice}}

test kit_compare-8.4 {a cell table without partners fails} -setup {
    set saved $::cells::Table
    set ::cells::Table [dict create TAP [dict get $saved TAP]]
} -body {
    ::kitcompare::pairs
} -cleanup {
    set ::cells::Table $saved
} -returnCodes error -result {kit_compare: no cell of the cell table names a partner}

test kit_compare-8.5 {clock cells of the cell table left out of a run, with their reason} -setup {
    set saved $::cells::Table
    set ::cells::Table [buffer_table]
} -body {
    list [::kitcompare::left_out {{CKINV2 sg13g2_inv_2}}] \
        [::kitcompare::left_out {{CKBUF4 sg13g2_buf_4} {CKINV2 sg13g2_inv_2}}]
} -cleanup {
    set ::cells::Table $saved
} -result {{{CKBUF4 {not named by -pairs}}} {}}

test kit_compare-8.6 {netlists of a pair} -body {
    lmap path [::kitcompare::pair_netlists {CKINV2 sg13g2_inv_2} [case own_extracted] [case kit_extracted]] {
        file join [file tail [file dirname $path]] [file tail $path]
    }
} -result {own_extracted/CKINV2.spice kit_extracted/sg13g2_inv_2.spice}

test kit_compare-8.7 {a pair whose kit netlist is missing fails} -body {
    ::kitcompare::pair_netlists {CKINV2 sg13g2_inv_8} [case own_extracted] [case kit_extracted]
} -returnCodes error -match glob -result {kit_compare: no netlist of sg13g2_inv_8 at */kit_extracted/sg13g2_inv_8.spice}

test kit_compare-8.8 {a pair whose ugant netlist is missing fails, naming -pairs} -body {
    ::kitcompare::own_netlists {{CKINV2 sg13g2_inv_2} {CKBUF4 sg13g2_buf_4}} [case own_extracted]
} -returnCodes error -match glob -result {kit_compare: no netlist of CKBUF4 at */own_extracted/CKBUF4.spice; run make views, or name the pairs to run with -pairs}

test kit_compare-8.9 {ugant netlists that all exist pass} -body {
    ::kitcompare::own_netlists {{CKINV2 sg13g2_inv_2}} [case own_extracted]
} -result {}

# Balance

test kit_compare-9.1 {balance of a slower rise and of a slower fall} -body {
    list [::kitcompare::balance 60.0 40.0] [::kitcompare::balance 40.0 60.0] [::kitcompare::balance 50.0 50.0]
} -result {40.0 40.0 0.0}

test kit_compare-9.2 {balance of the good log's CKINV2 delays} -body {
    set side [::kitcompare::side [::kitcompare::parse [log_of good]] own 9.6768]
    list [format %.3f [dict get $side balance_pct]] [dict get $side area_um2] [dict get $side rise_ps]
} -result {8.396 9.6768 54.5534}

test kit_compare-9.3 {a balance of a zero delay fails} -body {
    ::kitcompare::balance 0.0 40.0
} -returnCodes error -result {kit_compare: balance of 0.0 and 40.0, which are not both positive}

test kit_compare-9.4 {the balance row holds each side's balance} -body {
    set figures [figures 1.0 1.0]
    dict set figures own_rise_ps 60.0
    dict set figures own_fall_ps 40.0
    dict set figures kit_rise_ps 45.0
    dict set figures kit_fall_ps 55.0
    lsearch -inline -index 0 [rows [::kitcompare::document [run_of [dict create tt $figures]]]] {Balance (%)}
} -result {{Balance (%)} 40.0 20.0 n/a}

# Liberty side by side

test kit_compare-10.1 {kit reference Liberty is found by its operating point, whatever its name} -body {
    dict map {name library} [::kitcompare::kit_libraries [case kitlib] {tt ss}] {
        file tail [dict get $library file]
    }
} -result {tt second.lib ss first.lib}

test kit_compare-10.2 {a corner without a kit reference library fails} -body {
    ::kitcompare::kit_libraries [case kitlib_tt_only] {tt ss}
} -returnCodes error -match glob -result {kit_compare: no kit reference Liberty for ss (1.08 V, 125 C) among the 1 .lib files of */kitlib_tt_only}

test kit_compare-10.3 {two libraries for one corner fail} -body {
    ::kitcompare::kit_libraries [case kitlib_twice] {tt ss}
} -returnCodes error -match glob -result {kit_compare: 2 kit reference Liberty files for tt (1.2 V, 25 C): */one_tt.lib, */other_tt.lib}

test kit_compare-10.4 {a missing kit reference folder fails} -body {
    ::kitcompare::kit_libraries [case nokit] {tt ss}
} -returnCodes error -match glob -result {kit_compare: no kit reference folder */nokit}

test kit_compare-10.5 {figures of both libraries at the grid point} -body {
    list \
        [::kitcompare::liberty_figures [::liberty::read [case ugant_tt.lib]] CKINV2 {0.0966 0.0468}] \
        [::kitcompare::liberty_figures [::liberty::read [case kitlib/second.lib]] sg13g2_inv_2 {0.0966 0.0468}]
} -result {{cell_rise 0.11 cell_fall 0.09 rise_transition 0.095 fall_transition 0.08 rise_power 0.0071 fall_power -0.0014 capacitance 0.0064} {cell_rise 0.1 cell_fall 0.1 rise_transition 0.09 fall_transition 0.085 rise_power 0.006 fall_power 0.001 capacitance 0.006}}

test kit_compare-10.6 {a table without the grid point fails} -body {
    ::kitcompare::liberty_figures [::liberty::read [case no_point.lib]] sg13g2_inv_2 {0.0966 0.0468}
} -returnCodes error -match glob -result {liberty: */no_point.lib line *: cell_rise index_1 does not hold 0.0966}

test kit_compare-10.7 {a missing table fails} -body {
    ::kitcompare::liberty_figures [::liberty::read [case no_fall_power.lib]] sg13g2_inv_2 {0.0966 0.0468}
} -returnCodes error -match glob -result {liberty: */no_fall_power.lib line *: internal_power () has no fall_power}

test kit_compare-10.8 {a library in other units fails} -body {
    ::kitcompare::liberty_figures [::liberty::read [case ps_units.lib]] sg13g2_inv_2 {0.0966 0.0468}
} -returnCodes error -match glob -result {liberty: */ps_units.lib line 4: library time_unit is 1ps, expected 1ns}

test kit_compare-10.9 {a template that indexes the load first fails} -body {
    ::kitcompare::liberty_figures [::liberty::read [case swapped_template.lib]] sg13g2_inv_2 {0.0966 0.0468}
} -returnCodes error -match glob -result {kit_compare: */swapped_template.lib line 8: delay_3x2 indexes total_output_net_capacitance and input_net_transition, not the input slew and the load}

test kit_compare-10.10 {each library's figure in its own column, larger on either side} -body {
    set own [::kitcompare::liberty_figures [::liberty::read [case ugant_tt.lib]] CKINV2 {0.0966 0.0468}]
    set kit [::kitcompare::liberty_figures [::liberty::read [case kitlib/second.lib]] sg13g2_inv_2 {0.0966 0.0468}]
    rows [join [::kitcompare::liberty_table {CKINV2 sg13g2_inv_2} tt $own $kit] \n]
} -result {{Figure CKINV2 sg13g2_inv_2 Ratio} {{cell_rise (ps)} 110.0 100.0 1.100} {{cell_fall (ps)} 90.0 100.0 0.900} {{rise_transition (ps)} 95.0 90.0 1.056} {{fall_transition (ps)} 80.0 85.0 0.941} {{Internal energy, output rising (fJ)} 7.10 6.00 1.183} {{Internal energy, output falling (fJ)} -1.40 1.00 n/a} {{Input pin capacitance (fF)} 6.40 6.00 1.067}}

test kit_compare-10.11 {a kit reference library that does not parse fails} -setup {
    set folder [makeDirectory garbled_kitlib]
    makeFile "library (garbled) \{\n  nom_voltage : 1.2\n\}\n" [file join $folder kit.lib]
} -body {
    ::kitcompare::kit_libraries $folder {tt}
} -cleanup {
    removeDirectory garbled_kitlib
} -returnCodes error -match glob -result {liberty: */kit.lib line 2: attribute nom_voltage has no ';'}

# Runs, with an ngspice stand-in

test kit_compare-11.1 {every run is waited for and a non-zero exit is reported} -setup {
    set saved $env(PATH)
    set env(PATH) [case bin]:$saved
    set base [makeDirectory runs]
    set jobs {}
    foreach {key title} {{CKINV2 tt} {* good} {CKINV2 ss} {* exit 3} {CKINV2 ss_cold} {* good}} {
        set folder [file join $base [lindex $key 1]]
        file mkdir $folder
        makeFile $title [file join $folder deck.sp]
        lappend jobs [list $key $folder]
    }
} -body {
    set outcome [::kitcompare::run_jobs $jobs 2]
    lmap job $jobs {
        lassign $job key folder
        list $key [dict get $outcome $key] [file exists [file join $folder run.log]]
    }
} -cleanup {
    set env(PATH) $saved
    removeDirectory runs
} -result {{{CKINV2 tt} {} 1} {{CKINV2 ss} {ngspice exited with 3} 0} {{CKINV2 ss_cold} {} 1}}

cleanupTests
