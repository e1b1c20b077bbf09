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
    if {[catch {exec env {*}$assignments openroad -exit -no_init -threads 1 $script 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status ne "CHILDSTATUS"} {
            return [list crashed "" $output]
        }
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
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
# destructor of its RC model, so the exit may be a crash. The flow must still
# have said FLOW FAIL and written no block.
test flow-rules-garbled {a rules file that OpenRCX cannot read fails and writes no block} -body {
    set out [makeDirectory flow_rules_garbled]
    lassign [flow_run $out BLOCK_RC_RULES [case garbled.rules]] code last output
    list [expr {$code in {1 crashed}}] [regexp -line {^FLOW FAIL$} $output] \
        [regexp -line {^flow: error: extraction stopped: } $output] \
        [file exists [file join $out central.spef]] [file exists [file join $out central.def]]
} -result {1 1 1 0 0}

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
