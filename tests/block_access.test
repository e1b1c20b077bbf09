# Block Metal2 access check tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts block_access.tcl]
set cases [file join $here cases block_access]
set cells [file join $cases cells.lef]
source $script

# Helpers

proc case {name} {
    return [file join $::cases $name.def]
}

proc placed {name instance} {
    foreach item [::block_access::check $::cells [case $name]] {
        if {[dict get $item name] eq $instance} {
            return [lmap pin [dict get $item pins] {
                list [dict get $pin name] [dict get $pin points] [dict get $pin pass]
            }]
        }
    }
    return "no instance $instance"
}

proc problem {name} {
    try {
        ::block_access::check $::cells [case $name]
    } trap BLOCK {message} {
        return [file tail $message]
    } trap ACCESS {message} {
        return [file tail $message]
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

proc verdict {name} {
    lassign [run_check $::cells [case $name]] status lines
    return [list $status [lindex $lines end-1] [lindex $lines end]]
}

# Placement and tracks

test block_access-1.1 {a point in each row flip} -body {
    lmap orient {N FS FN S} {::block_access::place {240 840} {1440 5040} {960 10080} $orient}
} -result {{1200 10920} {1200 14280} {2160 10920} {2160 14280}}

test block_access-1.2 {a rotated cell is refused} -body {
    ::block_access::place {240 840} {1440 5040} {960 10080} W
} -returnCodes error -result {rotated orientation W, row cells are never rotated}

test block_access-1.3 {first, last and one past the last track} -body {
    lmap value {240 2160 2640 0 2400} {::block_access::on_track $value {{240 5 480}}}
} -result {1 1 0 0 0}

test block_access-1.4 {a point on the second of two patterns} -body {
    lmap value {2640 3120 3600 2880} {::block_access::on_track $value {{240 6 480} {3120 14 480}}}
} -result {1 1 1 0}

# Blocks that pass

test block_access-2.1 {good block passes} -body {
    verdict good
} -result {0 {block_access: 3 components, 2 signal pins, 5 points, 0 off track, 0 failed} {BLOCK ACCESS PASS}}

test block_access-2.2 {good block points in die coordinates} -body {
    placed good u1
} -result {{A {{1200 5880} {1200 6300}} 1} {X {{2160 7560} {2160 7980} {2160 8400}} 1}}

test block_access-2.3 {flipped south in a flipped row} -body {
    placed flipped u_fs
} -result {{A {{1200 14280} {1200 13860}} 1} {X {{2160 12600} {2160 12180} {2160 11760}} 1}}

test block_access-2.4 {flipped north} -body {
    placed flipped u_fn
} -result {{A {{4080 5880} {4080 6300}} 1} {X {{3120 7560} {3120 7980} {3120 8400}} 1}}

test block_access-2.5 {turned south} -body {
    placed flipped u_s
} -result {{A {{6000 14280} {6000 13860}} 1} {X {{5040 12600} {5040 12180} {5040 11760}} 1}}

test block_access-2.6 {every flip passes} -body {
    verdict flipped
} -result {0 {block_access: 4 components, 8 signal pins, 20 points, 0 off track, 0 failed} {BLOCK ACCESS PASS}}

test block_access-2.7 {2000 units a micron} -body {
    list [placed units2000 u1] [lindex [verdict units2000] end]
} -result {{{A {{1200 5880} {1200 6300}} 1} {X {{2160 7560} {2160 7980} {2160 8400}} 1}} {BLOCK ACCESS PASS}}

test block_access-2.8 {tracks ending exactly on the last pin pass} -body {
    lindex [verdict last_track] end
} -result {BLOCK ACCESS PASS}

# Blocks that fail

test block_access-3.1 {Metal2 tracks at offset 0 put every pin half a pitch off} -body {
    lassign [run_check $::cells [case offset0]] status lines
    list $status [lindex $lines 2] [lindex $lines end-1] [lindex $lines end]
} -result {1 {block_access: u1/A point (1.200, 5.880) off the Metal2 tracks FAIL} {block_access: 3 components, 2 signal pins, 5 points, 5 off track, 2 failed} {BLOCK ACCESS FAIL}}

test block_access-3.2 {tracks ending one pitch before the pin fail} -body {
    lassign [run_check $::cells [case short_tracks]] status lines
    list $status [lindex $lines 2] [lindex $lines end]
} -result {1 {block_access: u1/X point (2.160, 7.560) off the Metal2 tracks FAIL} {BLOCK ACCESS FAIL}}

test block_access-3.3 {a cell off the Metal1 tracks fails} -body {
    lassign [run_check $::cells [case rows_off]] status lines
    list $status [lindex $lines 2] [lindex $lines end]
} -result {1 {block_access: u1/A point (1.200, 6.090) off the Metal1 tracks FAIL} {BLOCK ACCESS FAIL}}

test block_access-3.4 {a pin with one point fails} -body {
    lassign [run_check $::cells [case one_point]] status lines
    list $status [lindex $lines 2] [lindex $lines end]
} -result {1 {block_access: u1/A 1 point on track FAIL (minimum 2)} {BLOCK ACCESS FAIL}}

test block_access-3.5 {the same pin passes at a minimum of one} -body {
    lassign [run_check -minimum 1 $::cells [case one_point]] status lines
    list $status [lindex $lines end]
} -result {0 {BLOCK ACCESS PASS}}

test block_access-3.6 {a block without signal pins fails} -body {
    verdict fill_only
} -result {1 {block_access: error: no signal pins in the block} {BLOCK ACCESS FAIL}}

# Inputs that cannot be checked

test block_access-4.1 {missing Metal2 TRACKS line} -body {
    problem no_tracks
} -result {no_tracks.def: no TRACKS X for Metal2}

test block_access-4.2 {missing Metal2 TRACKS line fails on the command line} -body {
    verdict no_tracks
} -result {1 {block_access: error: */no_tracks.def: no TRACKS X for Metal2} {BLOCK ACCESS FAIL}} -match glob

test block_access-4.3 {component whose master the LEF lacks} -body {
    problem no_master
} -result {no_master.def:18: component u1 is a MISSING, which the LEF does not hold}

test block_access-4.4 {no COMPONENTS section} -body {
    problem no_components
} -result {no_components.def: no COMPONENTS}

test block_access-4.5 {COMPONENTS count that disagrees} -body {
    problem miscount
} -result {miscount.def:16: COMPONENTS 4 lists 3 components}

test block_access-4.6 {unplaced component} -body {
    problem unplaced
} -result {unplaced.def:18: component u1 is not placed}

test block_access-4.7 {rotated component} -body {
    problem rotated
} -result {rotated.def:18: component u1: rotated orientation E, row cells are never rotated}

test block_access-4.8 {garbled coordinate} -body {
    problem garbled
} -result {garbled.def:18: non-integer x coordinate "96O"}

test block_access-4.8a {unterminated quoted string} -body {
    problem open_quote
} -result {open_quote.def:3: unterminated quoted string}

test block_access-4.9 {DEF cut off before END DESIGN} -body {
    verdict cut_off
} -result {1 {block_access: error: */cut_off.def:27: unterminated NETS section, reached end of file} {BLOCK ACCESS FAIL}} -match glob

test block_access-4.10 {missing DEF} -body {
    verdict nothing_here
} -result {1 {block_access: error: */nothing_here.def: cannot read (no such file or directory)} {BLOCK ACCESS FAIL}} -match glob

test block_access-4.11 {missing LEF} -body {
    lassign [run_check [file join $::cases nothing_here.lef] [case good]] status lines
    list $status [lindex $lines end]
} -result {1 {BLOCK ACCESS FAIL}}

test block_access-4.12 {one file only} -body {
    lassign [run_check $::cells] status lines
    list $status [lindex $lines 0] [lindex $lines end]
} -result {2 {block_access: error: expected a LEF and a DEF} {BLOCK ACCESS FAIL}}

test block_access-4.13 {a minimum of zero is refused} -body {
    lassign [run_check -minimum 0 $::cells [case good]] status lines
    list $status [lindex $lines 0]
} -result {2 {block_access: error: -minimum needs a whole number of at least 1, not "0"}}

cleanupTests
