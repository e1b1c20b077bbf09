# Clock bench tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases clock_bench]

# Deck reader

namespace eval ::clockbench {}

# Split a deck after its title into the frame and its named sections. The frame
# keeps only the lines that ngspice reads, so comments and blank lines outside
# every section may differ between decks.
proc ::clockbench::read_deck {path} {
    if {![file readable $path]} {
        error "clock_bench: no deck $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set frame {}
    set sections [dict create]
    set open ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[regexp {^\* begin (\S+)\s*$} $line -> name]} {
            if {$open ne ""} {
                error "clock_bench: [file tail $path] line $number: section $name begins inside section $open"
            }
            set open $name
            set start $number
            if {![dict exists $sections $name]} {
                dict set sections $name {}
            }
            continue
        }
        if {[regexp {^\* end (\S+)\s*$} $line -> name]} {
            if {$name ne $open} {
                error "clock_bench: [file tail $path] line $number: end of section $name, but [expr {$open eq "" ? "no section" : "section $open"}] is open"
            }
            if {$number == $start + 1} {
                error "clock_bench: [file tail $path] line $number: section $name is empty"
            }
            set open ""
            continue
        }
        if {$open ne ""} {
            dict lappend sections $open $line
        } elseif {[string trim $line] ne "" && [string index $line 0] ne "*"} {
            lappend frame $line
        }
    }
    if {$open ne ""} {
        error "clock_bench: [file tail $path] line $start: section $open has no end"
    }
    return [dict create frame $frame sections $sections]
}

# Lines of one section, in deck order
proc ::clockbench::section {deck name} {
    if {![dict exists $deck sections $name]} {
        error "clock_bench: no section $name"
    }
    return [dict get $deck sections $name]
}

# First difference between two lists of lines, or nothing
proc ::clockbench::difference {what reference other} {
    set count [expr {max([llength $reference], [llength $other])}]
    for {set index 0} {$index < $count} {incr index} {
        set left [lindex $reference $index]
        set right [lindex $other $index]
        if {$index >= [llength $reference] || $index >= [llength $other] || $left ne $right} {
            return [list $what [expr {$index + 1}] $left $right]
        }
    }
    return {}
}

# Compare a one-cell deck with the chain deck: frame, the cell's section, and no other section
proc ::clockbench::compare {chain single name} {
    set chain_deck [read_deck $chain]
    set single_deck [read_deck $single]
    set chain_lines [section $chain_deck $name]
    set single_lines [section $single_deck $name]

    set others [lsearch -all -inline -not -exact [dict keys [dict get $single_deck sections]] $name]
    if {[llength $others]} {
        return [list sections $others]
    }
    set found [difference frame [dict get $chain_deck frame] [dict get $single_deck frame]]
    if {[llength $found]} {
        return $found
    }
    return [difference $name $chain_lines $single_lines]
}

# Helpers

proc case {name} {
    return [file join $::cases $name.sp]
}

proc problem {body} {
    try {
        uplevel 1 $body
    } on error {message} {
        return $message
    }
    return "no error"
}

# The project's decks

test clock_bench-1.1 {the CKINV2 deck is the CKINV2 section of the fanout-of-four deck} -body {
    ::clockbench::compare [file join $root bench clock_fo4.sp] [file join $root bench ckinv2.sp] ckinv2
} -result {}

test clock_bench-1.2 {the fanout-of-four deck holds a section for each clock inverter} -body {
    set deck [::clockbench::read_deck [file join $root bench clock_fo4.sp]]
    lmap name {ckinv2 ckinv8} {expr {[llength [::clockbench::section $deck $name]] > 0}}
} -result {1 1}

test clock_bench-1.3 {every instance and source of a section carries its prefix} -body {
    set deck [::clockbench::read_deck [file join $root bench clock_fo4.sp]]
    set strays {}
    dict for {name lines} [dict get $deck sections] {
        foreach line $lines {
            if {[regexp {^[xv](\S+)} $line -> instance] && ![string match ${name}_* $instance]} {
                lappend strays $name:$instance
            }
        }
    }
    set strays
} -result {}

# Reader

test clock_bench-2.1 {frame and sections of a two-cell deck} -body {
    set deck [::clockbench::read_deck [case chain]]
    list [dict get $deck frame] [::clockbench::section $deck ckinv2] [::clockbench::section $deck ckinv8]
} -result {{{vdd vdd 0 {vdd}} .control op .endc .end} {{xckinv2_dut ckinv2_a ckinv2_y vdd vss CKINV2} {print ckinv2_drive_error_pct}} {{xckinv8_dut ckinv8_a ckinv8_y vdd vss CKINV8} {print ckinv8_drive_error_pct}}}

test clock_bench-2.2 {a missing deck fails} -body {
    problem {::clockbench::read_deck [case none]}
} -match glob -result {clock_bench: no deck */none.sp}

test clock_bench-2.3 {a missing section fails} -body {
    problem {::clockbench::section [::clockbench::read_deck [case no_section]] ckinv2}
} -result {clock_bench: no section ckinv2}

test clock_bench-2.4 {a section without its end fails} -body {
    problem {::clockbench::read_deck [case unclosed]}
} -result {clock_bench: unclosed.sp line 10: section ckinv2 has no end}

test clock_bench-2.5 {a section inside another fails} -body {
    problem {::clockbench::read_deck [case nested]}
} -result {clock_bench: nested.sp line 6: section ckinv8 begins inside section ckinv2}

test clock_bench-2.6 {a section ended under another name fails} -body {
    problem {::clockbench::read_deck [case wrong_end]}
} -result {clock_bench: wrong_end.sp line 6: end of section ckinv8, but section ckinv2 is open}

test clock_bench-2.7 {an end without its begin fails} -body {
    problem {::clockbench::read_deck [case stray_end]}
} -result {clock_bench: stray_end.sp line 7: end of section ckinv2, but no section is open}

test clock_bench-2.8 {an empty section fails} -body {
    problem {::clockbench::read_deck [case empty_section]}
} -result {clock_bench: empty_section.sp line 5: section ckinv2 is empty}

# Comparison

test clock_bench-3.1 {a one-cell deck cut from the chain deck matches} -body {
    ::clockbench::compare [case chain] [case single] ckinv2
} -result {}

test clock_bench-3.2 {a changed section line is found} -body {
    ::clockbench::compare [case chain] [case section_differs] ckinv2
} -result {ckinv2 2 {print ckinv2_drive_error_pct} {print ckinv2_balance_pct}}

test clock_bench-3.3 {a section line more in the one-cell deck is found} -body {
    ::clockbench::compare [case chain] [case section_longer] ckinv2
} -result {ckinv2 3 {} {print ckinv2_up_error_pct}}

test clock_bench-3.4 {a section line more in the chain deck is found} -body {
    ::clockbench::compare [case section_longer] [case single] ckinv2
} -result {ckinv2 3 {print ckinv2_up_error_pct} {}}

test clock_bench-3.5 {a changed frame line is found} -body {
    ::clockbench::compare [case chain] [case frame_differs] ckinv2
} -result {frame 3 op {tran 1p 1.6n}}

test clock_bench-3.6 {another cell's section in the one-cell deck is found} -body {
    ::clockbench::compare [case chain] [case extra_section] ckinv2
} -result {sections ckinv8}

test clock_bench-3.7 {a one-cell deck without the section fails} -body {
    problem {::clockbench::compare [case chain] [case no_section] ckinv2}
} -result {clock_bench: no section ckinv2}

test clock_bench-3.8 {a missing one-cell deck fails} -body {
    problem {::clockbench::compare [case chain] [case none] ckinv2}
} -match glob -result {clock_bench: no deck */none.sp}

cleanupTests
