# CI budget tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases steps]
source [file join $root scripts steps.tcl]

# Budget file
test budget-read "minutes become seconds, margin included" -body {
    ::steps::read_budget [file join $cases good.budget]
} -result {views 180 signoff 1680 margin 420}

test budget-missing "a missing budget file fails" -body {
    ::steps::read_budget [file join $cases none.budget]
} -returnCodes error -match glob -result "budget: cannot read *none.budget"

test budget-garbled "a line without minutes fails with its number" -body {
    ::steps::read_budget [file join $cases garbled.budget]
} -returnCodes error -match glob -result "*line 3: expected LINE MINUTES WHAT"

test budget-twice "a line named twice fails" -body {
    ::steps::read_budget [file join $cases twice.budget]
} -returnCodes error -match glob -result "*views given twice"

test budget-empty "a budget with no line fails" -body {
    ::steps::read_budget [file join $cases empty.budget]
} -returnCodes error -match glob -result "*holds no line"

# Pending list
test pending-read "keys are read" -body {
    ::steps::read_pending [file join $cases good.pending]
} -result {central:routed library:budget:signoff}

test pending-garbled "a row without a reason fails" -body {
    ::steps::read_pending [file join $cases garbled.pending]
} -returnCodes error -match glob -result "*line 3: expected KEY REASON"

test pending-missing "a missing pending list fails" -body {
    ::steps::read_pending [file join $cases none.pending]
} -returnCodes error -match glob -result "pending: cannot read *"

# Open rows of one check
test open-rows-check "each check holds the items of its own library rows" -body {
    set path [file join $cases checks.pending]
    list [::steps::open_rows $path resim] [::steps::open_rows $path constraints] [::steps::open_rows $path phase]
} -result {ANTN_AO21/ss_cold/rise_transition/0.6408/0.0156 ANTP_XOR2/tt/A/setup/fall/mid {}}

test open-rows-missing "a missing pending list fails" -body {
    ::steps::open_rows [file join $cases none.pending] resim
} -returnCodes error -match glob -result "pending: cannot read *"

test listed-failing "a listed failing row is open and passes the check" -body {
    ::steps::listed "row FAIL" A/B {A/B C/D}
} -result {{row FAIL, OPEN in the pending list (A/B)} 1}

test listed-passing "a listed passing row is stale and fails the check" -body {
    ::steps::listed "row PASS" C/D {A/B C/D}
} -result {{row PASS, but listed as open in the pending list (C/D)} 0}

test listed-unlisted "an unlisted row keeps its verdict" -body {
    list [::steps::listed "row FAIL" A/B {}] [::steps::listed "row PASS" A/B {}]
} -result {{{row FAIL} 0} {{row PASS} 1}}

# Judging the lines
set budget {views 180 signoff 1680 margin 420}

test judge-at-line "a step exactly at its line is within" -body {
    ::steps::judge $budget {views 180} {}
} -result {{views 180 180 within}}

test judge-past-line "one second past the line is over" -body {
    ::steps::judge $budget {views 181} {}
} -result {{views 181 180 over}}

test judge-pending "a step over its line with a pending row is pending" -body {
    ::steps::judge $budget {signoff 1700} {library:budget:signoff}
} -result {{signoff 1700 1680 pending}}

test judge-other-row "a pending row of another line does not count" -body {
    ::steps::judge $budget {views 200} {library:budget:signoff}
} -result {{views 200 180 over}}

test judge-unknown "a step on no budget line fails" -body {
    ::steps::judge $budget {blocks 10} {}
} -returnCodes error -result "budget: no line named blocks"

# Report
test report-within "lines within budget pass" -body {
    ::steps::report {{views 100 180 within} {signoff 900 1680 within}} 3600
} -output "*" -match glob -result 0

test report-over "a line over budget fails the report" -body {
    ::steps::report {{views 100 180 within} {signoff 1700 1680 over}} 3600
} -output "*signoff is over its line*" -match glob -result 1

test report-over-first "the failing line may come first" -body {
    ::steps::report {{signoff 1700 1680 over} {views 100 180 within}} 3600
} -output "*signoff is over its line*" -match glob -result 1

test report-total "a total past the whole budget fails" -body {
    ::steps::report {{views 100 180 pending} {signoff 3501 1680 pending}} 3600
} -output "*whole run is over 60 minutes*" -match glob -result 1

cleanupTests
