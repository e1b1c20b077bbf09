# Cell table

namespace eval ::cells {
    # One row a cell. kind is static, ant or physical. ports are in the
    # netlist's order. A clock cell names its partner, the kit cell beside
    # it in the kit comparison. A static cell of several outputs pairs each
    # output with its function. An ANT cell names its clock pin, its
    # evaluating clock edge, next_state (the N-block passes when it is
    # true), the output's function of the stored state (IQ keeps the sense,
    # IQN inverts it), the passing states (the tables take the slowest, and
    # a cell of several has an arc of each for its earliest output), the
    # stopping states of the tables (every passing state stops in the first,
    # and the first passing state in each other as well), the pulse-width
    # states (a data pin that stops the slowest pass and the levels of the
    # others) and its floating nodes with the phase in which each floats. A
    # row of library kit is a kit partner of the clock cells, characterised
    # for the kit reference only; every other row is ugant's own. The central
    # cells, signed off first in a configuration of their own, are marked
    # central.
    variable Table {
        CKINV2 {
            kind static ports {A Y VDD VSS} inputs {A} outputs {Y} function {!A}
            footprint ckinv arcs {{A Y negative_unate}} partner sg13g2_inv_2
            central 1
        }
        CKINV8 {
            kind static ports {A Y VDD VSS} inputs {A} outputs {Y} function {!A}
            footprint ckinv arcs {{A Y negative_unate}} partner sg13g2_inv_8
        }
        CKBUF4 {
            kind static ports {A X VDD VSS} inputs {A} outputs {X} function {A}
            footprint ckbuf arcs {{A X positive_unate}} partner sg13g2_buf_4
        }
        CKBUF16 {
            kind static ports {A X VDD VSS} inputs {A} outputs {X} function {A}
            footprint ckbuf arcs {{A X positive_unate}} partner sg13g2_buf_16
        }
        TAP {
            kind physical ports {VDD VSS} inputs {} outputs {} function {}
            footprint tap arcs {} central 1
        }
        FILL {
            kind physical ports {VDD VSS} inputs {} outputs {} function {}
            footprint fill arcs {}
        }
        TIEHL {
            kind static ports {HI LO VDD VSS} inputs {} outputs {HI LO}
            function {HI 1 LO 0} footprint tiehl arcs {}
        }
        ANTP_BUF {
            kind ant ports {CLK A X VDD VSS} clock CLK evaluate rise
            inputs {A} outputs {X} next_state A function IQ footprint antp_buf
            central 1
            passes {{A 1}} stops {{A 0}} pulse {{A {}}}
            floating {X {CLK low} AP {CLK high, A low}}
        }
        ANTN_BUF {
            kind ant ports {CLK A Y VDD VSS} clock CLK evaluate fall
            inputs {A} outputs {Y} next_state A function IQN footprint antn_buf
            central 1
            passes {{A 1}} stops {{A 0}} pulse {{A {}}}
            floating {Y {CLK high} AN {CLK low, A low}}
        }
        ANTP_AO21 {
            kind ant ports {CLK A1 A2 B1 X VDD VSS} clock CLK evaluate rise
            inputs {A1 A2 B1} outputs {X} next_state {B1 | (A1 & A2)} function IQ
            footprint antp_ao21 central 1
            passes {{A1 1 A2 1 B1 0} {A1 1 A2 0 B1 1} {A1 1 A2 1 B1 1}} stops {{A1 1 A2 0 B1 0}}
            pulse {{A1 {A2 1 B1 0}} {A2 {A1 1 B1 0}}}
            floating {X {CLK low} AP {CLK high, N-block off}}
        }
        ANTP_XOR2 {
            kind ant ports {CLK A B X VDD VSS} clock CLK evaluate rise
            inputs {A B} outputs {X} next_state {(A & !B) | (!A & B)} function IQ
            footprint antp_xor2
            passes {{A 1 B 0} {A 0 B 1}} stops {{A 0 B 0}}
            pulse {{A {B 0}} {B {A 0}}}
            floating {X {CLK low} AP {CLK high, N-block off} S1 {CLK high or low, A low and B high} S2 {CLK high or low, A high and B low}}
        }
        ANTN_AO21 {
            kind ant ports {CLK A1 A2 B1 Y VDD VSS} clock CLK evaluate fall
            inputs {A1 A2 B1} outputs {Y} next_state {B1 | (A1 & A2)} function IQN
            footprint antn_ao21
            passes {{A1 1 A2 1 B1 0} {A1 0 A2 1 B1 1} {A1 1 A2 1 B1 1}}
            stops {{A1 1 A2 0 B1 0} {A1 0 A2 1 B1 0} {A1 0 A2 0 B1 0}}
            pulse {{A1 {A2 1 B1 0}} {A2 {A1 1 B1 0}} {B1 {A1 0 A2 1}}}
            floating {Y {CLK high} AN {CLK low, N-block off} MID {CLK low, N-block off}}
        }
        sg13g2_inv_2 {
            library kit kind static ports {Y A VDD VSS} inputs {A} outputs {Y} function {!A}
            footprint inv arcs {{A Y negative_unate}}
        }
        sg13g2_inv_8 {
            library kit kind static ports {Y A VDD VSS} inputs {A} outputs {Y} function {!A}
            footprint inv arcs {{A Y negative_unate}}
        }
        sg13g2_buf_4 {
            library kit kind static ports {X A VDD VSS} inputs {A} outputs {X} function {A}
            footprint buf arcs {{A X positive_unate}}
        }
        sg13g2_buf_16 {
            library kit kind static ports {X A VDD VSS} inputs {A} outputs {X} function {A}
            footprint buf arcs {{A X positive_unate}}
        }
    }
}

# Names of the cells of one library (ugant, or kit for the kit partners),
# every one or those of one kind
proc ::cells::names {{kind ""} {library ugant}} {
    variable Table
    if {$library ni {ugant kit}} {
        error "cells: no library $library"
    }
    return [lmap name [dict keys $Table] {
        if {[library $name] ne $library || ($kind ne "" && [dict get $Table $name kind] ne $kind)} {
            continue
        }
        set name
    }]
}

# The central cells, in the order of the table
proc ::cells::central {} {
    variable Table
    return [lmap name [dict keys $Table] {
        expr {[dict exists $Table $name central] && [dict get $Table $name central] ? $name : [continue]}
    }]
}

# Library of a cell: ugant, or kit for a kit partner characterised for the kit reference
proc ::cells::library {name} {
    set row [cell $name]
    if {[dict exists $row library]} {
        return [dict get $row library]
    }
    return ugant
}

# One row
proc ::cells::cell {name} {
    variable Table
    if {![dict exists $Table $name]} {
        error "cells: no cell $name"
    }
    return [dict get $Table $name]
}

proc ::cells::get {name key} {
    set row [cell $name]
    if {![dict exists $row $key]} {
        error "cells: $name has no $key"
    }
    return [dict get $row $key]
}

proc ::cells::is_ant {name} {
    return [expr {[get $name kind] eq "ant"}]
}

# Function of one output of a static cell, of its inputs and the constants 0 and 1
proc ::cells::output_function {name pin} {
    set outputs [get $name outputs]
    set function [get $name function]
    if {$pin ni $outputs} {
        error "cells: $name has no output '$pin'"
    }
    if {[llength $outputs] > 1} {
        if {[llength $function] != 2 * [llength $outputs]
            || [lsort [dict keys $function]] ne [lsort $outputs]} {
            error "cells: $name function '$function' does not pair each of [join $outputs {, }] with a function once"
        }
        set function [dict get $function $pin]
    }
    if {$function eq ""} {
        error "cells: $name output $pin has no function"
    }
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|\S} $function] {
        if {$token ni [get $name inputs] && $token ni {0 1 ! & | ^ ( )}} {
            error "cells: $name output $pin function '$function' has '$token', which is no input, constant or operator"
        }
    }
    return $function
}

# Clock edges of an ANT cell: the evaluating one and the closing one
proc ::cells::edges {name} {
    set evaluate [get $name evaluate]
    switch -- $evaluate {
        rise {return {evaluate rise close fall}}
        fall {return {evaluate fall close rise}}
    }
    error "cells: $name evaluates on '$evaluate', not rise or fall"
}

# Whether the output of an ANT cell inverts its N-block
proc ::cells::inverts {name} {
    switch -- [get $name function] {
        IQ {return 0}
        IQN {return 1}
    }
    error "cells: $name output function '[get $name function]' is neither IQ nor IQN"
}

# Whether the N-block of a cell passes at the given pin levels
proc ::cells::passes {name levels} {
    set function [get $name next_state]
    set text [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $function {[dict get $levels &]}]
    return [expr [subst $text]]
}

# Every combination of levels of some pins, each a dict, the first pin the highest bit
proc ::cells::levels {pins} {
    set all {}
    for {set state 0} {$state < (1 << [llength $pins])} {incr state} {
        set levels [dict create]
        set bit [llength $pins]
        foreach pin $pins {
            incr bit -1
            dict set levels $pin [expr {($state >> $bit) & 1}]
        }
        lappend all $levels
    }
    return $all
}

# Every state of the data pins in which the N-block of an ANT cell passes
proc ::cells::passing_states {name} {
    return [lmap levels [levels [get $name inputs]] {
        expr {[passes $name $levels] ? $levels : [continue]}
    }]
}

# Runs of an ANT cell's stop, each {PASS STOP}: every passing state given
# (the table's by default) followed by the first stopping state, then the
# table's first passing state followed by each other stopping state
proc ::cells::stop_runs {name {passes ""}} {
    set stops [get $name stops]
    if {![llength $stops]} {
        error "cells: $name has no stopping state"
    }
    foreach stop $stops {
        if {[passes $name $stop]} {
            error "cells: the stopping state of $name ($stop) passes"
        }
    }
    if {$passes eq ""} {
        set passes [get $name passes]
    }
    set runs [lmap pass $passes {list $pass [lindex $stops 0]}]
    foreach stop [lrange $stops 1 end] {
        lappend runs [list [lindex [get $name passes] 0] $stop]
    }
    return $runs
}

# The states of the other data pins in which one data pin alone sets the output
proc ::cells::sensitive {name pin} {
    set inputs [get $name inputs]
    if {$pin ni $inputs} {
        error "cells: $name has no data pin '$pin'"
    }
    set others [lsearch -all -inline -not -exact $inputs $pin]
    return [lmap levels [levels $others] {
        expr {[passes $name [dict replace $levels $pin 0]] != [passes $name [dict replace $levels $pin 1]] ? $levels : [continue]}
    }]
}

# Print the names of the cells, for the Makefile
if {[info exists argv0] && [file tail $argv0] eq "cells.tcl"} {
    if {[lindex $argv 0] ne "names" || [llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/cells.tcl names ?kit?"
        exit 1
    }
    puts [::cells::names "" {*}[lrange $argv 1 end]]
}
