# Block flow extraction tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set flow [file join $root scripts block flow.tcl]
set cases [file join $here cases flow]
set rules [file join $::env(FLOW_HOME) platforms ihp-sg13g2 rcx_patterns.rules]

# Helpers

proc case {name} {
    return [file join $::cases $name]
}

# Run openroad on a script with extra environment and return {exit_code last_line output}
proc openroad_run {script settings} {
    set assignments [lmap {name value} $settings {string cat $name = $value}]
    set code 0
    # Kill a run that hangs, as OpenROAD can on its way out after a failure, so that it reads as a crash
    if {[catch {exec timeout -s KILL 60 env {*}$assignments openroad -exit -no_init -threads 1 $script 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status ne "CHILDSTATUS"} {
            return [list crashed "" $output]
        }
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
        # timeout gives 128 and the signal for a run that a signal ended
        if {$code >= 128} {
            return [list crashed "" $output]
        }
    }
    puts [join [regexp -all -inline -line {^(?:flow:|FLOW|before:|after:).*$} $output] \n]
    set last [lindex [split [string trimright $output \n] \n] end]
    return [list $code $last $output]
}

# Run the flow on the central block with the committed library LEF
proc flow_run {out args} {
    return [openroad_run $::flow [list BLOCK_OUT $out BLOCK_LEF [file join $::root lef ugant.lef] {*}$args]]
}

# Extraction in the flow

set good_out [makeDirectory flow_good]
set good_run [flow_run $good_out]

test flow-extracted {the routed block is extracted and its SPEF written} -body {
    lassign $good_run code last output
    list $code $last [regexp -line {^flow: parasitics on all \d+ routed nets$} $output] \
        [expr {[file size [file join $good_out central.spef]] > 0}]
} -result {0 {FLOW PASS} 1 1}

test flow-rules-missing {a missing rules file fails before placement} -body {
    set out [makeDirectory flow_rules_missing]
    lassign [flow_run $out BLOCK_RC_RULES [case none.rules]] code last output
    list $code $last [regexp -line {^flow: error: cannot read .*none\.rules$} $output]
} -result {1 {FLOW FAIL} 1}

# OpenROAD crashes on exit after it fails to read a rules file, in the
# destructor of its RC model. Where the heap falls so that its crash handler
# deadlocks, it hangs until the harness kills it. Either way the exit may be
# a crash. The flow must still have said FLOW FAIL and
# written no block.
test flow-rules-garbled {a rules file that OpenRCX cannot read fails and writes no block} -body {
    set out [makeDirectory flow_rules_garbled]
    lassign [flow_run $out BLOCK_RC_RULES [case garbled.rules]] code last output
    list [expr {$code in {1 crashed}}] [regexp -line {^FLOW FAIL$} $output] \
        [regexp -line {^flow: error: extraction stopped: } $output] \
        [file exists [file join $out central.spef]] [file exists [file join $out central.def]]
} -result {1 1 1 0 0}

# Fillers and the gap placement

test flow-filler-default {the flow fills every gap with FILL unless told otherwise} -body {
    lassign $good_run code last output
    list [regexp -line {^flow: .*, filler FILL$} $output] \
        [regexp -line {^flow: gaps after filling \(sites x count\): none$} $output] \
        [regexp -line {^flow: every gap filled with FILL$} $output]
} -result {1 1 1}

# Read the sizes of one histogram line of the flow
proc histogram_sizes {output when} {
    if {![regexp -line "^flow: gaps $when filling \\(sites x count\\): (.*)\$" $output -> text]} {
        error "no histogram $when filling"
    }
    if {$text eq "none"} {
        return {}
    }
    return [lmap {- size} [regexp -all -inline {(\d+) x \d+} $text] {set size}]
}

set gaps_out [makeDirectory flow_gaps]
set gaps_run [flow_run $gaps_out BLOCK_GAPS {1 2 3} BLOCK_NAME gaps]

test flow-gaps {gaps of one, two and three sites are opened, then filled with FILL and routed} -body {
    lassign $gaps_run code last output
    set before [histogram_sizes $output before]
    list $code $last [expr {1 in $before}] [expr {2 in $before}] [expr {3 in $before}] \
        [histogram_sizes $output after] [file exists [file join $gaps_out gaps.def]]
} -result {0 {FLOW PASS} 1 1 1 {} 1}

test flow-gaps-garbled {a gap list that is not sizes in sites fails} -body {
    set out [makeDirectory flow_gaps_garbled]
    lassign [flow_run $out BLOCK_GAPS {1 two 3}] code last output
    list $code $last [regexp -line {^flow: error: BLOCK_GAPS holds 'two', which is not a gap size in sites$} $output]
} -result {1 {FLOW FAIL} 1}

test flow-gaps-too-wide {a gap wider than a row fails} -body {
    set out [makeDirectory flow_gaps_wide]
    lassign [flow_run $out BLOCK_GAPS 70] code last output
    list $code $last [regexp -line {^flow: error: the gaps do not fit in ROW_0$} $output]
} -result {1 {FLOW FAIL} 1}

test flow-filler-missing {a filler that is not in the library LEF fails before placement} -body {
    set out [makeDirectory flow_filler_missing]
    lassign [flow_run $out BLOCK_FILLER NOFILL] code last output
    list $code $last [regexp -line {^flow: error: the filler NOFILL is not a cell on ugant_site in .*ugant\.lef$} $output] \
        [regexp -line {^flow: gaps before} $output]
} -result {1 {FLOW FAIL} 1 0}

test flow-filler-too-wide {a filler wider than the gaps stops filling and writes no block} -body {
    set out [makeDirectory flow_filler_wide]
    lassign [flow_run $out BLOCK_FILLER ANTP_AO21] code last output
    list $code $last [regexp -line {^flow: error: filling with ANTP_AO21 stopped: } $output] \
        [file exists [file join $out central.def]]
} -result {1 {FLOW FAIL} 1 0}

# Nets without parasitics

test unextracted-routed {routed nets read from a DEF have no parasitics until extracted} -body {
    lassign [openroad_run [case unextracted.tcl] [list FLOW_TEST_ROOT $root \
        FLOW_TEST_DEF [file join $good_out central.def] FLOW_TEST_RULES $rules]] code last output
    regexp -line {^before: (\d+) routed, (\d+) without parasitics$} $output -> before_routed before_missing
    regexp -line {^after: (\d+) routed, (\d+) without parasitics$} $output -> after_routed after_missing
    list $code [expr {$before_routed > 0}] [expr {$before_missing == $before_routed}] \
        [expr {$after_routed == $before_routed}] $after_missing
} -result {0 1 1 1 0}

cleanupTests
