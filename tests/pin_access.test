# Router pin access reader tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts pin_access.tcl]
set cases [file join $here cases pin_access]
source $script

# Helpers

proc case {name} {
    return [file join $::cases $name.out]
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
    lassign [run_check [case $name]] status lines
    return [list $status [lindex $lines end-1] [lindex $lines end]]
}

proc problems_of {name} {
    ::pin_access::problems [::pin_access::read_report [case $name]]
}

# Reports that pass

test pin_access-1.1 {a finished run without pin access failures passes} -body {
    verdict none
} -result {0 {pin_access: 31 pins accessed, 0 pin access failures, 0 routing violations at the end} {PIN ACCESS PASS}}

test pin_access-1.2 {counters and milestones of the finished run} -body {
    set report [::pin_access::read_report [case none]]
    list [dict get $report counts] [dict get $report seen] [dict get $report pins] [dict get $report violations]
} -result {{stdCellPinNoAp 0 macroNoAp 0} {start 75 access 91 routing 184} 31 0}

# Reports of failures

test pin_access-2.1 {no access point stops the router} -body {
    lassign [run_check [case no_access]] status lines
    list $status [lrange $lines 1 2] [lindex $lines end]
} -result {1 {{pin_access: line 76: [ERROR DRT-0073] No access point for ck0/A (CKINV2). FAIL} {pin_access: line 77: [ERROR DRT-0073] No access point for ck1/A (CKINV2). FAIL}} {PIN ACCESS FAIL}}

test pin_access-2.2 {an unsatisfactory pin in a finished run fails} -body {
    lassign [run_check [case unsatisfactory]] status lines
    list $status [lindex $lines 1] [lindex $lines end]
} -result {1 {pin_access: line 91: [WARNING DRT-0088] Exhaustive access point generation for q0/A (ANTN_BUF) is unsatisfactory. FAIL} {PIN ACCESS FAIL}}

test pin_access-2.3 {one cell pin without an access point fails} -body {
    problems_of one_pin_no_access
} -result {{#stdCellPinNoAp = 1}}

test pin_access-2.4 {macro pins without access points fail} -body {
    problems_of macro_no_access
} -result {{#macroNoAp = 2}}

test pin_access-2.5 {the failing counter on the command line} -body {
    verdict one_pin_no_access
} -result {1 {pin_access: 31 pins accessed, 0 pin access failures, 0 routing violations at the end} {PIN ACCESS FAIL}}

# Reports that are missing or cut off

test pin_access-3.1 {a report cut off before the end of routing fails} -body {
    problems_of cut_off
} -result {{no "Complete detail routing." line, so the report is missing or cut off}}

test pin_access-3.2 {a report without the pin access step fails} -body {
    problems_of no_pin_access
} -result {{no "Start pin access." line, so the report is missing or cut off} {no "Complete pin access." line, so the report is missing or cut off} {no #stdCellPinNoAp count in the pin access summary} {no #macroNoAp count in the pin access summary}}

test pin_access-3.3 {the stopped router also lacks its summary} -body {
    problems_of no_access
} -result {{no "Complete pin access." line, so the report is missing or cut off} {no "Complete detail routing." line, so the report is missing or cut off} {no #stdCellPinNoAp count in the pin access summary} {no #macroNoAp count in the pin access summary}}

test pin_access-3.4 {a missing report fails} -body {
    verdict nothing_here
} -match glob -result {1 {pin_access: error: */nothing_here.out: cannot read (no such file or directory)} {PIN ACCESS FAIL}}

test pin_access-3.5 {an empty report fails} -body {
    verdict empty
} -match glob -result {1 {pin_access: error: */empty.out: empty} {PIN ACCESS FAIL}}

test pin_access-3.6 {a counter without a number fails} -body {
    verdict garbled_count
} -match glob -result {1 {pin_access: error: */garbled_count.out:84: #stdCellPinNoAp has no count ("x")} {PIN ACCESS FAIL}}

test pin_access-3.7 {no report given} -body {
    lassign [run_check] status lines
    list $status [lindex $lines 0] [lindex $lines end]
} -result {2 {pin_access: error: expected one report} {PIN ACCESS FAIL}}

cleanupTests
