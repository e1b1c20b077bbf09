# LEF and DEF reader tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases lef]
source [file join [file dirname $here] scripts lef.tcl]

# Helpers

proc case {name} {
    return [file join $::cases $name]
}

proc macro {path name} {
    foreach macro [dict get [::lef::read_lef [case $path]] macros] {
        if {[dict get $macro name] eq $name} {
            return $macro
        }
    }
    return "no MACRO $name"
}

proc pin {macro name} {
    foreach pin [dict get $macro pins] {
        if {[dict get $pin name] eq $name} {
            return $pin
        }
    }
    return "no PIN $name"
}

# Message and error code of a failing read, with the folder taken off the path
proc problem {command name args} {
    try {
        ::lef::$command [case $name] {*}$args
    } on error {message options} {
        return [list [dict get $options -errorcode] [file tail $message]]
    }
    return "no error"
}

# Numbers

test lef-1.1 {numbers read as decimals, a leading zero included} -body {
    lmap word {0.209 -0.220 5.040 010 1.5e-3 .5} {::lef::number $word}
} -result {0.209 -0.22 5.04 10.0 0.0015 0.5}

test lef-1.2 {a number with a letter is refused} -body {
    ::lef::number 0.6O0
} -returnCodes error -result {non-numeric value "0.6O0"}

# LEF read back

test lef-2.1 {SIZE of the first, middle and last macro} -body {
    lmap name {FIRST MIDDLE LAST} {::lef::macro_size [case cells.lef] $name}
} -result {{1.44 5.04} {0.96 5.04} {3.84 5.04}}

test lef-2.2 {a macro that the LEF lacks fails at END LIBRARY} -body {
    problem macro_size cells.lef ONE
} -result {{LEF LEF} {cells.lef:68: END LIBRARY reached without MACRO ONE}}

test lef-2.3 {units, site and library end} -body {
    set library [::lef::read_lef [case cells.lef]]
    list [dict get $library units] [dict get $library end] [dict get $library sites]
} -result {1000 68 {{name ugant_site line 10 end 14 class CORE symmetry Y size {0.48 5.04}}}}

test lef-2.4 {macro statements and their lines} -body {
    dict remove [macro cells.lef FIRST] pins obs
} -result {name FIRST line 16 end 54 class CORE foreign FIRST origin {0.0 0.0} size {1.44 5.04} symmetry {X Y} site ugant_site}

test lef-2.5 {a RECT given from its upper corner is turned round} -body {
    pin [macro cells.lef FIRST] A
} -result {name A line 23 direction INPUT use SIGNAL shapes {{kind RECT layer Metal1 line 29 points {0.135 0.4 0.345 1.41}}}}

test lef-2.6 {a POLYGON keeps its points in order} -body {
    pin [macro cells.lef FIRST] X
} -result {name X line 32 direction {OUTPUT TRISTATE} use SIGNAL shapes {{kind POLYGON layer Metal1 line 37 points {1.095 2.37 1.305 2.37 1.305 3.8 1.095 3.8}}}}

test lef-2.7 {a power pin with a port CLASS, and the OBS shapes} -body {
    set macro [macro cells.lef FIRST]
    list [dict get [pin $macro VDD] use] [dict get [pin $macro VDD] shapes] [dict get $macro obs]
} -result {POWER {{kind RECT layer Metal1 line 47 points {0.0 4.82 1.44 5.26}}} {{kind RECT layer Metal1 line 52 points {0.6 0.4 0.8 1.0}}}}

test lef-2.8 {a macro without pins and a nonzero ORIGIN} -body {
    set macro [macro cells.lef LAST]
    list [dict get $macro class] [dict get $macro origin] [dict get $macro pins] [dict get [macro cells.lef MIDDLE] class]
} -result {CORE {0.1 -0.2} {} {CORE WELLTAP}}

# LEF that fails

test lef-3.1 {a garbled number in SIZE} -body {
    problem read_lef bad_size.lef
} -result {{LEF LEF} {bad_size.lef:59: non-numeric value "0.96O" in SIZE}}

test lef-3.2 {a garbled SIZE fails macro_size too} -body {
    problem macro_size bad_size.lef FIRST
} -result {{LEF LEF} {bad_size.lef:59: non-numeric value "0.96O" in SIZE}}

test lef-3.3 {an unterminated quote} -body {
    problem read_lef open_quote.lef
} -result {{LEF LEF} {open_quote.lef:18: unterminated quoted string}}

test lef-3.4 {an unclosed MACRO} -body {
    problem read_lef open_macro.lef
} -result {{LEF LEF} {open_macro.lef:16: unterminated MACRO FIRST, found MACRO at line 55}}

test lef-3.5 {an unclosed PIN} -body {
    problem read_lef open_pin.lef
} -result {{LEF LEF} {open_pin.lef:32: unterminated PIN X, found PIN at line 39}}

test lef-3.6 {an unclosed PORT} -body {
    problem read_lef open_port.lef
} -result {{LEF LEF} {open_port.lef:27: unterminated PORT of PIN A, found END A at line 30}}

test lef-3.7 {a missing END LIBRARY} -body {
    problem read_lef cut_off.lef
} -result {{LEF LEF} {cut_off.lef:66: no END LIBRARY, the file is cut off}}

test lef-3.8 {a statement without its semicolon} -body {
    problem read_lef no_semicolon.lef
} -result {{LEF LEF} {no_semicolon.lef:22: SITE statement has no closing ';'}}

test lef-3.9 {an unknown statement in the library} -body {
    problem read_lef unknown_library.lef
} -result {{LEF LEF} {unknown_library.lef:5: unknown statement LIBRARYNAME}}

test lef-3.10 {an unknown statement in UNITS} -body {
    problem read_lef unknown_units.lef
} -result {{LEF LEF} {unknown_units.lef:8: unknown statement LENGTH in UNITS}}

test lef-3.11 {an unknown statement in SITE} -body {
    problem read_lef unknown_site.lef
} -result {{LEF LEF} {unknown_site.lef:13: unknown statement WIDTH in SITE ugant_site}}

test lef-3.12 {an unknown statement in MACRO} -body {
    problem read_lef unknown_macro.lef
} -result {{LEF LEF} {unknown_macro.lef:58: unknown statement WEIGHT in MACRO MIDDLE}}

test lef-3.13 {an unknown statement in PIN} -body {
    problem read_lef unknown_pin.lef
} -result {{LEF LEF} {unknown_pin.lef:24: unknown statement DIRECTON in PIN A of MACRO FIRST}}

test lef-3.14 {a PATH in a PORT} -body {
    problem read_lef unknown_port.lef
} -result {{LEF LEF} {unknown_port.lef:29: unsupported statement PATH in PORT of PIN A}}

test lef-3.15 {a VIA in an OBS} -body {
    problem read_lef unknown_obs.lef
} -result {{LEF LEF} {unknown_obs.lef:52: unsupported statement VIA in OBS of MACRO FIRST}}

test lef-3.16 {a RECT with three numbers and one with five} -body {
    list [problem read_lef short_rect.lef] [problem read_lef long_rect.lef]
} -result {{{LEF LEF} {short_rect.lef:29: RECT needs exactly four numbers, found 3}} {{LEF LEF} {long_rect.lef:29: RECT needs exactly four numbers, found 5}}}

test lef-3.17 {a POLYGON with two points} -body {
    problem read_lef short_polygon.lef
} -result {{LEF LEF} {short_polygon.lef:37: POLYGON needs three or more x y pairs, found 4 numbers}}

test lef-3.18 {a MACRO without SIZE} -body {
    problem read_lef no_size.lef
} -result {{LEF LEF} {no_size.lef:56: MACRO MIDDLE has no SIZE}}

test lef-3.19 {two macros of one name} -body {
    problem read_lef duplicate.lef
} -result {{LEF LEF} {duplicate.lef:62: duplicate MACRO LAST}}

test lef-3.20 {a misspelt USE} -body {
    problem read_lef bad_use.lef
} -result {{LEF LEF} {bad_use.lef:25: USE must be one of SIGNAL, ANALOG, POWER, GROUND, CLOCK, not "SIGNL"}}

test lef-3.21 {a missing LEF} -body {
    problem read_lef nothing_here.lef
} -result {{LEF FILE} {nothing_here.lef: cannot read (no such file or directory)}}

test lef-3.22 {a missing LEF fails macro_size} -body {
    problem macro_size nothing_here.lef FIRST
} -result {{LEF FILE} {nothing_here.lef: cannot read (no such file or directory)}}

test lef-3.23 {a caller's error code} -body {
    list [problem read_lef open_pin.lef ACCESS] [problem read_lef nothing_here.lef ACCESS]
} -result {{{ACCESS LEF} {open_pin.lef:32: unterminated PIN X, found PIN at line 39}} {{ACCESS FILE} {nothing_here.lef: cannot read (no such file or directory)}}}

# DEF read back

test lef-4.1 {COMPONENTS with placement and orientation} -body {
    lmap component [dict get [::lef::read_def [case block.def]] components] {
        dict values $component
    }
} -result {{u_n FIRST 14 PLACED {480 5040} N} {u_fs FIRST 15 PLACED {480 10080} FS} {u_fn LAST 16 FIXED {1920 5040} FN} {u_s MIDDLE 17 PLACED {5760 10080} S} {u_free MIDDLE 19 UNPLACED {} {}}}

test lef-4.2 {units, die area, rows and tracks} -body {
    set design [::lef::read_def [case block.def]]
    list [dict get $design units] [dict get $design diearea] [dict get $design rows] [dict get $design tracks]
} -result {1000 {{0 0} {9600 20160}} {{name ROW_0 site ugant_site line 8 origin {480 5040} orient N columns 15 rows 1 step {480 0}} {name ROW_1 site ugant_site line 9 origin {480 10080} orient FS columns 15 rows 1 step {480 0}}} {{axis X start 240 count 20 step 480 layers Metal2 line 10} {axis Y start 0 count 48 step 420 layers {Metal1 Metal2} line 11}}}

# DEF that fails

test lef-5.1 {a garbled coordinate} -body {
    problem read_def garbled.def
} -result {{LEF DEF} {garbled.def:15: non-integer x coordinate "48O"}}

test lef-5.2 {an unterminated quote} -body {
    problem read_def open_quote.def
} -result {{LEF DEF} {open_quote.def:3: unterminated quoted string}}

test lef-5.3 {a missing END DESIGN} -body {
    problem read_def cut_off.def
} -result {{LEF DEF} {cut_off.def:30: no END DESIGN, the file is cut off}}

test lef-5.4 {a missing END COMPONENTS} -body {
    problem read_def open_components.def
} -result {{LEF DEF} {open_components.def:13: unterminated COMPONENTS section, found PINS at line 20}}

test lef-5.5 {an unknown statement in the design} -body {
    problem read_def unknown_statement.def
} -result {{LEF DEF} {unknown_statement.def:6: unknown statement DESIGNNAME}}

test lef-5.6 {an unknown component option} -body {
    problem read_def unknown_option.def
} -result {{LEF DEF} {unknown_option.def:16: unknown option + FIXD of component u_fn}}

test lef-5.7 {an unknown orientation} -body {
    problem read_def bad_orient.def
} -result {{LEF DEF} {bad_orient.def:15: unknown orientation "Q" of component u_fs}}

test lef-5.8 {a count one over and one under the components} -body {
    list [problem read_def over_count.def] [problem read_def under_count.def]
} -result {{{LEF DEF} {over_count.def:13: COMPONENTS 6 lists 5 components}} {{LEF DEF} {under_count.def:13: COMPONENTS 4 lists 5 components}}}

test lef-5.9 {two components of one name} -body {
    problem read_def duplicate_component.def
} -result {{LEF DEF} {duplicate_component.def:15: duplicate component u_n}}

test lef-5.10 {no UNITS} -body {
    problem read_def no_units.def
} -result {{LEF DEF} {no_units.def:30: END DESIGN reached without UNITS DISTANCE MICRONS}}

test lef-5.11 {a missing DEF} -body {
    problem read_def nothing_here.def
} -result {{LEF FILE} {nothing_here.def: cannot read (no such file or directory)}}

test lef-5.12 {a caller's error code} -body {
    list [problem read_def garbled.def BLOCK] [problem read_def nothing_here.def BLOCK]
} -result {{{BLOCK DEF} {garbled.def:15: non-integer x coordinate "48O"}} {{BLOCK FILE} {nothing_here.def: cannot read (no such file or directory)}}}

cleanupTests
