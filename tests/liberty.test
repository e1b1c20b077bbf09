# Liberty reader tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases liberty]
source [file join $root scripts liberty.tcl]

# Helpers

proc case {name} {
    return [file join $::cases $name.lib]
}

proc library {name} {
    return [::liberty::read [case $name]]
}

# The one cell_rise table of the CKINV2 arc from A
proc delay_table {} {
    set timing [::liberty::group [library table] {cell pin timing} "" related_pin A]
    return [::liberty::table [::liberty::group $timing cell_rise]]
}

proc clock_table {name} {
    set pin [::liberty::group [::liberty::group [library $name] cell ANTP_BUF] pin CLK]
    return [::liberty::table [::liberty::group $pin {internal_power fall_power}]]
}

proc table_of {cell} {
    return [::liberty::table [::liberty::group [::liberty::group [library tables] cell $cell] {pin timing cell_rise}]]
}

proc timing_of {cell type} {
    set pin [::liberty::group [::liberty::group [library constraints] cell $cell] pin A]
    return [::liberty::group $pin timing "" timing_type $type related_pin CLK]
}

# A table of two indexes whose values fall along both
proc falling_table {} {
    return {type cell_fall file hand.lib line 1 index_1 {0.1 0.2} index_2 {1.0 2.0} values {{4 3} {2 1}}}
}

# Tokens

test liberty-1.1 {comments, strings and continuations keep their line numbers} -body {
    set text "/* one\n two */ area : 1.5;\nvalues ( \\\n  \"1, 2\", \\\n  \"3,\\\n 4\" );"
    lmap token [::liberty::tokens $text text.lib] {join $token |}
} -result {word|area|2 :|:|2 word|1.5|2 {;|;|2} word|values|3 (|(|3 {string|1, 2|4} ,|,|4 {string|3, 4|5} )|)|6 {;|;|6}}

test liberty-1.2 {a string that is not closed fails with its line} -body {
    library unclosed_string
} -returnCodes error -match glob -result {liberty: */unclosed_string.lib line 4: a string is not closed}

test liberty-1.3 {a comment that is not closed fails with its line} -body {
    library unclosed_comment
} -returnCodes error -match glob -result {liberty: */unclosed_comment.lib line 4: a comment is not closed}

test liberty-1.4 {a lone slash fails} -body {
    ::liberty::tokens "area : 1 / 2;" text.lib
} -returnCodes error -result {liberty: text.lib line 1: unexpected '/'}

# Statements

test liberty-2.1 {a library cut inside a timing group fails at that group} -body {
    library cut_short
} -returnCodes error -match glob -result {liberty: */cut_short.lib line 46: timing () is not closed at the end of the file}

test liberty-2.2 {a library without its last brace fails at the library} -body {
    library unclosed
} -returnCodes error -match glob -result {liberty: */unclosed.lib line 2: library (phase_unclosed) is not closed at the end of the file}

test liberty-2.3 {a stray closing brace fails with its line} -body {
    library stray_brace
} -returnCodes error -match glob -result {liberty: */stray_brace.lib line 8: unexpected '\}'}

test liberty-2.4 {a stray parenthesis fails with its line} -body {
    library stray_parenthesis
} -returnCodes error -match glob -result {liberty: */stray_parenthesis.lib line 48: expected a name, found ')'}

test liberty-2.5 {an attribute without a value fails} -body {
    library no_value
} -returnCodes error -match glob -result {liberty: */no_value.lib line 5: attribute area has no value}

test liberty-2.6 {an attribute without its semicolon fails} -body {
    library no_semicolon
} -returnCodes error -match glob -result {liberty: */no_semicolon.lib line 5: attribute area has no ';'}

test liberty-2.7 {a name without a colon or parenthesis fails} -body {
    ::liberty::parse "library (x) {\n  area 1.0;\n}\n" text.lib
} -returnCodes error -result {liberty: text.lib line 2: expected ':' or '(' after area}

test liberty-2.8 {a parenthesis that is not closed fails} -body {
    ::liberty::parse "library (x) {\n  index_1 (\"1, 2\";\n}\n" text.lib
} -returnCodes error -result {liberty: text.lib line 2: unexpected ';' in index_1 ( )}

test liberty-2.9 {two library groups fail} -body {
    library two_libraries
} -returnCodes error -match glob -result {liberty: */two_libraries.lib line 1: 2 library groups, expected 1}

test liberty-2.10 {a file without a library group fails} -body {
    library no_library
} -returnCodes error -match glob -result {liberty: */no_library.lib line 1: 0 library groups, expected 1}

test liberty-2.11 {a missing file fails} -body {
    library none
} -returnCodes error -match glob -result {liberty: cannot read */none.lib}

test liberty-2.12 {a folder in place of the file fails} -body {
    ::liberty::read $cases
} -returnCodes error -match glob -result {liberty: cannot read */cases/liberty}

test liberty-2.13 {the committed libraries are read at every corner} -body {
    lmap corner {tt_1p20V_25C ss_1p08V_125C ss_1p08V_m40C} {
        set library [::liberty::read [file join $root lib ugant_$corner.lib]]
        list [::liberty::name $library] [::liberty::number [::liberty::group $library cell CKINV2] area]
    }
} -result {{ugant_tt_1p20V_25C 9.6768} {ugant_ss_1p08V_125C 9.6768} {ugant_ss_1p08V_m40C 9.6768}}

# Groups

test liberty-3.1 {a cell and a pin are found by name} -body {
    set cell [::liberty::group [library table] cell CKINV2]
    set pin [::liberty::group $cell pin A]
    list [::liberty::title $cell] [::liberty::title $pin] [dict get $pin line]
} -result {{cell (CKINV2)} {pin (A)} 96}

test liberty-3.2 {a pin group of two names is found by either} -body {
    set cell [::liberty::group [library twice] cell TAP]
    list [dict get [::liberty::group $cell pin VDD] line] [dict get [::liberty::group $cell pin VSS] line]
} -result {37 37}

test liberty-3.3 {the timing group is picked by timing_type and related_pin} -body {
    list [dict get [timing_of ANTP_BUF setup_rising] line] [dict get [timing_of ANTP_BUF hold_falling] line] \
        [dict get [timing_of ANTN_BUF setup_falling] line] [dict get [timing_of ANTN_BUF hold_rising] line]
} -result {46 56 15 25}

test liberty-3.4 {a missing cell fails} -body {
    ::liberty::group [library table] cell CKINV4
} -returnCodes error -match glob -result {liberty: */table.lib line 1: library (ugant_tt_1p20V_25C) has no cell (CKINV4)}

test liberty-3.5 {a timing group of another timing_type does not count} -body {
    timing_of ANTP_BUF setup_falling
} -returnCodes error -match glob -result {liberty: */constraints.lib line 44: pin (A) has no timing with timing_type setup_falling, related_pin CLK}

test liberty-3.6 {a cell given twice fails at the second} -body {
    ::liberty::group [library twice] cell CKINV2
} -returnCodes error -match glob -result {liberty: */twice.lib line 33: cell (CKINV2) is given 2 times in library (twice) (lines 30, 33)}

test liberty-3.7 {a timing group given twice fails at the second} -body {
    set pin [::liberty::group [::liberty::group [library twice] cell ANTP_BUF] pin A]
    ::liberty::group $pin timing "" timing_type setup_rising related_pin CLK
} -returnCodes error -match glob -result {liberty: */twice.lib line 21: timing with timing_type setup_rising, related_pin CLK is given 2 times in pin (A) (lines 7, 21)}

test liberty-3.8 {groups gives every match and none when nothing matches} -body {
    set pin [::liberty::group [::liberty::group [library twice] cell ANTP_BUF] pin A]
    list [lmap timing [::liberty::groups $pin timing "" timing_type setup_rising] {dict get $timing line}] \
        [::liberty::groups $pin timing "" timing_type hold_rising]
} -result {{7 21} {}}

test liberty-3.9 {a nested table is found through its internal_power group} -body {
    set pin [::liberty::group [::liberty::group [library one_index] cell ANTP_BUF] pin CLK]
    ::liberty::title [::liberty::group $pin {internal_power fall_power}]
} -result {fall_power (clock_energy_7)}

# Attributes

test liberty-4.1 {simple and complex attributes are read without their quotes} -body {
    set library [library table]
    list [::liberty::attribute $library time_unit] [dict get [::liberty::complex $library capacitive_load_unit] arguments] \
        [::liberty::attribute [::liberty::group [::liberty::group $library cell CKINV2] pin Y] function]
} -result {1ns {1 pf} !A}

test liberty-4.2 {a missing attribute fails} -body {
    ::liberty::attribute [::liberty::group [library table] cell TAP] cell_footprint
} -returnCodes error -match glob -result {liberty: */table.lib line 22: cell (TAP) has no cell_footprint}

test liberty-4.3 {a missing attribute with a default gives the default} -body {
    set cell [::liberty::group [library table] cell TAP]
    list [::liberty::attribute $cell cell_footprint none] [::liberty::number $cell capacitance ""]
} -result {none {}}

test liberty-4.4 {a missing complex attribute fails} -body {
    ::liberty::complex [library constraints] capacitive_load_unit
} -returnCodes error -match glob -result {liberty: */constraints.lib line 2: library (ant_constraints_tt) has no capacitive_load_unit}

test liberty-4.5 {an attribute given twice fails} -body {
    ::liberty::number [::liberty::group [::liberty::group [library constraints_twice] cell ANTP_BUF] pin CLK] min_pulse_width_high
} -returnCodes error -match glob -result {liberty: */constraints_twice.lib line 42: min_pulse_width_high is given 2 times in pin (CLK) (lines 41, 42)}

test liberty-4.6 {numbers are read, a leading zero as decimal} -body {
    set cell [::liberty::group [library numbers] cell NUMBERS]
    lmap name {exponent leading_zero quoted} {::liberty::number $cell $name}
} -result {-0.0015 10.0 0.25}

test liberty-4.7 {nan, inf and garbled numbers fail with their lines} -body {
    set cell [::liberty::group [library numbers] cell NUMBERS]
    lmap name {not_a_number infinite negative_infinite garbled two_points word} {
        catch {::liberty::number $cell $name} message
        regsub {^liberty: .*/} $message {}
    }
} -result {{numbers.lib line 7: not_a_number: 'nan' is not a number} {numbers.lib line 8: infinite: 'inf' is not a number} {numbers.lib line 9: negative_infinite: '-inf' is not a number} {numbers.lib line 10: garbled: '0.1x7' is not a number} {numbers.lib line 11: two_points: '1.2.3' is not a number} {numbers.lib line 12: word: 'CLK' is not a number}}

test liberty-4.8 {a missing number fails} -body {
    ::liberty::number [::liberty::group [library numbers] cell NUMBERS] area
} -returnCodes error -match glob -result {liberty: */numbers.lib line 3: cell (NUMBERS) has no area}

# Tables

test liberty-5.1 {a table of two indexes is read back} -body {
    set table [delay_table]
    list [dict get $table type] [dict get $table line] [llength [dict get $table index_1]] \
        [llength [dict get $table index_2]] [lmap row [dict get $table values] {llength $row}] \
        [lindex [dict get $table values] 6 6]
} -result {cell_rise 34 7 7 {7 7 7 7 7 7 7} 0.283326}

test liberty-5.2 {the entry at a grid point is the value of its row and column} -body {
    set table [delay_table]
    list [::liberty::entry $table 0.174 0.078] [::liberty::entry $table 0.0186 0.6] [::liberty::entry $table 2.5074 0.001]
} -result {0.183326 0.163326 0.253326}

test liberty-5.3 {an entry between grid points fails} -body {
    ::liberty::entry [delay_table] 0.174 0.08
} -returnCodes error -match glob -result {liberty: */table.lib line 34: cell_rise index_2 does not hold 0.08}

test liberty-5.4 {interpolation at a grid point gives its entry} -body {
    set table [delay_table]
    list [::liberty::interpolate $table 0.174 0.078] [::liberty::interpolate $table 2.5074 0.6]
} -result {0.183326 0.283326}

test liberty-5.5 {interpolation between points is bilinear} -body {
    set table [delay_table]
    list [format %.6f [::liberty::interpolate $table 0.1353 0.0624]] \
        [format %.6f [::liberty::interpolate $table 0.11595 0.078]] \
        [format %.6f [::liberty::interpolate $table 0.174 0.0546]]
} -result {0.170826 0.168326 0.179576}

test liberty-5.6 {interpolation of values that fall along both indexes} -body {
    lmap point {{0.15 1.5} {0.125 1.0} {0.2 1.75}} {
        format %.6f [::liberty::interpolate [falling_table] {*}$point]
    }
} -result {2.500000 3.500000 1.250000}

test liberty-5.7 {a point just past either end of an index fails} -body {
    set table [delay_table]
    lmap point {{2.5075 0.078} {0.0185 0.078} {0.174 0.6001} {0.174 0.0009}} {
        catch {::liberty::interpolate $table {*}$point} message
        regsub {^liberty: .*/} $message {}
    }
} -result {{table.lib line 34: 2.5075 lies outside cell_rise index_1, 0.0186 to 2.5074} {table.lib line 34: 0.0185 lies outside cell_rise index_1, 0.0186 to 2.5074} {table.lib line 34: 0.6001 lies outside cell_rise index_2, 0.001 to 0.6} {table.lib line 34: 0.0009 lies outside cell_rise index_2, 0.001 to 0.6}}

test liberty-5.8 {a table of two indexes looked up with one point fails} -body {
    ::liberty::interpolate [delay_table] 0.174
} -returnCodes error -match glob -result {liberty: */table.lib line 34: cell_rise needs 2 coordinates, given 1}

test liberty-5.9 {a garbled value fails with its row's line} -body {
    set timing [::liberty::group [library table_garbled] {cell pin timing} "" related_pin A]
    ::liberty::table [::liberty::group $timing cell_fall]
} -returnCodes error -match glob -result {liberty: */table_garbled.lib line 68: values row 5 of cell_fall (TIMING_DELAY_7x7): '0.1x7' is not a number}

test liberty-5.10 {a row one value short fails with its line} -body {
    set timing [::liberty::group [library table_short_row] {cell pin timing} "" related_pin A]
    ::liberty::table [::liberty::group $timing cell_fall]
} -returnCodes error -match glob -result {liberty: */table_short_row.lib line 66: values row 3 of cell_fall (TIMING_DELAY_7x7) holds 6 values, expected 7}

test liberty-5.11 {a table one row short fails} -body {
    table_of ROWS
} -returnCodes error -match glob -result {liberty: */tables.lib line 10: cell_rise (delay_3x2) holds 2 rows of values, expected 3}

test liberty-5.12 {an index that does not rise fails} -body {
    table_of FALLING
} -returnCodes error -match glob -result {liberty: */tables.lib line 21: index_1 of cell_rise (delay_3x2) does not rise at 0.2}

test liberty-5.13 {a table without values fails} -body {
    table_of NO_VALUES
} -returnCodes error -match glob -result {liberty: */tables.lib line 32: cell_rise (delay_3x2) has no values}

test liberty-5.14 {a table of three indexes fails} -body {
    table_of THREE
} -returnCodes error -match glob -result {liberty: */tables.lib line 43: cell_rise (delay_1x1x1) has index_3, and tables of three indexes are not read}

test liberty-5.15 {a nan in an index fails} -body {
    table_of NAN
} -returnCodes error -match glob -result {liberty: */tables.lib line 58: index_2 of cell_rise (delay_2x2): 'nan' is not a number}

test liberty-5.16 {a table of one index is read back, looked up and interpolated} -body {
    set table [clock_table one_index]
    list [dict get $table index_2] [llength [lindex [dict get $table values] 0]] \
        [::liberty::entry $table 0.0186] [::liberty::entry $table 0.6408] \
        [format %.8f [::liberty::interpolate $table 0.0576]]
} -result {{} 7 0.00647832 0.00687675 0.00644567}

test liberty-5.17 {a table of one index one value short fails} -body {
    clock_table one_index_short
} -returnCodes error -match glob -result {liberty: */one_index_short.lib line 55: values row 1 of fall_power (clock_energy_7) holds 6 values, expected 7}

# Scalar constraints

test liberty-6.1 {scalar constraints are read back} -body {
    list [::liberty::scalar [::liberty::group [timing_of ANTP_BUF hold_falling] fall_constraint]] \
        [::liberty::scalar [::liberty::group [timing_of ANTP_BUF setup_rising] rise_constraint]] \
        [::liberty::scalar [::liberty::group [timing_of ANTN_BUF setup_falling] fall_constraint]]
} -result {-3.831 0.005 -0.069}

test liberty-6.2 {a table in place of a scalar fails} -body {
    set pin [::liberty::group [::liberty::group [library constraints_table] cell ANTP_BUF] pin A]
    set timing [::liberty::group $pin timing "" timing_type setup_rising related_pin CLK]
    ::liberty::scalar [::liberty::group $timing rise_constraint]
} -returnCodes error -match glob -result {liberty: */constraints_table.lib line 49: rise_constraint (constraint_2x2) is not scalar}

test liberty-6.3 {a scalar with two values fails} -body {
    set library [::liberty::parse "library (x) {\n  rise_constraint (scalar) {\n    values (\"1, 2\");\n  }\n}\n" text.lib]
    ::liberty::scalar [::liberty::group $library rise_constraint]
} -returnCodes error -result {liberty: text.lib line 3: values row 1 of rise_constraint (scalar) holds 2 values, expected 1}

# Header

test liberty-7.1 {a header that holds every expected value passes, numbers as numbers} -body {
    ::liberty::check_header [library table] {
        time_unit 1NS capacitive_load_unit {1 pf} input_threshold_pct_rise 50.0 slew_derate_from_library 1
    }
} -result {}

test liberty-7.2 {a library in other time units fails} -body {
    ::liberty::check_header [library wrong_unit] {time_unit 1ns}
} -returnCodes error -match glob -result {liberty: */wrong_unit.lib line 3: library time_unit is 1ps, expected 1ns}

test liberty-7.3 {a complex attribute of another unit fails} -body {
    ::liberty::check_header [library table] {capacitive_load_unit {1 ff}}
} -returnCodes error -match glob -result {liberty: */table.lib line 4: library capacitive_load_unit is 1,pf, expected 1,ff}

test liberty-7.4 {a number just off the expected one fails} -body {
    ::liberty::check_header [library table] {input_threshold_pct_rise 50.001}
} -returnCodes error -match glob -result {liberty: */table.lib line 8: library input_threshold_pct_rise is 50, expected 50.001}

test liberty-7.5 {a missing header attribute fails} -body {
    ::liberty::check_header [library table] {voltage_unit 1V}
} -returnCodes error -match glob -result {liberty: */table.lib line 1: library (ugant_tt_1p20V_25C) has no voltage_unit}

test liberty-7.6 {a header value of nan fails against a number} -body {
    ::liberty::check_header [::liberty::parse "library (x) {\n  nom_voltage : nan;\n}\n" text.lib] {nom_voltage 1.2}
} -returnCodes error -result {liberty: text.lib line 2: library nom_voltage is nan, expected 1.2}

cleanupTests
