# Metal2 access-point check tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts access.tcl]
set cases [file join $here cases access]
source $script

# Helpers

proc case {name} {
    return [file join $::cases $name.lef]
}

proc counts {name} {
    set result {}
    foreach macro [::access::check_file [case $name]] {
        foreach pin [dict get $macro pins] {
            set label [dict get $macro name]/[dict get $pin name]
            if {[dict get $pin use] in {POWER GROUND}} {
                lappend result $label [string tolower [dict get $pin use]]
            } else {
                lappend result $label [llength [dict get $pin points]]
            }
        }
    }
    return $result
}

proc points_of {name} {
    set macro [lindex [::access::check_file [case $name]] 0]
    return [dict get [lindex [dict get $macro pins] 0] points]
}

proc problem {path} {
    try {
        ::access::check_file $path
    } trap ACCESS {message} {
        return $message
    }
    return "no error"
}

# Run the command line and return its exit status and output lines
proc run_check {args} {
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

proc verdict {args} {
    lassign [run_check {*}$args] status lines
    return [list $status [lindex $lines end]]
}

# Numbers and grid

test access-1.1 {coordinates become whole nanometres} -body {
    lmap value {0.209 -0.220 5.040 010 1.5e-3} {::access::nm $value}
} -result {209 -220 5040 10000 2}

test access-1.2 {a coordinate with a letter is refused} -body {
    ::access::nm 0.6O0
} -returnCodes error -result {non-numeric value "0.6O0"}

test access-1.3 {Metal2 tracks in a 1.92 um cell} -body {
    ::access::tracks 240 480 0 1920
} -result {240 720 1200 1680}

test access-1.4 {Metal1 tracks in a 5.04 um cell} -body {
    ::access::tracks 0 420 0 5040
} -result {0 420 840 1260 1680 2100 2520 2940 3360 3780 4200 4620 5040}

test access-1.5 {tracks start at the first one inside the range} -body {
    ::access::tracks 240 480 300 1300
} -result {720 1200}

test access-1.6 {a box straddling two touching rectangles is covered} -body {
    list \
        [::access::covered {{95 735 240 945} {240 735 385 945}} {95 735 385 945}] \
        [::access::covered {{95 735 240 945}} {95 735 385 945}] \
        [::access::covered {{95 735 240 945} {241 735 385 945}} {95 735 385 945}]
} -result {1 0 0}

test access-1.7 {overlapping rectangles with a notch leave the box uncovered} -body {
    ::access::covered {{0 0 100 60} {0 50 60 100}} {0 0 100 100}
} -result 0

# Counting

test access-2.1 {strip exactly one via wide holds two points} -body {
    points_of strip_exact
} -result {{720 840} {720 1260}}

test access-2.2 {strip 1 nm narrower holds none} -body {
    counts strip_narrow
} -result {STRIP/A 0}

test access-2.3 {both orientations fit but each point counts once} -body {
    points_of two_points
} -result {{240 840} {240 1260}}

test access-2.4 {pin with exactly one point} -body {
    points_of one_point
} -result {{240 840}}

test access-2.5 {horizontal bar on a Metal1 track holds two points} -body {
    points_of bar
} -result {{240 2520} {720 2520}}

test access-2.6 {bar shifted 0.24 um in x still holds two points} -body {
    points_of bar_shift_x
} -result {{720 2520} {1200 2520}}

test access-2.7 {bar shifted 0.21 um in y holds none} -body {
    counts bar_shift_y
} -result {BAR/A 0}

test access-2.8 {touching rectangles hold a point only together} -body {
    set rects {{95 735 240 945} {240 735 385 945}}
    list \
        [::access::points $rects {0 0 1920 5040}] \
        [::access::points [lrange $rects 0 0] {0 0 1920 5040}] \
        [::access::points [lrange $rects 1 1] {0 0 1920 5040}] \
        [counts touching]
} -result {{{240 840}} {} {} {JOINED/A 1}}

test access-2.9 {power and ground pins are skipped and other layers ignored} -body {
    counts power
} -result {RAILS/A 2 RAILS/VDD power RAILS/VSS ground}

test access-2.10 {tap cell has only skipped pins} -body {
    counts tap
} -result {WELLTAP/VDD power WELLTAP/VSS ground}

test access-2.11 {nonzero ORIGIN moves the pin onto the track} -body {
    points_of origin
} -result {{240 840} {240 1260}}

test access-2.12 {merged library with header blocks and a two-port pin} -body {
    counts library
} -result {INVA/A 5 INVA/Y 5 INVA/VDD power INVA/VSS ground SPLIT/Z 2 SPLIT/VDD power SPLIT/VSS ground TAPA/VDD power TAPA/VSS ground}

test access-2.13 {a wider Metal2 pitch removes the second bar point} -body {
    set rules [::access::rules {m2pitch 960}]
    ::access::points {{95 2415 1275 2625}} {0 0 1920 5040} $rules
} -result {{240 2520}}

test access-2.14 {an odd cut size stays in whole numbers} -body {
    list \
        [::access::points {{135 695 345 985}} {0 0 1920 5040} {cut 189}] \
        [::access::points {{136 695 345 985}} {0 0 1920 5040} {cut 191}]
} -result {{{240 840}} {}}

# Parse problems

test access-3.1 {missing LEF} -body {
    problem [case missing]
} -match glob -result {*/missing.lef: cannot read (no such file or directory)}

test access-3.2 {RECT with three numbers} -body {
    problem [case short_rect]
} -match glob -result {*/short_rect.lef:18: RECT needs exactly four numbers, found 3}

test access-3.3 {non-numeric coordinate} -body {
    problem [case bad_number]
} -match glob -result {*/bad_number.lef:18: non-numeric value "0.6O0" in RECT}

test access-3.4 {unterminated MACRO} -body {
    problem [case open_macro]
} -match glob -result {*/open_macro.lef:6: unterminated MACRO PAIR, found END LIBRARY at line 21}

test access-3.5 {unterminated PIN} -body {
    problem [case open_pin]
} -match glob -result {*/open_pin.lef:13: unterminated PIN A, found END PAIR at line 20}

test access-3.6 {POLYGON inside a PORT} -body {
    problem [case polygon]
} -match glob -result {*/polygon.lef:18: POLYGON in PORT of PIN A, the access check takes rectangles only}

test access-3.7 {file without pins} -body {
    problem [case no_pins]
} -match glob -result {*/no_pins.lef: no pins}

test access-3.8 {file without MACRO} -body {
    problem [case no_macro]
} -match glob -result {*/no_macro.lef: no MACRO}

# Command line

test access-4.1 {passing pins} -body {
    run_check [case strip_exact] [case two_points] [case bar] [case bar_shift_x]
} -result {0 {{access: reading */strip_exact.lef} {access: STRIP/A 2 points}*{access: 4 files, 4 macros, 4 signal pins, 0 failed, 0 skipped, 0 errors} {ACCESS PASS}}} -match glob

test access-4.2 {strip 1 nm narrower fails} -body {
    lassign [run_check [case strip_narrow]] status lines
    list $status [lindex $lines 1] [lindex $lines end]
} -result {1 {access: STRIP/A 0 points FAIL (minimum 2)} {ACCESS FAIL}}

test access-4.3 {one point fails} -body {
    lassign [run_check [case one_point]] status lines
    list $status [lindex $lines 1] [lindex $lines end]
} -result {1 {access: SINGLE/A 1 point FAIL (minimum 2)} {ACCESS FAIL}}

test access-4.4 {bar shifted in y fails} -body {
    verdict [case bar_shift_y]
} -result {1 {ACCESS FAIL}}

test access-4.5 {touching rectangles give one point and fail} -body {
    lassign [run_check [case touching]] status lines
    list $status [lindex $lines 1] [lindex $lines end]
} -result {1 {access: JOINED/A 1 point FAIL (minimum 2)} {ACCESS FAIL}}

test access-4.6 {power pins are reported as skipped} -body {
    lassign [run_check [case power]] status lines
    list $status [lrange $lines 1 3] [lindex $lines end]
} -result {0 {{access: RAILS/A 2 points} {access: RAILS/VDD skipped (power)} {access: RAILS/VSS skipped (ground)}} {ACCESS PASS}}

test access-4.7 {tap cell passes with no signal pins} -body {
    lassign [run_check [case tap]] status lines
    list $status [lindex $lines 3] [lindex $lines end]
} -result {0 {access: WELLTAP no signal pins} {ACCESS PASS}}

test access-4.8 {nonzero ORIGIN passes} -body {
    verdict [case origin]
} -result {0 {ACCESS PASS}}

test access-4.9 {merged library passes} -body {
    verdict [case library]
} -result {0 {ACCESS PASS}}

test access-4.10 {one failing file fails the run} -body {
    verdict [case two_points] [case one_point]
} -result {1 {ACCESS FAIL}}

test access-4.11 {missing LEF fails after the good files} -body {
    lassign [run_check [case two_points] [case missing]] status lines
    list $status [lindex $lines end-2] [lindex $lines end]
} -match glob -result {1 {access: error: */missing.lef: cannot read (no such file or directory)} {ACCESS FAIL}}

test access-4.12 {garbled LEF fails with its line} -body {
    lassign [run_check [case short_rect]] status lines
    list $status [lindex $lines 1] [lindex $lines end]
} -match glob -result {1 {access: error: */short_rect.lef:18: RECT needs exactly four numbers, found 3} {ACCESS FAIL}}

test access-4.13 {non-numeric coordinate fails} -body {
    verdict [case bad_number]
} -result {1 {ACCESS FAIL}}

test access-4.14 {unterminated MACRO fails} -body {
    verdict [case open_macro]
} -result {1 {ACCESS FAIL}}

test access-4.15 {file without pins fails} -body {
    lassign [run_check [case no_pins]] status lines
    list $status [lindex $lines 1] [lindex $lines end]
} -match glob -result {1 {access: error: */no_pins.lef: no pins} {ACCESS FAIL}}

test access-4.16 {no file given} -body {
    lassign [run_check] status lines
    list $status [lindex $lines 0] [lindex $lines end]
} -result {2 {access: error: no LEF file given} {ACCESS FAIL}}

test access-4.17 {unknown option} -body {
    lassign [run_check -m3pitch 0.48 [case bar]] status lines
    list $status [lindex $lines 0] [lindex $lines end]
} -result {2 {access: error: unknown option -m3pitch} {ACCESS FAIL}}

test access-4.18 {Metal2 offset from the command line} -body {
    lassign [run_check -m2offset 0.72 [case strip_exact] [case bar]] status lines
    list $status [lindex $lines 1] [lindex $lines 3] [lindex $lines end]
} -result {1 {access: STRIP/A 2 points} {access: BAR/A 1 point FAIL (minimum 2)} {ACCESS FAIL}}

test access-4.19 {a zero pitch is refused} -body {
    lassign [run_check -m1pitch 0 [case bar]] status lines
    list $status [lindex $lines 0]
} -result {2 {access: error: -m1pitch must be positive}}

cleanupTests
