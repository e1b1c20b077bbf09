# Central block tests in Icarus

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases block]
set build [file join $root build central icarus]
set testbench [file join $cases central_tb.v]

# Compile the cell models, one netlist and the testbench, run it and return its verdict line
proc simulate {name netlist} {
    file mkdir $::build
    set program [file join $::build $name.vvp]
    set models [lsort [glob -directory [file join $::root verilog] *.v]]
    puts "block: compiling $name with [llength $models] cell models"
    if {[catch {exec iverilog -gspecify -o $program {*}$models $netlist $::testbench 2>@1} output]} {
        error "block: iverilog failed: [string trim $output]"
    }
    puts "block: running $name"
    set output [exec vvp -n $program 2>@1]
    set verdicts [regexp -all -inline -line {^central_tb: (?:PASS|FAIL).*$} $output]
    foreach line [regexp -all -inline -line {^central_tb: .*$} $output] {
        puts $line
    }
    if {[llength $verdicts] != 1} {
        error "block: $name gave [llength $verdicts] verdict lines"
    }
    return [lindex $verdicts 0]
}

test central-icarus {the central block matches the carry reference on every vector} -body {
    simulate central [file join $root blocks central central.v]
} -result {central_tb: PASS, 1024 vectors, 4096 checks}

test central-icarus-swapped {swapped generate and propagate pins of bit 1 fail} -body {
    simulate central_swapped [file join $cases central_swapped.v]
} -match glob -result {central_tb: FAIL, * errors in 4096 checks of 4096}

test central-icarus-early {bit 3 inputs two cycles early fail} -body {
    simulate central_early [file join $cases central_early.v]
} -match glob -result {central_tb: FAIL, * errors in 4096 checks of 4096}

test central-icarus-missing {a missing netlist fails to compile} -body {
    simulate central_missing [file join $cases none.v]
} -returnCodes error -match glob -result {block: iverilog failed: *none.v*}

cleanupTests
