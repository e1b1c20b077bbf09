# ANT cell constraint bench

namespace eval ::constraints {
    # Measurement point: clock slew and output load of the Liberty constraints
    variable Slew 0.174
    variable Load 0.0156

    # Largest load of an ANT output in pF by the cell's evaluating edge, five
    # data inputs of the other phase and 20 um of Metal2 rounded up to the
    # next fF: an ANTP output (rise) drives ANTN inputs, an ANTN output (fall)
    # ANTP inputs. The characteriser writes it as the output's
    # max_capacitance, and the evaluating pulse width runs at it. The ANTP
    # value takes five ANTN_BUF inputs: five ANTN_AO21 inputs make 0.034 pF,
    # past the tables, and at their last load of 0.0312 pF an ANTP output at
    # ss misses 5% of its rail after a 4 ns phase at the greatest data slew.
    variable MaxLoad {rise 0.019 fall 0.016}

    # Phase width in ps of every search, and of the precharge phase when the
    # check runs at the shortest evaluating phase
    variable Phase 4000

    # Time in ps before the first evaluating edge, for the operating point to settle
    variable Lead 1000

    # Failure limits: final level and glitch as shares of VDD, push-out as a share of the reference delay
    variable LevelLimit 0.1
    variable PushLimit 0.1
    variable GlitchLimit 0.5

    # Final level of the evaluating pulse width and of the setups as a share
    # of VDD, tighter, because the next stage reads an output that is no
    # longer driven. The setups take it too, because the pulse width is
    # searched with the data at its stated setup, and a setup found at 10%
    # left X of ANTP_BUF at 7% with any phase.
    variable EvaluateLevelLimit 0.05

    # Move of a stated value toward its violating side: a share of its size, at least this many ns
    variable MoveShare 0.3
    variable MoveLeast 0.005

    # Least and greatest pulse width of a bisection in ps
    variable PulseBracket {10 4000}

    # Space in ps that a data edge keeps from the end of the edge before it
    variable Gap 20

    # Transient step limit in ps, fine enough for 1 ps steps of the data
    variable StepLimit 20

    # Seconds after which a hung ngspice is stopped, so that the run fails instead of stalling
    variable TimeLimit 600

    variable Corners {
        tt      {process tt vdd 1.2  temp 25}
        ss      {process ss vdd 1.08 temp 125}
        ss_cold {process ss vdd 1.08 temp -40}
        ff_hot  {process ff vdd 1.32 temp 125}
    }

    # Constraints of each data pin in the order of their searches, then those
    # of the clock pin. A data edge that moves the N-block toward a pass has a
    # hold on the closing edge, one that moves it toward a stop a hold on the
    # evaluating edge (hold_evaluate).
    variable DataKinds {setup hold hold_evaluate}
    variable ClockConstraints {{pulse_high -} {pulse_low -}}
}

set ::constraints::Root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::constraints::Root scripts cells.tcl]
source [file join $::constraints::Root scripts liberty.tcl]
source [file join $::constraints::Root scripts hold_time.tcl]
source [file join $::constraints::Root scripts steps.tcl]

# Tables

# The facts of one ANT cell that the bench needs
proc ::constraints::cell {name} {
    if {[catch {::cells::cell $name} row] || [dict get $row kind] ne "ant"} {
        error "constraints: no ANT cell $name"
    }
    return [dict create ports [dict get $row ports] clock [dict get $row clock] \
        output [lindex [dict get $row outputs] 0] evaluate [dict get $row evaluate] \
        invert [::cells::inverts $name] inputs [dict get $row inputs] pulse [dict get $row pulse]]
}

proc ::constraints::corner {name} {
    variable Corners
    if {![dict exists $Corners $name]} {
        error "constraints: no corner $name"
    }
    return [dict get $Corners $name]
}

# Data pins of a cell in the order of their searches
proc ::constraints::pins {name} {
    return [dict get [cell $name] inputs]
}

proc ::constraints::clock_pin {name} {
    return [dict get [cell $name] clock]
}

# The states in which a data edge moves the N-block: {SIDES toward} each,
# toward being pass or stop
proc ::constraints::Moves {name pin edge} {
    set final [expr {$edge eq "rise"}]
    return [lmap sides [::cells::sensitive $name $pin] {
        list $sides [expr {[::cells::passes $name [dict replace $sides $pin $final]] ? "pass" : "stop"}]
    }]
}

# The constraint list of one cell: {PIN kind edge} each, pulse widths on the clock with edge "-"
proc ::constraints::jobs {name} {
    variable DataKinds
    variable ClockConstraints
    set jobs {}
    foreach pin [pins $name] {
        foreach kind $DataKinds {
            foreach edge {rise fall} {
                if {[llength [Sides $name $pin $kind $edge]]} {
                    lappend jobs [list $pin $kind $edge]
                }
            }
        }
    }
    foreach constraint $ClockConstraints {
        lappend jobs [list [clock_pin $name] {*}$constraint]
    }
    return $jobs
}

# The side states of a data constraint: every sensitive state for a setup,
# and those in which the edge moves toward a pass (hold) or a stop (hold_evaluate)
proc ::constraints::Sides {name pin kind edge} {
    set sides {}
    foreach move [Moves $name $pin $edge] {
        lassign $move levels toward
        if {$kind eq "setup" || ($kind eq "hold" && $toward eq "pass")
                || ($kind eq "hold_evaluate" && $toward eq "stop")} {
            lappend sides $levels
        }
    }
    return $sides
}

# Number of cases of a constraint: each state at each data slew
proc ::constraints::states {name pin kind edge {slews 2}} {
    return [expr {[llength [dict get [scenario $name $pin $kind $edge] drives]] * $slews}]
}

# Check that a constraint kind belongs on a pin
proc ::constraints::Pin {name pin kind} {
    switch -- $kind {
        setup - hold - hold_evaluate {
            if {$pin ni [pins $name]} {
                error "constraints: $name has no data pin '$pin'"
            }
        }
        pulse_high - pulse_low {
            if {$pin ne [clock_pin $name]} {
                error "constraints: $kind is a constraint of [clock_pin $name], not of '$pin'"
            }
        }
        default {
            error "constraints: no constraint kind '$kind'"
        }
    }
    return $pin
}

# The states of one constraint: {MOVER SIDES} each, the data pin that the
# stimulus moves and the levels held on the others
proc ::constraints::Drives {name pin kind edge} {
    set cell [cell $name]
    if {$kind in {pulse_high pulse_low}} {
        set drives [dict get $cell pulse]
    } else {
        set drives [lmap sides [Sides $name $pin $kind $edge] {list $pin $sides}]
    }
    if {![llength $drives]} {
        error "constraints: $name has no state for $pin $kind $edge"
    }
    foreach drive $drives {
        lassign $drive mover sides
        if {[llength $drive] != 2 || $mover ni [pins $name]} {
            error "constraints: $name moves '$mover', not a data pin"
        }
        set others [lsearch -all -inline -not -exact [pins $name] $mover]
        if {[lsort [dict keys $sides]] ne [lsort $others]} {
            error "constraints: $name holds [join [dict keys $sides] {, }] while $mover moves, not [join $others {, }]"
        }
        dict for {side level} $sides {
            if {$level ni {0 1}} {
                error "constraints: $name holds $side at '$level', not 0 or 1"
            }
        }
    }
    if {[llength [lsort -unique $drives]] != [llength $drives]} {
        error "constraints: $name lists a state of $pin $kind twice"
    }
    return $drives
}

# Check a kind and edge and give the edge as reported
proc ::constraints::Edge {kind edge} {
    switch -- $kind {
        setup - hold - hold_evaluate {
            if {$edge ni {rise fall}} {
                error "constraints: $kind needs edge rise or fall, not '$edge'"
            }
            return $edge
        }
        pulse_high - pulse_low {
            return -
        }
        default {
            error "constraints: no constraint kind '$kind'"
        }
    }
}

# Liberty timing types of a cell's setup and holds
proc ::constraints::timing_type {name kind} {
    set evaluate [dict get [cell $name] evaluate]
    set names {rise rising fall falling}
    set close [expr {$evaluate eq "rise" ? "fall" : "rise"}]
    switch -- $kind {
        setup {return setup_[dict get $names $evaluate]}
        hold {return hold_[dict get $names $close]}
        hold_evaluate {return hold_[dict get $names $evaluate]}
        default {error "constraints: $kind has no timing type"}
    }
}

# Role of a pulse width: the evaluating phase or the precharge phase
proc ::constraints::Role {name kind} {
    set evaluate [dict get [cell $name] evaluate]
    switch -- $kind {
        setup - hold - hold_evaluate {return $kind}
        pulse_high {return [expr {$evaluate eq "rise" ? "evaluate" : "precharge"}]}
        pulse_low {return [expr {$evaluate eq "rise" ? "precharge" : "evaluate"}]}
        default {error "constraints: no constraint kind '$kind'"}
    }
}

# Output level of a cell whose N-block passes or not
proc ::constraints::Output {name pass} {
    return [expr {[dict get [cell $name] invert] ? !$pass : $pass}]
}

# The largest load of an ANT cell's output in pF
proc ::constraints::max_load {name} {
    variable MaxLoad
    set edge [dict get [cell $name] evaluate]
    if {![info exists MaxLoad] || [catch {dict get $MaxLoad $edge} load]} {
        error "constraints: no largest ANT load (MaxLoad) of a cell evaluating on $edge"
    }
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $load] || $load <= 0} {
        error "constraints: the largest ANT load '$load' is not a positive number of pF"
    }
    return [expr {double($load)}]
}

# Output load of a constraint in pF: the largest for the evaluating pulse
# width, the measurement point for the others
proc ::constraints::output_load {name kind} {
    variable Load
    if {$kind in {pulse_high pulse_low} && [Role $name $kind] eq "evaluate"} {
        return [max_load $name]
    }
    return $Load
}

# Share of VDD within which the output must end at the closing edge
proc ::constraints::level_limit {role} {
    variable LevelLimit
    variable EvaluateLevelLimit
    if {$role in {evaluate setup}} {
        return $EvaluateLevelLimit
    }
    return $LevelLimit
}

# Ramp of the straight clock edges in ps
proc ::constraints::ramp {} {
    variable Slew
    return [Ramp $Slew]
}

# Full ramp in ps of an edge of a 20% to 80% slew in ns
proc ::constraints::Ramp {slew} {
    if {![string is double -strict $slew] || $slew <= 0} {
        error "constraints: a slew of '$slew' ns"
    }
    return [expr {round($slew / 0.6 * 1000.0)}]
}

# Options of a stimulus: the evaluating and precharge phases (tv, tp) in ps,
# the data slew in ns, and for the pulse widths the stated setups (rise and
# fall) and the evaluating-edge hold (fall) in ps
proc ::constraints::Stimulus {options} {
    variable Phase
    variable Slew
    set result [dict create tv $Phase tp $Phase slew $Slew setups {} hold {}]
    dict for {key value} $options {
        if {![dict exists $result $key]} {
            error "constraints: unknown stimulus option '$key'"
        }
        dict set result $key $value
    }
    foreach key {tv tp} {
        set value [dict get $result $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "constraints: the phase $key of '$value' ps is not a positive time"
        }
    }
    Ramp [dict get $result slew]
    return $result
}

# Stimulus of one constraint
#
# Every time is a pair {BASE COEF} in ps, standing for BASE + COEF * shift,
# where shift is the value under test in ps: the setup (data change before
# the evaluating edge), the hold (data change after the closing edge, or
# after the evaluating edge for hold_evaluate) or the width of the phase under
# test. Clock edges alternate from the precharge level. Each judged
# evaluation names its evaluating edge (open), closing edge (close), the end
# of its glitch window and the output level it must reach, from the other
# rail, within a share of VDD (limit) at the closing edge. In each state
# (drives) the data waveform moves one pin, and the other data pins stay at
# levels that leave the output to it. The data edge under test has the data
# slew (ramp test); an edge that only prepares the state has the clock's
# (ramp prepare), so that a slow data slew fits the phases.
proc ::constraints::scenario {name pin kind edge {options {}}} {
    variable Lead
    variable Gap
    variable PulseBracket
    set edge [Edge $kind $edge]
    Pin $name $pin $kind
    set drives [Drives $name $pin $kind $edge]
    set options [Stimulus $options]
    set tv [dict get $options tv]
    set tp [dict get $options tp]
    set data_ramp [Ramp [dict get $options slew]]
    set clock_ramp [ramp]
    set precharge [expr {[dict get [cell $name] evaluate] eq "rise" ? 0 : 1}]
    set open1 $Lead
    set close1 [expr {$open1 + $tv}]
    set open2 [expr {$close1 + $tp}]
    set close2 [expr {$open2 + $tv}]
    set clock [list [list $open1 0] [list $close1 0] [list $open2 0] [list $close2 0]]
    set role [Role $name $kind]
    switch -- $role {
        setup {
            # The first evaluation takes the other data level, so the output
            # starts at the other rail. A late pass pushes the output out. A
            # late stop leaves the N-block conducting after the evaluating
            # edge, discharging AP (ANTP) or raising AN (ANTN), and the latch
            # keeps a wrong pass.
            set final [expr {$edge eq "rise"}]
            set pass [::cells::passes $name [dict replace [lindex $drives 0 1] $pin $final]]
            set data [dict create start [expr {!$final}] edges [list [list [list $open2 -1] test]]]
            set level [Output $name $pass]
            set evaluations [list [dict create open [list $open2 0] close [list $close2 0] \
                end [list [expr {$close2 + $tp}] 0] level $level]]
            set stop [list [expr {$close2 + $tp}] 0]
            set bracket [list [expr {-round($tv / 2.0)}] \
                [expr {round(min($tp / 2.0, $tp - $data_ramp / 2.0 - $Gap))}]]
            set range [list [expr {$data_ramp / 2.0 - $tv - $tp}] [expr {$tp - $data_ramp / 2.0}]]
        }
        hold - hold_evaluate {
            # The first evaluation takes the data level the edge ends at, so
            # the output starts at the other rail. Early in the precharge
            # phase the data takes the other level, and the edge under test
            # goes back. A move toward a pass before the closing edge
            # discharges the floating AP (ANTP) or raises the floating AN
            # (ANTN) and flips the output. A move toward a stop cuts a pass
            # short until NM3P (ANTP) or PM3N (ANTN) holds it, which is a time
            # after the evaluating edge that does not move with the phase.
            set final [expr {$edge eq "rise"}]
            set pass [::cells::passes $name [dict replace [lindex $drives 0 1] $pin $final]]
            set prepare [expr {$close1 + $tp / 4.0}]
            if {$kind eq "hold"} {
                set base $close2
                set bracket [list [expr {-round($tv + $tp / 4.0)}] [expr {round($tp / 2.0)}]]
            } else {
                set base $open2
                set bracket [list [expr {round($prepare + ($clock_ramp + $data_ramp) / 2.0 + 2 * $Gap - $open2)}] \
                    [expr {round($tv + $tp / 2.0)}]]
            }
            set data [dict create start $final edges [list [list [list $prepare 0] prepare] [list [list $base 1] test]]]
            set level [Output $name [expr {!$pass}]]
            set evaluations [list [dict create open [list $open2 0] close [list $close2 0] \
                end [list [expr {$close2 + $tp}] 0] level $level]]
            set stop [list [expr {$close2 + $tp}] 0]
            set range [list [expr {$prepare + ($clock_ramp + $data_ramp) / 2.0 - $base}] \
                [expr {$close2 + $tp - $data_ramp / 2.0 - $base}]]
        }
        evaluate {
            # A stop, then a pass and a stop in short evaluating phases, each
            # from the other rail. The data moves at its stated setup before
            # each short phase, or in the middle of the precharge phase when
            # no setup is stated.
            set open3 [expr {$open2 + $tp}]
            set clock [list [list $open1 0] [list $close1 0] [list $open2 0] [list $open2 1] \
                [list $open3 1] [list $open3 2]]
            set pins {}
            foreach mover [lsort -unique [lmap drive $drives {lindex $drive 0}]] {
                set setup [Given [dict get $options setups] $mover {rise fall} [expr {$tp / 2.0}]]
                dict set pins $mover [list \
                    [list [list [expr {$open2 - [dict get $setup rise]}] 0] test] \
                    [list [list [expr {$open3 - [dict get $setup fall]}] 1] test]]
            }
            set data [dict create start 0 edges [lindex [dict values $pins] 0] pins $pins]
            set evaluations [list \
                [dict create open [list $open2 0] close [list $open2 1] end [list $open3 1] \
                    level [Output $name 1]] \
                [dict create open [list $open3 1] close [list $open3 2] \
                    end [list [expr {$open3 + $tp}] 2] level [Output $name 0]]]
            set stop [list [expr {$open3 + $tp}] 2]
            set bracket $PulseBracket
            set range [list 0 [expr {2 * $tp}]]
        }
        precharge {
            # A pass, a short precharge and a stop. Only a pass leaves nodes to
            # restore (AP low and BP high in ANTP, AN high and BN low in ANTN).
            # The data falls after the pass has latched, halfway from its
            # evaluating-edge hold to the closing edge, so that it stays clear
            # of the short phase. The pass only prepares the judged stop, so
            # it lasts long enough for the latest of those holds.
            set pins {}
            set latest 0
            foreach mover [lsort -unique [lmap drive $drives {lindex $drive 0}]] {
                dict set after $mover [dict get [Given [dict get $options hold] $mover fall 0] fall]
                set latest [expr {max($latest, [dict get $after $mover])}]
            }
            set first [expr {max($tv, $latest + $data_ramp + 2 * $Gap)}]
            set close1 [expr {$open1 + $first}]
            set clock [list [list $open1 0] [list $close1 0] [list $close1 1] \
                [list [expr {$close1 + $tv}] 1]]
            dict for {mover hold} $after {
                dict set pins $mover [list [list [list [expr {$open1 + ($hold + $first) / 2.0}] 0] test]]
            }
            set data [dict create start 1 edges [lindex [dict values $pins] 0] pins $pins]
            set evaluations [list [dict create open [list $close1 1] \
                close [list [expr {$close1 + $tv}] 1] end [list [expr {$close1 + $tv + $tp}] 1] \
                level [Output $name 0]]]
            set stop [list [expr {$close1 + $tv + $tp}] 1]
            set bracket $PulseBracket
            set range [list 0 [expr {2 * $tp}]]
        }
    }

    # Mark each state in which the data edge moves the other way, toward a
    # stop where the first state's moves toward a pass; a binate pin (ANTP_XOR2)
    # has both, and its evaluations there end at the other level
    set flips [lrepeat [llength $drives] 0]
    if {$role in {setup hold hold_evaluate}} {
        set final [expr {$edge eq "rise"}]
        set first [::cells::passes $name [dict replace [lindex $drives 0 1] $pin $final]]
        set flips [lmap drive $drives {
            expr {[::cells::passes $name [dict replace [lindex $drive 1] $pin $final]] != $first}
        }]
    }
    return [dict create precharge $precharge clock $clock drives $drives data $data \
        evaluations $evaluations stop $stop bracket $bracket range $range \
        ramps [dict create test $data_ramp prepare $clock_ramp] limit [level_limit $role] flips $flips]
}

# Stated values of one pin in ps, by edge, or a default where none is stated
proc ::constraints::Given {values pin edges default} {
    set result [dict create]
    foreach edge $edges {
        if {[dict exists $values $pin $edge]} {
            set value [dict get $values $pin $edge]
            if {![string is double -strict $value]} {
                error "constraints: the stated $edge value of $pin, '$value', is not a number"
            }
            dict set result $edge $value
        } else {
            dict set result $edge $default
        }
    }
    return $result
}

# A time pair at one shift, in ps
proc ::constraints::At {pair shift} {
    lassign $pair base coef
    return [expr {$base + $coef * $shift}]
}

# Refuse a shift that the stimulus cannot make
proc ::constraints::Valid {scenario shift} {
    variable Gap
    lassign [dict get $scenario range] least most
    if {$shift <= $least || $shift > $most} {
        error "constraints: [Ps $shift] ps is outside the bench's range [Ps $least] to [Ps $most] ps"
    }
    set data [dict get $scenario data]
    set lists [list [dict get $data edges]]
    if {[dict exists $data pins]} {
        set lists [dict values [dict get $data pins]]
    }
    foreach edges $lists {
        set last 0.0
        foreach item $edges {
            lassign $item pair ramp
            set half [expr {[dict get $scenario ramps $ramp] / 2.0}]
            set time [At $pair $shift]
            if {$time - $half < $last} {
                error "constraints: data edges overlap at [Ps $shift] ps"
            }
            set last [expr {$time + $half}]
        }
        if {$last >= [At [dict get $scenario stop] $shift]} {
            error "constraints: a data edge lies past the end at [Ps $shift] ps"
        }
    }
}

proc ::constraints::Ps {value} {
    return [format %.6g $value]
}

# A deck expression of a time pair plus an offset, in seconds
proc ::constraints::Time {pair {offset ""}} {
    lassign $pair base coef
    return "{([Linear $base $coef]$offset)*1e-12}"
}

# BASE + COEF * shift as deck text
proc ::constraints::Linear {base coef} {
    set text [Ps $base]
    switch -- $coef {
        0 {return $text}
        1 {set term shift}
        -1 {set term -shift}
        default {set term [format %d $coef]*shift}
    }
    if {$base == 0} {
        return $term
    }
    if {[string index $term 0] ne "-"} {
        set term +$term
    }
    return $text$term
}

# Clock PWL points; an edge next to a phase shorter than the ramp is cut at
# the phase's middle, so a short pulse becomes a runt that peaks short of the rail
proc ::constraints::ClockPoints {scenario} {
    set ramp [ramp]
    set edges [dict get $scenario clock]
    set level [dict get $scenario precharge]
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    set count [llength $edges]
    for {set i 0} {$i < $count} {incr i} {
        set pair [lindex $edges $i]
        set rising [expr {!$level}]
        set cuts {}
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j < 0 || $j >= $count} {
                lappend cuts [Ps [expr {$ramp / 2.0}]]
                continue
            }
            lassign [lindex $edges $j] base coef
            set gapbase [expr {abs($base - [lindex $pair 0])}]
            set gapcoef [expr {abs($coef - [lindex $pair 1])}]
            if {$gapcoef == 0} {
                if {$gapbase < $ramp} {
                    error "constraints: clock phase of $gapbase ps is shorter than the ramp"
                }
                lappend cuts [Ps [expr {$ramp / 2.0}]]
            } elseif {$j < $i} {
                # Stop the cut 0.01 ps short of the phase's middle, because
                # ngspice warns of two PWL points at the same time
                lappend cuts "min(ramp,[Linear $gapbase $gapcoef]-0.01)/2"
            } else {
                lappend cuts "min(ramp,[Linear $gapbase $gapcoef])/2"
            }
        }
        lassign $cuts before after
        set sign [expr {$rising ? "-" : "+"}]
        set back [expr {$rising ? "+" : "-"}]
        lappend points [Time $pair "-$before"] "{vdd*(0.5$sign$before/ramp)}"
        lappend points [Time $pair "+$after"] "{vdd*(0.5$back$after/ramp)}"
        set level $rising
    }
    return $points
}

# Data PWL points: full ramps
proc ::constraints::DataPoints {scenario {pin ""}} {
    set level [dict get $scenario data start]
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    foreach item [Edges $scenario $pin] {
        lassign $item pair kind
        set ramp [dict get {test dramp prepare ramp} $kind]
        lappend points [Time $pair "-$ramp/2"] [expr {$level ? "{vdd}" : 0}]
        set level [expr {!$level}]
        lappend points [Time $pair "+$ramp/2"] [expr {$level ? "{vdd}" : 0}]
    }
    return $points
}

# Data edges of a moving pin: its own where the scenario gives them
proc ::constraints::Edges {scenario pin} {
    set data [dict get $scenario data]
    if {$pin ne "" && [dict exists $data pins $pin]} {
        return [dict get $data pins $pin]
    }
    return [dict get $data edges]
}

# Roles of each data pin in the states of a stimulus: move, 0 or 1 each
proc ::constraints::Roles {scenario} {
    set roles [dict create]
    foreach drive [dict get $scenario drives] {
        lassign $drive mover sides
        dict lappend roles $mover move
        dict for {pin level} $sides {
            dict lappend roles $pin $level
        }
    }
    return $roles
}

# Sources of the data pins, each pin's node and each state's parameters
#
# A pin that moves in every state takes the data waveform. A pin held at one
# level takes a fixed source. Any other pin has parameters that each state
# sets: level_PIN, its held level, and, if it also moves, move_PIN.
proc ::constraints::Sources {scenario} {
    set lines {}
    set nodes [dict create]
    set states [lrepeat [llength [dict get $scenario drives]] {}]
    dict for {pin roles} [Roles $scenario] {
        set lower [string tolower $pin]
        set levels [lsort -unique $roles]
        if {$levels eq "move"} {
            dict set nodes $pin data
        } elseif {[llength $levels] == 1} {
            dict set nodes $pin hold_$lower
            lappend lines "vhold_$lower hold_$lower 0 [expr {$levels ? "{vdd}" : 0}]"
        } else {
            set moves [expr {"move" in $levels}]
            set number 0
            foreach role $roles {
                set values [list level_$lower [expr {$role eq "move" ? 0 : $role}]]
                if {$moves} {
                    lappend values move_$lower [expr {$role eq "move"}]
                }
                lset states $number [concat [lindex $states $number] $values]
                incr number
            }
            if {$moves} {
                dict set nodes $pin drive_$lower
                set points [lmap {time level} [DataPoints $scenario $pin] {
                    list $time [expr {$level eq "0" ? "{vdd*level_$lower}" : "{vdd*(level_$lower+move_$lower)}"}]
                }]
                lappend lines "vdrive_$lower drive_$lower 0 pwl([join [concat {*}$points] { }])"
            } else {
                dict set nodes $pin hold_$lower
                lappend lines "vhold_$lower hold_$lower 0 {vdd*level_$lower}"
            }
        }
    }
    set mover [dict keys [dict filter $nodes value data]]
    if {[llength $mover]} {
        set lines [linsert $lines 0 "vdata data 0 pwl([join [DataPoints $scenario $mover] { }])"]
    }
    if {[llength [lindex $states 0]]} {
        set lines [linsert $lines 0 ".param [join [lmap {key value} [lindex $states 0] {string cat $key = $value}] { }]"]
    }
    return [dict create lines $lines nodes $nodes states $states]
}

# The deck node of a cell port
proc ::constraints::Node {cell nodes port} {
    if {$port eq [dict get $cell clock]} {
        return clk
    }
    if {$port eq [dict get $cell output]} {
        return out
    }
    if {[dict exists $nodes $port]} {
        return [dict get $nodes $port]
    }
    switch -- $port {
        VDD {return vdd}
        VSS {return vss}
    }
    error "constraints: port $port has no node"
}

# Waveform file of one check trial
proc ::constraints::Wave {state count states} {
    if {$states == 1} {
        return trial$count.dat
    }
    return state${state}_trial$count.dat
}

# Control lines that time, measure and judge one trial
proc ::constraints::TrialLines {scenario vdd} {
    variable LevelLimit
    variable PushLimit
    variable GlitchLimit
    variable StepLimit
    set ramp [ramp]
    set low [Ps [expr {$LevelLimit * $vdd}]]
    set high [Ps [expr {(1.0 - $LevelLimit) * $vdd}]]
    set limit [dict get $scenario limit]
    set final_low [Ps [expr {$limit * $vdd}]]
    set final_high [Ps [expr {(1.0 - $limit) * $vdd}]]
    set middle [Ps [expr {$GlitchLimit * $vdd}]]
    set lines [list "  alterparam shift = \$value" "  reset" "  let now = \$value"]
    lassign [dict get $scenario stop] base coef
    lappend lines "  let stop = ($base + $coef * now) * 1e-12" \
        "  tran 1e-12 \$&stop 0 ${StepLimit}e-12" "  let bad = 0"
    set echo "  echo TRIAL \$value \$&bad"
    set j 0
    foreach evaluation [dict get $scenario evaluations] {
        incr j
        set level [dict get $evaluation level]
        foreach key {open close end} {
            lassign [dict get $evaluation $key] base coef
            lappend lines "  let $key$j = ($base + $coef * now) * 1e-12"
        }
        lappend lines "  let begin$j = open$j - [Ps [expr {$ramp / 2.0}]]e-12" \
            "  meas tran start$j find v(out) at=\$&begin$j" \
            "  meas tran level$j find v(out) at=\$&close$j"
        if {$level} {
            set startbad "start$j gt $low"
            set levelbad "level$j lt $final_high"
            set glitchbad "extreme$j lt $middle"
            set extreme min
            set direction rise
        } else {
            set startbad "start$j lt $high"
            set levelbad "level$j gt $final_low"
            set glitchbad "extreme$j gt $middle"
            set extreme max
            set direction fall
        }
        lappend lines "  meas tran extreme$j $extreme v(out) from=\$&close$j to=\$&end$j" \
            "  let delay$j = -1" \
            "  if ($startbad) or ($levelbad)" \
            "    let bad = 1" \
            "  else" \
            "    meas tran cross$j when v(out)=$middle $direction=1 td=\$&begin$j" \
            "    let delay$j = (cross$j - open$j) * 1e12" \
            "    if \$count gt 0" \
            "      if delay$j gt [expr {1.0 + $PushLimit}] * \$reference$j" \
            "        let bad = 1" \
            "      end" \
            "    end" \
            "  end" \
            "  if $glitchbad" "    let bad = 1" "  end"
        append echo " \$&start$j \$&level$j \$&delay$j \$&extreme$j"
    }
    lappend lines $echo
    return $lines
}

# The cases of one constraint: a scenario a data slew, each with every state
proc ::constraints::Scenarios {name pin kind edge options} {
    variable Slew
    set slews [expr {[dict exists $options slews] ? [dict get $options slews] : [list $Slew]}]
    if {![llength $slews]} {
        error "constraints: no data slew to run $name $pin $kind at"
    }
    set stimulus [dict remove $options slews]
    set scenarios {}
    foreach slew $slews {
        set scenario [scenario $name $pin $kind $edge [dict replace $stimulus slew $slew]]
        if {[llength $scenarios]} {
            set first [lindex $scenarios 0]
            foreach key {clock data drives evaluations stop} {
                if {[dict get $scenario $key] ne [dict get $first $key]} {
                    error "constraints: the $key of $name $pin $kind moves with the data slew"
                }
            }
        }
        lappend scenarios $scenario
    }
    return $scenarios
}

# Number of cases of a constraint and its scenarios
proc ::constraints::Count {scenarios} {
    return [expr {[llength $scenarios] * [llength [dict get [lindex $scenarios 0] drives]]}]
}

# The deck of one constraint
#
# Each case is a state of the other data pins at one data slew. With no
# values it bisects between the bracket's ends; with values (in ps) it runs
# the safe end and then each value, writing each trial's output waveform,
# for the check. Options are those of the stimulus, with slews, a list of
# data slews in ns.
proc ::constraints::deck {name cornername pin kind edge netlist models {values {}} {options {}}} {
    set cell [cell $name]
    set corner [corner $cornername]
    set edge [Edge $kind $edge]
    set scenarios [Scenarios $name $pin $kind $edge $options]
    set scenario [lindex $scenarios 0]
    set vdd [dict get $corner vdd]
    foreach case $scenarios {
        lassign [dict get $case bracket] violating safe
        foreach value [concat [list $violating $safe] $values] {
            Valid $case $value
        }
    }
    lassign [dict get $scenario bracket] violating safe
    set lines [list "* $name $pin $kind $edge at $cornername, written by scripts/constraints.tcl"]
    lappend lines ".lib \"$models\" mos_[dict get $corner process]" \
        ".include \"$netlist\"" ".temp [dict get $corner temp]" \
        ".param vdd=$vdd ramp=[ramp] dramp=[dict get $scenario ramps test] shift=$safe" \
        "vdd vdd 0 {vdd}" "vss vss 0 0" \
        "vclk clk 0 pwl([join [ClockPoints $scenario] { }])"
    set sources [Sources $scenario]
    lappend lines {*}[dict get $sources lines]
    set nodes [lmap port [dict get $cell ports] {Node $cell [dict get $sources nodes] $port}]
    foreach pin [dict keys [dict get $sources nodes]] {
        if {$pin ni [dict get $cell ports]} {
            error "constraints: $name has no port $pin"
        }
    }
    lappend lines "xdut $nodes $name" "cload out 0 [output_load $name $kind]p"

    # Echo the measures with 12 digits, because the script judges each trial
    # again from the log, and at echo's default of 6 a level that ngspice
    # found just short of its limit reads as exactly on it
    lappend lines ".control" "set num_threads=1" "set noinit" "set numdgt=12" "set csnumprec=12"

    # One search or check a case, each announced in the log when there are several
    set count [Count $scenarios]
    set number 0
    set cases [Cases $scenarios]
    foreach scenario $scenarios {
        foreach parameters [dict get $sources states] {
            set case [lindex $cases $number]
            incr number
            if {$count > 1} {
                lappend lines "echo STATE $number" "alterparam dramp = [dict get $case ramps test]"
                foreach {key value} $parameters {
                    lappend lines "alterparam $key = $value"
                }
            }
            lappend lines {*}[Loop $case $vdd $values $number $count]
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The control loop of one search or check
proc ::constraints::Loop {scenario vdd values state states} {
    lassign [dict get $scenario bracket] violating safe
    set lines [list "set count = 0" "set going = 1"]
    set evaluations [llength [dict get $scenario evaluations]]
    for {set j 1} {$j <= $evaluations} {incr j} {
        lappend lines "set reference$j = 0"
    }
    if {![llength $values]} {
        lappend lines "set low = $violating" "set high = $safe"
    }
    lappend lines "while \$going eq 1"

    # Pick the trial's value
    if {[llength $values]} {
        set number 0
        foreach value [concat [list $safe] $values] {
            lappend lines "  if \$count eq $number" "    set value = [Ps $value]" "  end"
            incr number
        }
    } else {
        lappend lines "  if \$count eq 0" "    set value = \$high" "  else" \
            "    if \$count eq 1" "      set value = \$low" "    else" \
            "      let middle = floor((\$low + \$high) / 2)" "      set value = \"\$&middle\"" \
            "    end" "  end"
    }

    lappend lines {*}[TrialLines $scenario $vdd]

    # Keep the reference delays, then narrow the bracket or stop
    lappend lines "  if \$count eq 0"
    for {set j 1} {$j <= $evaluations} {incr j} {
        lappend lines "    set reference$j = \"\$&delay$j\""
    }
    lappend lines "  end"
    if {[llength $values]} {
        lappend lines "  wrdata [Wave $state "{\$count}" $states] v(out)" \
            "  if \$count eq [llength $values]" "    set going = 0" "  end"
    } else {
        lappend lines "  if \$count eq 0" "    if bad eq 1" "      set going = 0" "    end" "  end" \
            "  if \$count eq 1" "    if bad eq 0" "      set going = 0" "    end" "  end" \
            "  if \$count gt 1" "    if bad eq 1" "      set low = \$value" "    else" \
            "      set high = \$value" "    end" "  end" \
            "  let width = \$high - \$low" \
            "  if \$count gt 0" "    if width le 1" "      set going = 0" "    end" "  end"
    }
    lappend lines "  let next = \$count + 1" "  set count = \"\$&next\"" "  destroy all" "end"
    return $lines
}

# Trials and processes

# Trials of one search: the two bracket ends and the halvings to 1 ps, in each case
proc ::constraints::trials {name pin kind edge {options {}}} {
    set trials 0
    foreach scenario [Scenarios $name $pin $kind $edge $options] {
        lassign [dict get $scenario bracket] violating safe
        set width [expr {$safe - $violating}]
        set halvings 0
        while {$width > 1} {
            set width [expr {($width + 1) / 2}]
            incr halvings
        }
        incr trials [expr {(2 + $halvings) * [llength [dict get $scenario drives]]}]
    }
    return $trials
}

# ngspice processes and trials of one cell at one corner
proc ::constraints::runs {name {options {}}} {
    set trials 0
    set constraints [jobs $name]
    foreach constraint $constraints {
        lassign $constraint pin kind edge
        incr trials [trials $name $pin $kind $edge $options]
    }
    return [dict create runs [llength $constraints] trials $trials]
}

# Log reading

# Lines that ngspice prints on a good run
proc ::constraints::Known {line} {
    foreach pattern {
        {^Note: No compatibility mode} {^Circuit: \* } {^Doing analysis at TEMP}
        {^Using SPARSE} {^No\. of Data Rows} {^Reset re-loads circuit } {^ngspice-[0-9]+ done$}
        {^Note: Starting dynamic gmin stepping$} {^Note: Dynamic gmin stepping completed$}
        {^(start|level|extreme|cross)[0-9]+\s+=}
    } {
        if {[regexp -- $pattern $line]} {
            return 1
        }
    }
    return 0
}

proc ::constraints::Number {text where} {
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        error "constraints: $where: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Trials of a log: state, value, ngspice's own verdict and the measures of
# each evaluation. A log of several states announces each before its trials.
proc ::constraints::parse {log evaluations {states 1}} {
    # Drop ngspice's progress report, which it prints into other lines
    regsub -all {[ \t]*Reference value\s*:\s*[-+0-9.eE]+} $log "" log
    set trials {}
    set number 0
    set finished 0
    set state [expr {$states == 1 ? 1 : 0}]
    foreach line [split $log \n] {
        incr number
        set line [string trim $line]
        set where "log line $number"
        if {[regexp -nocase {error|failed|warning} $line]} {
            error "constraints: $where: $line"
        }
        if {[regexp {^STATE\s+(\S+)$} $line -> next]} {
            if {$states == 1} {
                error "constraints: $where: '$line' in the log of a constraint searched in one state"
            }
            if {$next ne $state + 1} {
                error "constraints: $where: state '$next' where state [expr {$state + 1}] of $states was due"
            }
            set state $next
        } elseif {[regexp {^TRIAL\s} $line]} {
            if {!$state} {
                error "constraints: $where: a trial before the first state"
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 3 + 4 * $evaluations} {
                error "constraints: $where: expected [expr {3 + 4 * $evaluations}] fields in '$line'"
            }
            set value [Number [lindex $fields 1] $where]
            set bad [lindex $fields 2]
            if {$bad ni {0 1}} {
                error "constraints: $where: '$bad' is not a verdict"
            }
            set measures {}
            foreach {start level delay extreme} [lrange $fields 3 end] {
                lappend measures [dict create start [Number $start $where] \
                    level [Number $level $where] delay [Number $delay $where] \
                    extreme [Number $extreme $where]]
            }
            lappend trials [dict create state $state value $value bad $bad measures $measures]
        } elseif {[regexp {^ngspice-[0-9]+ done$} $line]} {
            set finished 1
        } elseif {$line eq "" || [Known $line]} {
            continue
        } else {
            error "constraints: $where: unparsed line '$line'"
        }
    }
    if {!$finished} {
        error "constraints: the log has no end line, so ngspice stopped early"
    }
    if {![llength $trials]} {
        error "constraints: the log has no trial"
    }
    if {$state != $states} {
        error "constraints: the log has $state of $states states"
    }
    return $trials
}

proc ::constraints::read_file {path} {
    if {[catch {open $path r} channel]} {
        error "constraints: cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Judgement

# Reasons why one evaluation failed, empty when it worked
#
# The output must start within the level limit of the other rail and end
# within limit (a share of VDD, the level limit when empty) of its own.
proc ::constraints::verdict {vdd expected measures reference {limit ""}} {
    variable LevelLimit
    variable PushLimit
    variable GlitchLimit
    if {$limit eq ""} {
        set limit $LevelLimit
    }
    set low [expr {$LevelLimit * $vdd}]
    set high [expr {(1.0 - $LevelLimit) * $vdd}]
    set final_low [expr {$limit * $vdd}]
    set final_high [expr {(1.0 - $limit) * $vdd}]
    set middle [expr {$GlitchLimit * $vdd}]
    foreach key {start level delay extreme} {
        if {![dict exists $measures $key]} {
            error "constraints: no $key measure"
        }
        set $key [dict get $measures $key]
    }
    set reasons {}
    if {$expected} {
        if {$start > $low} {lappend reasons start}
        if {$level < $final_high} {lappend reasons level}
        if {$extreme < $middle} {lappend reasons glitch}
    } else {
        if {$start < $high} {lappend reasons start}
        if {$level > $final_low} {lappend reasons level}
        if {$extreme > $middle} {lappend reasons glitch}
    }
    if {"start" ni $reasons && "level" ni $reasons} {
        if {$delay < 0} {
            error "constraints: the output reached its level but no delay was measured"
        }
        if {$reference ne "" && $delay > (1.0 + $PushLimit) * $reference} {
            lappend reasons pushout
        }
    }
    return [lsort $reasons]
}

# Reasons of a whole trial, each tagged with its evaluation's number
proc ::constraints::TrialVerdict {vdd scenario measures references} {
    set reasons {}
    set j 0
    foreach evaluation [dict get $scenario evaluations] measure $measures reference $references {
        incr j
        foreach reason [verdict $vdd [dict get $evaluation level] $measure $reference [dict get $scenario limit]] {
            lappend reasons $reason$j
        }
    }
    return $reasons
}

# Judge every trial and check that ngspice judged the same
proc ::constraints::judge {vdd scenario trials} {
    set references {}
    set judged {}
    foreach trial $trials {
        set measures [dict get $trial measures]
        if {![llength $judged]} {
            set reasons [TrialVerdict $vdd $scenario $measures [lrepeat [llength $measures] ""]]
            if {[llength $reasons]} {
                error "constraints: the reference trial at [Ps [dict get $trial value]] ps fails ([join $reasons {, }])"
            }
            set references [lmap measure $measures {dict get $measure delay}]
        } else {
            set reasons [TrialVerdict $vdd $scenario $measures $references]
        }
        set works [expr {![llength $reasons]}]
        if {$works == [dict get $trial bad]} {
            error "constraints: ngspice and this script judge the trial at [Ps [dict get $trial value]] ps differently"
        }
        lappend judged [dict create value [dict get $trial value] works $works reasons $reasons]
    }
    return $judged
}

# The least working value of judged trials, in ps
#
# The trials must split into failing values below working ones, 1 ps apart
# at the boundary.
proc ::constraints::least {judged} {
    set worst ""
    set best ""
    foreach trial $judged {
        set value [dict get $trial value]
        if {[dict get $trial works]} {
            if {$best eq "" || $value < $best} {
                set best $value
            }
        } elseif {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    if {$best eq ""} {
        error "constraints: no trial works"
    }
    if {$worst eq ""} {
        error "constraints: no trial fails, so the bracket holds no boundary"
    }
    if {$worst >= $best} {
        error "constraints: fails at [Ps $worst] ps but works at [Ps $best] ps, not above it"
    }
    if {$best - $worst > 1} {
        error "constraints: the bisection stopped [Ps [expr {$best - $worst}]] ps wide"
    }
    return $best
}

# Trials of one state
proc ::constraints::Of {trials state} {
    return [lmap trial $trials {
        expr {[dict get $trial state] == $state ? $trial : [continue]}
    }]
}

# The scenario of each case, in the order of the deck, its evaluations
# ending at the other level in a state whose data edge moves the other way
proc ::constraints::Cases {scenarios} {
    set cases {}
    foreach scenario $scenarios {
        set flips [expr {[dict exists $scenario flips] ? [dict get $scenario flips] : {}}]
        set index 0
        foreach drive [dict get $scenario drives] {
            set case $scenario
            if {[lindex $flips $index] == 1} {
                dict set case evaluations [lmap evaluation [dict get $scenario evaluations] {
                    dict set evaluation level [expr {![dict get $evaluation level]}]
                }]
            }
            lappend cases $case
            incr index
        }
    }
    return $cases
}

# The least working value of each case in ps from the log of a search
proc ::constraints::values {name cornername pin kind edge log {options {}}} {
    set scenarios [Scenarios $name $pin $kind $edge $options]
    set vdd [dict get [corner $cornername] vdd]
    set cases [Cases $scenarios]
    set states [llength $cases]
    set all [parse $log [llength [dict get [lindex $scenarios 0] evaluations]] $states]
    set values {}
    set state 0
    foreach scenario $cases {
        incr state
        lassign [dict get $scenario bracket] violating safe
        set trials [Of $all $state]
        set where [expr {$states == 1 ? "" : " of state $state"}]
        if {![llength $trials]} {
            error "constraints: the log has no trial$where"
        }
        if {[dict get [lindex $trials 0] value] != $safe} {
            error "constraints: the first trial$where is not the reference at $safe ps"
        }
        set judged [judge $vdd $scenario $trials]
        if {[llength $judged] < 2} {
            error "constraints: the log has only the reference trial$where"
        }
        if {[dict get [lindex $judged 1] value] != $violating || [dict get [lindex $judged 1] works]} {
            error "constraints: the trial at the violating end, $violating ps$where, does not fail"
        }
        lappend values [least $judged]
    }
    return $values
}

# The worst of the states' values: the greatest, since every kind is violated toward smaller values
proc ::constraints::worst {values} {
    if {![llength $values]} {
        error "constraints: no value to take the worst of"
    }
    return [tcl::mathfunc::max {*}$values]
}

# The constraint in ns from the log of a search, the worst of its cases
proc ::constraints::result {name cornername pin kind edge log {options {}}} {
    return [expr {[worst [values $name $cornername $pin $kind $edge $log $options]] / 1000.0}]
}

# The constraint in ns at each data slew of a search, the worst of its states
proc ::constraints::by_slew {name cornername pin kind edge log {options {}}} {
    variable Slew
    set found [values $name $cornername $pin $kind $edge $log $options]
    set slews [expr {[dict exists $options slews] ? [dict get $options slews] : [list $Slew]}]
    set states [expr {[llength $found] / [llength $slews]}]
    set result {}
    foreach slew $slews {
        lappend result [expr {[worst [lrange $found 0 $states-1]] / 1000.0}]
        set found [lrange $found $states end]
    }
    return $result
}

# A stated value at one data slew, in ns: a number, or a table
# {index {SLEW ...} values {VALUE ...}} between whose points it is linear
proc ::constraints::at {stated slew} {
    if {[llength $stated] == 1} {
        return $stated
    }
    set index [dict get $stated index]
    set values [dict get $stated values]
    if {![llength $index] || [llength $index] != [llength $values]} {
        error "constraints: a table of [llength $index] slews and [llength $values] values"
    }
    if {[llength $index] == 1} {
        return [lindex $values 0]
    }
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        if {$high <= $low} {
            error "constraints: the table's slews do not rise at $high ns"
        }
    }
    set first [lindex $index 0]
    set last [lindex $index end]
    if {$slew < $first - 1e-9 || $slew > $last + 1e-9} {
        error "constraints: a data slew of $slew ns lies outside the table's $first to $last ns"
    }
    for {set i 1} {$i < [llength $index]} {incr i} {
        set low [lindex $index $i-1]
        set high [lindex $index $i]
        if {$slew <= $high + 1e-9 || $i == [llength $index] - 1} {
            set share [expr {($slew - $low) / ($high - $low)}]
            return [expr {[lindex $values $i-1] + $share * ([lindex $values $i] - [lindex $values $i-1])}]
        }
    }
}

# Waveforms

# An output waveform written by wrdata, as a flat list of ps and volts
proc ::constraints::read_wave {path} {
    set wave {}
    set number 0
    set last ""
    foreach line [split [read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "constraints: $path line $number: expected time and voltage"
        }
        set time [expr {[Number [lindex $fields 0] "$path line $number"] * 1e12}]
        set volts [Number [lindex $fields 1] "$path line $number"]
        if {$last ne "" && $time < $last} {
            error "constraints: $path line $number: time goes back"
        }
        set last $time
        lappend wave $time $volts
    }
    if {[llength $wave] < 4} {
        error "constraints: $path holds no waveform"
    }
    return $wave
}

proc ::constraints::Sample {wave time} {
    # Take a time within 0.001 ps of an end as that end, because ps scaling rounds
    set first [lindex $wave 0]
    set last [lindex $wave end-1]
    if {$time < $first && $first - $time < 0.001} {
        set time $first
    } elseif {$time > $last && $time - $last < 0.001} {
        set time $last
    }
    if {$time < $first || $time > $last} {
        error "constraints: [Ps $time] ps lies outside the waveform"
    }
    foreach {t0 v0} $wave {t1 v1} [lrange $wave 2 end] {
        if {$t1 eq ""} break
        if {$time <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $wave end]
}

# Measures of one evaluation from a waveform, times in ps
#
# The same measures as the deck's: the level when the clock starts to move,
# the level at the closing edge, the delay from the evaluating edge to the
# first mid-swing crossing toward the right rail, and the farthest excursion
# toward the other rail between the closing edge and the window's end. The
# delay needs a final level within limit of the rail, as in verdict.
proc ::constraints::measure {wave evaluation vdd {limit ""}} {
    variable LevelLimit
    variable GlitchLimit
    if {$limit eq ""} {
        set limit $LevelLimit
    }
    set level [dict get $evaluation level]
    set open [dict get $evaluation open]
    set close [dict get $evaluation close]
    set end [dict get $evaluation end]
    set begin [expr {$open - [ramp] / 2.0}]
    set start [Sample $wave $begin]
    set final [Sample $wave $close]

    set window [list [Sample $wave $close] [Sample $wave $end]]
    foreach {time value} $wave {
        if {$time > $close && $time < $end} {
            lappend window $value
        }
    }
    set extreme [tcl::mathfunc::[expr {$level ? "min" : "max"}] {*}$window]

    # Delay only for an output that started and ended right, as in the deck
    set delay -1
    set low [expr {$LevelLimit * $vdd}]
    set high [expr {(1.0 - $LevelLimit) * $vdd}]
    set middle [expr {$GlitchLimit * $vdd}]
    if {$level ? ($start <= $low && $final >= (1.0 - $limit) * $vdd) : ($start >= $high && $final <= $limit * $vdd)} {
        foreach {t0 v0} $wave {t1 v1} [lrange $wave 2 end] {
            if {$t1 eq "" || $t1 < $begin} continue
            set crossed [expr {$level ? ($v0 < $middle && $v1 >= $middle) : ($v0 > $middle && $v1 <= $middle)}]
            if {$crossed} {
                set delay [expr {$t0 + ($middle - $v0) * ($t1 - $t0) / ($v1 - $v0) - $open}]
                break
            }
        }
        if {$delay < 0} {
            error "constraints: the output never crossed mid-swing after [Ps $begin] ps"
        }
    }
    return [dict create start $start level $final delay $delay extreme $extreme]
}

# Evaluations with their times at one shift
proc ::constraints::Evaluations {scenario shift} {
    return [lmap evaluation [dict get $scenario evaluations] {
        dict create open [At [dict get $evaluation open] $shift] \
            close [At [dict get $evaluation close] $shift] \
            end [At [dict get $evaluation end] $shift] level [dict get $evaluation level]
    }]
}

# Outcome of a check run: does the stated value work and does the moved value fail
#
# The waveforms decide; ngspice's own verdicts in the log must agree. The
# stated value must work in every case, and the moved value must fail in at
# least one, the case that set the value.
proc ::constraints::outcome {name cornername pin kind edge folder stated moved {options {}}} {
    set scenarios [Scenarios $name $pin $kind $edge $options]
    set cases [Cases $scenarios]
    set states [llength $cases]
    set all [parse [read_file [file join $folder run.out]] \
        [llength [dict get [lindex $scenarios 0] evaluations]] $states]
    set works 1
    set fails 0
    set state 0
    foreach scenario $cases {
        incr state
        set judged [Outcome $scenario $cornername $folder $stated $moved [Of $all $state] $state $states]
        set works [expr {$works && [dict get $judged works]}]
        set fails [expr {$fails || [dict get $judged fails]}]
    }
    return [dict create works $works fails $fails]
}

# Outcome of one state's three trials from their waveforms
proc ::constraints::Outcome {scenario cornername folder stated moved trials state states} {
    set vdd [dict get [corner $cornername] vdd]
    set count [llength [dict get $scenario evaluations]]
    lassign [dict get $scenario bracket] violating safe
    set values [list $safe $stated $moved]
    set where [expr {$states == 1 ? "" : " of state $state"}]
    if {[llength $trials] != 3} {
        error "constraints: the log has [llength $trials] trials$where, not 3"
    }
    set references {}
    set works {}
    foreach trial $trials value $values number {0 1 2} {
        if {abs([dict get $trial value] - $value) > 1e-6 * max(1.0, abs($value))} {
            error "constraints: trial $number$where ran at [Ps [dict get $trial value]] ps, not [Ps $value] ps"
        }
        set wave [read_wave [file join $folder [Wave $state $number $states]]]
        set measures [lmap evaluation [Evaluations $scenario $value] {
            measure $wave $evaluation $vdd [dict get $scenario limit]
        }]
        if {$number == 0} {
            set reasons [TrialVerdict $vdd $scenario $measures [lrepeat $count ""]]
            if {[llength $reasons]} {
                error "constraints: the reference trial at [Ps $value] ps fails ([join $reasons {, }])"
            }
            set references [lmap measure $measures {dict get $measure delay}]
        } else {
            set reasons [TrialVerdict $vdd $scenario $measures $references]
        }
        set good [expr {![llength $reasons]}]
        if {$good == [dict get $trial bad]} {
            error "constraints: the waveform and ngspice judge the trial at [Ps $value] ps differently"
        }
        lappend works $good
    }
    return [dict create works [lindex $works 1] fails [expr {![lindex $works 2]}]]
}

# The value moved toward its violating side, in ns
#
# The violating side is the smaller value for every kind: later data for
# setup, an earlier change for either hold and a shorter phase for a pulse width.
proc ::constraints::moved {kind value} {
    variable MoveShare
    variable MoveLeast
    if {$kind ni {setup hold hold_evaluate pulse_high pulse_low}} {
        error "constraints: no constraint kind '$kind'"
    }
    return [expr {$value - max($MoveShare * abs($value), $MoveLeast)}]
}

# One row of the check and its verdict
#
# works and fails hold a flag for each end of the phase range, short end
# first. The value must work at every end. One value true over a range of
# phases is tight at the end that sets it only, so the moved value must fail
# at one end at least. A value between two points of a table is only
# interpolated, so it must work and need not be tight (tight 0).
proc ::constraints::row {name pin kind edge stated moved works fails {problem ""} {slew ""} {tight 1}} {
    set yes {0 no 1 yes}
    if {$problem eq "" && (![llength $works] || [llength $works] != [llength $fails])} {
        set problem "no outcome at each end of the phase range"
    }
    if {$problem ne ""} {
        regsub {^constraints: } $problem "" problem
        set verdict "FAIL ($problem)"
        set works -
        set fails -
    } else {
        set verdict [expr {[tcl::mathop::* {*}$works] && (!$tight || [tcl::mathop::+ {*}$fails]) ? "PASS" : "FAIL"}]
        set works [join [lmap flag $works {dict get $yes $flag}] /]
        set fails [join [lmap flag $fails {dict get $yes $flag}] /]
        if {!$tight} {
            append fails " (between points)"
        }
    }
    set stated [expr {$stated eq "" ? "-" : [format %.6g $stated]}]
    set moved [expr {$moved eq "" ? "-" : [format %.6g $moved]}]
    set slew [expr {$slew eq "" ? "-" : $slew}]
    return [format "%-9s %-4s %-13s %-4s %-12s %10s %10s  %-7s %-7s %s" $name $pin $kind $edge $slew $stated $moved $works $fails $verdict]
}

# The points at which one stated constraint is checked: {LABEL SLEWS VALUE TIGHT} each
#
# A scalar holds over every data slew from the least to the greatest, so it
# runs at both at once. A table runs at each of its slews, where it must be
# tight, and between each two, where its interpolated value must work. A
# table must cover the data slews.
proc ::constraints::points {stated least greatest} {
    if {[llength $stated] == 1} {
        return [list [list both [list $least $greatest] $stated 1]]
    }
    set index [dict get $stated index]
    set values [dict get $stated values]
    if {[lindex $index 0] > $least + 1e-9 || [lindex $index end] < $greatest - 1e-9} {
        error "constraints: the table's data slews [lindex $index 0] to [lindex $index end] ns do not cover the data slews $least to $greatest ns"
    }
    set points {}
    foreach slew $index value $values next [lrange $index 1 end] {
        lappend points [list $slew [list $slew] $value 1]
        if {$next ne ""} {
            set middle [format %.6g [expr {($slew + $next) / 2.0}]]
            lappend points [list "mid $middle" [list $middle] [expr {round([at $stated $middle] * 1e6) / 1e6}] 0]
        }
    }
    return $points
}

# Running ngspice

# Write a deck and the kit's start-up file into a run folder, and give the command
proc ::constraints::prepare {name cornername pin kind edge netlist models folder {values {}} {options {}}} {
    set netlist [file normalize $netlist]
    set models [file normalize $models]
    foreach path [list $netlist $models] {
        if {![file readable $path]} {
            error "constraints: cannot read $path"
        }
    }
    set spiceinit [file join [file dirname [file dirname $models]] .spiceinit]
    if {![file readable $spiceinit]} {
        error "constraints: no .spiceinit beside the models at $spiceinit"
    }
    set text [deck $name $cornername $pin $kind $edge $netlist $models $values $options]
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder trial*.dat state*_trial*.dat run.out] {
        file delete $old
    }
    file copy -force $spiceinit [file join $folder .spiceinit]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    return [Command $folder]
}

proc ::constraints::Command {folder} {
    variable TimeLimit
    set folder [file normalize $folder]
    return [list sh -c "cd [list $folder] && exec timeout $TimeLimit env PDK=ihp-sg13g2 ngspice -b deck.sp >run.out 2>&1"]
}

# Message of a failed ngspice command
proc ::constraints::Failure {folder message options} {
    set code [lindex [dict get $options -errorcode] end]
    if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" && $code == 124} {
        return "constraints: ngspice timed out (see $folder/run.out)"
    }
    return "constraints: ngspice failed: [string trim $message] (see $folder/run.out)"
}

# Search one constraint in one ngspice process; the value in ns
proc ::constraints::search {name cornername pin kind edge netlist models folder {options {}}} {
    set start [clock milliseconds]
    set command [prepare $name $cornername $pin $kind $edge $netlist $models $folder {} $options]
    if {[catch {exec {*}$command} message failure]} {
        error [Failure $folder $message $failure]
    }
    set value [result $name $cornername $pin $kind $edge [read_file [file join $folder run.out]] $options]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "constraints: %s %s %s %s at %s: %s ns, %.1f s" $name $pin $kind [Edge $kind $edge] \
        $cornername [format %.6g $value] $seconds]
    return $value
}

# Run prepared folders with at most a number of ngspice processes at once
#
# Gives for each folder its error message, empty on success, and its seconds.
proc ::constraints::run_all {folders workers} {
    variable Done
    set waiting $folders
    set running [dict create]
    set outcomes [dict create]
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $workers} {
            set waiting [lassign $waiting folder]
            set pipe [open |[Command $folder] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list ::constraints::Finished $pipe]
            dict set running $pipe [list $folder [clock milliseconds]]
        }
        vwait ::constraints::Done
        set pipe $Done
        lassign [dict get $running $pipe] folder start
        dict unset running $pipe
        fconfigure $pipe -blocking 1
        set message ""
        if {[catch {close $pipe} text options]} {
            set message [Failure $folder $text $options]
        }
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        dict set outcomes $folder [list $message $seconds]
        puts [format "constraints: %s finished in %.1f s, %d of %d" [file tail $folder] $seconds \
            [dict size $outcomes] [llength $folders]]
    }
    return $outcomes
}

proc ::constraints::Finished {pipe} {
    variable Done
    read $pipe
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        set Done $pipe
    }
}

# Liberty

# The library group of a Liberty file
proc ::constraints::read_liberty {path} {
    return [::liberty::read $path]
}

# Stated constraints of one cell: {pin kind edge value problem} each, with
# an empty problem when the value was found
proc ::constraints::stated {library name} {
    set rows {}
    if {[catch {::liberty::group $library cell $name} cell]} {
        foreach constraint [jobs $name] {
            lappend rows [list {*}$constraint "" $cell]
        }
        return $rows
    }
    foreach constraint [jobs $name] {
        lassign $constraint pin kind edge
        if {[catch {Stated $cell $name $pin $kind $edge} value]} {
            lappend rows [list $pin $kind $edge "" $value]
        } else {
            lappend rows [list $pin $kind $edge $value ""]
        }
    }
    return $rows
}

# One stated value of a cell group, in ns
proc ::constraints::Stated {cell name pin kind edge} {
    Pin $name $pin $kind
    set group [::liberty::group $cell pin $pin]
    if {$kind in {pulse_high pulse_low}} {
        return [::liberty::number $group min_pulse_width_[string range $kind 6 end]]
    }
    set timing [::liberty::group $group timing "" timing_type [timing_type $name $kind] related_pin [clock_pin $name]]
    set constraint [::liberty::group $timing ${edge}_constraint]
    if {[::liberty::name $constraint] eq "scalar"} {
        return [::liberty::scalar $constraint]
    }
    set table [::liberty::table $constraint]
    if {[llength [dict get $table index_2]] || [llength [dict get $table values]] != 1} {
        ::liberty::Fail [dict get $constraint file] [dict get $constraint line] \
            "[::liberty::title $constraint] must be a table over the data pin's transition alone"
    }
    return [dict create index [dict get $table index_1] values [lindex [dict get $table values] 0]]
}

# Check that a library is for the corner and in ns
proc ::constraints::Header {library cornername} {
    set corner [corner $cornername]
    ::liberty::check_header $library [list time_unit 1ns \
        nom_voltage [dict get $corner vdd] nom_temperature [dict get $corner temp]]
}

# Liberty lines of a cell's constraints from a dict of {pin kind edge} to ns
proc ::constraints::clock_lines {name values indent} {
    set lines {}
    foreach kind {pulse_high pulse_low} {
        set key [list [clock_pin $name] $kind -]
        if {[dict exists $values $key]} {
            lappend lines "${indent}min_pulse_width_[string range $kind 6 end] : [format %.6g [dict get $values $key]];"
        }
    }
    return $lines
}

proc ::constraints::timing_lines {name pin values indent} {
    variable DataKinds
    set lines {}
    foreach kind $DataKinds {
        set edges [lmap job [jobs $name] {
            lassign $job job_pin job_kind job_edge
            expr {$job_pin eq $pin && $job_kind eq $kind ? $job_edge : [continue]}
        }]
        if {![llength $edges]} continue
        lappend lines "${indent}timing () \{" "$indent  related_pin : \"[clock_pin $name]\";" \
            "$indent  timing_type : [timing_type $name $kind];"
        foreach edge $edges {
            if {![dict exists $values [list $pin $kind $edge]]} {
                error "constraints: no $kind $edge value for pin $pin of $name"
            }
            lappend lines "$indent  ${edge}_constraint (scalar) \{" \
                "$indent    values (\"[format %.6g [dict get $values [list $pin $kind $edge]]]\");" \
                "$indent  \}"
        }
        lappend lines "$indent\}"
    }
    return $lines
}

# A small library of constraints only, from a dict of cell to values
proc ::constraints::fragment {cornername results netlists} {
    set corner [corner $cornername]
    set lines [list "/* Generated by scripts/constraints.tcl search at $cornername from [join $netlists {, }]; constraints only */"]
    lappend lines "library (ant_constraints_$cornername) \{" "  time_unit : \"1ns\";" \
        "  nom_voltage : [dict get $corner vdd];" "  nom_temperature : [dict get $corner temp];"
    foreach name [lsort [dict keys $results]] {
        set values [dict get $results $name]
        lappend lines "  cell ($name) \{" "    pin ([clock_pin $name]) \{" "      direction : input;" "      clock : true;"
        lappend lines {*}[clock_lines $name $values "      "]
        lappend lines "    \}"
        foreach pin [pins $name] {
            lappend lines "    pin ($pin) \{" "      direction : input;"
            lappend lines {*}[timing_lines $name $pin $values "      "]
            lappend lines "    \}"
        }
        lappend lines "  \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Data slews and phases

# Least output transition of the ANT cells in a library, in ns
#
# Every cell with an ff group counts, and every rise_transition and
# fall_transition table of its outputs.
proc ::constraints::least_slew {library} {
    set least ""
    foreach cell [::liberty::groups $library cell] {
        if {![llength [::liberty::groups $cell ff]]} continue
        foreach pin [::liberty::groups $cell pin "" direction output] {
            foreach timing [::liberty::groups $pin timing] {
                foreach which {rise_transition fall_transition} {
                    foreach table [::liberty::groups $timing $which] {
                        foreach row [dict get [::liberty::table $table] values] {
                            foreach value $row {
                                if {$value <= 0} {
                                    error "constraints: Liberty: a $which of [::liberty::name $cell] is not positive"
                                }
                                if {$least eq "" || $value < $least} {
                                    set least $value
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    if {$least eq ""} {
        error "constraints: Liberty: no output transition of an ANT cell, so no least data slew"
    }
    return $least
}

# The max_transition of a data pin, in ns
proc ::constraints::max_transition {library name pin} {
    set group [::liberty::group [::liberty::group $library cell $name] pin $pin]
    if {[catch {::liberty::number $group max_transition} value]} {
        error "$value, so no greatest data slew"
    }
    if {$value <= 0} {
        error "max_transition of pin ($pin) of $name is not positive"
    }
    return $value
}

# The evaluating phase's pulse width kind of a cell
proc ::constraints::evaluate_pulse {name} {
    return [expr {[dict get [cell $name] evaluate] eq "rise" ? "pulse_high" : "pulse_low"}]
}

# Stimulus options of the runs of one constraint
#
# The data constraints run at the data slews given (least and greatest),
# and the pulse widths need the stated values of the data pins: the setups
# of the pins that move in the evaluating phase's run, at the one data slew
# of that run, and the evaluating-edge hold of those that fall in the
# precharge phase's run. A precharge run takes the least data slew only,
# because a slow falling edge that centres on the short evaluating phase
# before it would already move at its evaluating edge. values is a dict of
# {pin kind edge} to a stated value (see at).
proc ::constraints::run_options {name pin kind edge tv tp slews values} {
    set options [dict create tv $tv tp $tp slews $slews]
    if {$kind ni {pulse_high pulse_low}} {
        return $options
    }
    set movers [lsort -unique [lmap drive [dict get [cell $name] pulse] {lindex $drive 0}]]
    set slew [lindex $slews 0]
    if {[Role $name $kind] eq "evaluate"} {
        if {[llength $slews] != 1} {
            error "constraints: the $kind run of $name needs one data slew, not [llength $slews]"
        }
        set setups {}
        foreach mover $movers {
            foreach sense {rise fall} {
                set key [list $mover setup $sense]
                if {![dict exists $values $key]} {
                    error "constraints: no stated setup $sense of $mover for the $kind run"
                }
                dict set setups $mover $sense [expr {round([at [dict get $values $key] $slew] * 1e6) / 1000.0}]
            }
        }
        return [dict replace $options setups $setups]
    }
    set hold {}
    foreach mover $movers {
        set key [list $mover hold_evaluate fall]
        if {![dict exists $values $key]} {
            error "constraints: no stated hold_evaluate fall of $mover for the $kind run"
        }
        dict set hold $mover fall [expr {round([at [dict get $values $key] $slew] * 1e6) / 1000.0}]
    }
    return [dict replace $options slews [list $slew] hold $hold]
}

# The two ends of the phase range of a check, each a name and stimulus
# options: the shortest evaluating phase (its minimum pulse width, with the
# bench's precharge phase) and the longest allowed half-period on both phases.
# A pulse width takes the other phase's ends.
proc ::constraints::ends {name kind shortest longest} {
    variable Phase
    switch -- [Role $name $kind] {
        evaluate {
            return [list short [dict create tv $Phase tp $Phase] long [dict create tv $longest tp $longest]]
        }
        default {
            return [list short [dict create tv $shortest tp $Phase] long [dict create tv $longest tp $longest]]
        }
    }
}

# Command line

proc ::constraints::Kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "constraints: PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file readable $models]} {
        error "constraints: cannot read $models"
    }
    if {[catch {exec sh -c "command -v ngspice"}]} {
        error "constraints: ngspice is not on the PATH"
    }
    if {[catch {exec sh -c "command -v timeout"}]} {
        error "constraints: timeout is not on the PATH"
    }
    return $models
}

proc ::constraints::Folder {name cornername pin kind edge} {
    if {$edge eq "-"} {
        return ${name}_${cornername}_$kind
    }
    return ${name}_${cornername}_${pin}_${kind}_$edge
}

proc ::constraints::Netlist {name options} {
    if {[dict get $options schematic]} {
        set path [file join cdl $name.cdl]
    } else {
        set path [file join [dict get $options netlists] $name.spice]
    }
    if {![file readable $path]} {
        error "constraints: no netlist $path"
    }
    return $path
}

# Options before the positional arguments
proc ::constraints::Options {argv} {
    variable Slew
    set options [dict create schematic 0 netlists build/extracted workers 2 out build/constraints \
        fragment "" phase lib/ugant_phase.txt slews $Slew pending signoff/pending]
    while {[llength $argv] && [string index [lindex $argv 0] 0] eq "-"} {
        set argv [lassign $argv option]
        switch -- $option {
            -schematic {dict set options schematic 1}
            -netlists - -workers - -out - -fragment - -phase - -slews - -pending {
                if {![llength $argv]} {
                    error "constraints: $option needs a value"
                }
                set argv [lassign $argv value]
                dict set options [string range $option 1 end] $value
            }
            default {error "constraints: unknown option $option"}
        }
    }
    set workers [dict get $options workers]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "constraints: -workers needs a whole number of at least 1"
    }
    return [list $options $argv]
}

# Rows of the check that are open: the keys of library:constraints: rows of
# the pending list, each CELL/CORNER/PIN/KIND/EDGE/POINT
proc ::constraints::open_rows {path} {
    set rows [::steps::open_rows $path constraints]
    foreach row $rows {
        if {[llength [split $row /]] != 6} {
            error "constraints: $path: library:constraints:$row is not library:constraints:CELL/CORNER/PIN/KIND/EDGE/POINT"
        }
    }
    return $rows
}

# Key of one row of the check, its point the first word of its slew label
proc ::constraints::row_key {name cornername pin kind edge label} {
    set point [lindex $label 0]
    return [join [list $name $cornername $pin $kind $edge [expr {$point eq "" ? "-" : $point}]] /]
}

# The verdict of a printed row against the open rows
proc ::constraints::listed {line key open} {
    return [::steps::listed $line $key $open]
}

# The longest allowed half-period in ps from the hold-time script's file
proc ::constraints::longest {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "constraints: cannot read the half-period file $path"
    }
    return [expr {round([::holdtime::read_limit $path] * 1000.0)}]
}

# Search every constraint of some cells at one corner
#
# The data constraints come first, each at every data slew given, then the
# pulse widths with the data at the values just found.
proc ::constraints::main_search {argv} {
    variable Phase
    lassign [Options $argv] options argv
    if {![llength $argv]} {
        error "usage: constraints.tcl search ?options? CORNER ?CELL ...?"
    }
    set cells [lassign $argv cornername]
    corner $cornername
    if {![llength $cells]} {
        set cells [::cells::names ant]
    }
    set models [Kit]
    set slews [dict get $options slews]
    set results [dict create]
    set netlists {}
    set start [clock milliseconds]
    set failures {}
    foreach stage {data clock} {
        set folders {}
        set jobs [dict create]
        foreach name $cells {
            set netlist [Netlist $name $options]
            if {$netlist ni $netlists} {
                lappend netlists $netlist
            }
            foreach constraint [jobs $name] {
                lassign $constraint pin kind edge
                if {($stage eq "data") != ($kind ni {pulse_high pulse_low})} continue
                set values [expr {[dict exists $results $name] ? [dict get $results $name] : {}}]
                if {[catch {run_options $name $pin $kind $edge $Phase $Phase $slews $values} run]} {
                    lappend failures "$name $pin $kind $edge: $run"
                    continue
                }
                set folder [file join [dict get $options out] [Folder $name $cornername $pin $kind $edge]]
                prepare $name $cornername $pin $kind $edge $netlist $models $folder {} $run
                lappend folders $folder
                dict set jobs $folder [list $name $pin $kind $edge $run]
            }
        }
        set outcomes [run_all $folders [dict get $options workers]]
        foreach folder $folders {
            lassign [dict get $jobs $folder] name pin kind edge run
            lassign [dict get $outcomes $folder] message seconds
            if {$message ne ""} {
                lappend failures "$name $pin $kind $edge: $message"
                continue
            }
            set log [read_file [file join $folder run.out]]
            if {[catch {values $name $cornername $pin $kind $edge $log $run} found]} {
                lappend failures "$name $pin $kind $edge: $found (see $folder/run.out)"
                continue
            }
            set value [expr {[worst $found] / 1000.0}]
            dict set results $name [list $pin $kind $edge] $value
            puts [format "constraints: %-9s %-4s %-13s %-4s at %-7s %9s ns  %5.1f s  cases %s ps" \
                $name $pin $kind $edge $cornername [format %.6g $value] $seconds [join $found {, }]]
        }
    }
    puts [format "constraints: searched at %s in %.1f s on %d workers" $cornername \
        [expr {([clock milliseconds] - $start) / 1000.0}] [dict get $options workers]]
    if {[llength $failures]} {
        error [join $failures \n]
    }
    if {[dict get $options fragment] ne ""} {
        set path [dict get $options fragment]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel [fragment $cornername $results $netlists]
        close $channel
        puts "constraints: wrote $path"
    }
    return $results
}

# The bounds of one cell's check from its library: the least data slew, the
# greatest of each data pin, the shortest evaluating phase and the longest
# half-period, in ns and ps; a problem instead where one is missing
proc ::constraints::Bounds {library name longest} {
    set bounds [dict create]
    try {
        dict set bounds least [least_slew $library]
        foreach pin [pins $name] {
            dict set bounds greatest $pin [max_transition $library $name $pin]
        }
        set kind [evaluate_pulse $name]
        dict set bounds shortest [expr {round([Stated [::liberty::group $library cell $name] $name [clock_pin $name] $kind -] * 1000.0)}]
        if {[lindex $longest 0] eq "problem"} {
            error [lindex $longest 1]
        }
        dict set bounds longest $longest
    } on error message {
        regsub {^constraints: } $message "" message
        return [dict create problem "no phase or slew bound: $message"]
    }
    return $bounds
}

# Check each stated constraint of a library against ngspice; 1 when all pass
#
# Each value runs at both ends of the phase range. A scalar runs at the least
# and the greatest data slew, a table at each of its slews and between them,
# and an evaluating pulse width at each data slew with the setups stated
# there. A value must work in every case at both ends, and once moved toward
# its violating side it must fail in some case at one end (see row).
proc ::constraints::main_check {argv} {
    lassign [Options $argv] options argv
    if {[llength $argv] < 2} {
        error "usage: constraints.tcl check ?options? LIBERTY CORNER ?CELL ...?"
    }
    set cells [lassign $argv path cornername]
    corner $cornername
    set open [open_rows [dict get $options pending]]
    if {![llength $cells]} {
        set cells [::cells::names ant]
    }
    foreach name $cells {
        cell $name
    }
    set library [read_liberty $path]
    Header $library $cornername
    if {[catch {longest [dict get $options phase]} longest]} {
        puts "constraints: $longest"
        set longest [list problem $longest]
    }
    puts "constraints: checking $path at $cornername"

    # Read each stated value and prepare its runs
    set rows {}
    set folders {}
    set models ""
    foreach name $cells {
        if {![catch {Netlist $name $options} netlist]} {
            puts "constraints: $name on $netlist"
        }
        set entries [stated $library $name]
        set values [dict create]
        foreach entry $entries {
            lassign $entry pin kind edge value problem
            if {$problem eq ""} {
                dict set values [list $pin $kind $edge] $value
            }
        }
        set bounds [Bounds $library $name $longest]
        if {[dict exists $bounds problem]} {
            puts "constraints: $name: [dict get $bounds problem]"
        } else {
            puts [format "constraints: %s: data slews %s to %s ns, evaluating phase %d ps to %d ps" $name \
                [dict get $bounds least] [join [lsort -unique [dict values [dict get $bounds greatest]]] /] \
                [dict get $bounds shortest] [dict get $bounds longest]]
        }
        foreach entry $entries {
            lassign $entry pin kind edge value problem
            if {$problem eq "" && [dict exists $bounds problem]} {
                set problem [dict get $bounds problem]
            }
            if {$problem ne ""} {
                lappend rows [list $name $pin $kind $edge "" "" "" $problem {} 1]
                continue
            }
            set least [dict get $bounds least]
            if {$kind in {pulse_high pulse_low}} {
                set greatest [tcl::mathfunc::max {*}[dict values [dict get $bounds greatest]]]
                set points [list [list both [list $least $greatest] $value 1]]
            } elseif {[catch {points $value $least [dict get $bounds greatest $pin]} points]} {
                lappend rows [list $name $pin $kind $edge "" "" "" $points {} 1]
                continue
            }
            foreach point $points {
                lassign $point label slews stated tight
                set moved [moved $kind $stated]
                set runs {}
                set problem ""
                if {$kind in {pulse_high pulse_low} && $moved <= 0} {
                    set problem "a pulse width must stay positive when moved"
                }

                # An evaluating pulse width runs once a data slew, each with its own setups
                set groups [list $slews]
                if {$kind in {pulse_high pulse_low} && [Role $name $kind] eq "evaluate"} {
                    set groups [lmap slew $slews {list $slew}]
                }
                foreach {end phases} [ends $name $kind [dict get $bounds shortest] [dict get $bounds longest]] {
                    if {$problem ne ""} break
                    foreach group $groups {
                        set folder [file join [dict get $options out] \
                            check_[Folder $name $cornername $pin $kind $edge]_${end}_[lsearch -exact $slews [lindex $group 0]][expr {[string match mid* $label] ? "m" : ""}]]
                        if {[llength $points] > 1} {
                            append folder _[lsearch -exact $points $point]
                        }
                        if {[catch {run_options $name $pin $kind $edge [dict get $phases tv] [dict get $phases tp] \
                                $group $values} run]} {
                            set problem $run
                            break
                        }
                        set problem [Prepare $name $cornername $pin $kind $edge $options $folder $stated $moved models $run]
                        if {$problem ne ""} break
                        lappend runs $end $folder $run
                        lappend folders $folder
                    }
                }
                lappend rows [list $name $pin $kind $edge $label $stated $moved $problem $runs $tight]
            }
        }
    }

    # Run and judge
    set outcomes [dict create]
    if {[llength $folders]} {
        puts "constraints: [llength $folders] ngspice runs of 3 trials a case, [dict get $options workers] at once"
        set outcomes [run_all $folders [dict get $options workers]]
    }
    set pass 1
    set opened 0
    puts [format "%-9s %-4s %-13s %-4s %-12s %10s %10s  %-7s %-7s %s" cell pin kind edge slew stated moved works fails verdict]
    foreach entry $rows {
        lassign $entry name pin kind edge label value moved problem runs tight
        set works [dict create]
        set fails [dict create]
        foreach {end folder run} $runs {
            if {$problem ne ""} break
            lassign [dict get $outcomes $folder] problem seconds
            if {$problem ne ""} break
            if {[catch {outcome $name $cornername $pin $kind $edge $folder \
                    [expr {$value * 1000.0}] [expr {$moved * 1000.0}] $run} judged]} {
                set problem $judged
                break
            }
            if {![dict exists $works $end]} {
                dict set works $end 1
                dict set fails $end 0
            }
            dict set works $end [expr {[dict get $works $end] && [dict get $judged works]}]
            dict set fails $end [expr {[dict get $fails $end] || [dict get $judged fails]}]
        }
        set line [row $name $pin $kind $edge $value $moved [dict values $works] [dict values $fails] $problem $label $tight]
        lassign [listed $line [row_key $name $cornername $pin $kind $edge $label] $open] line good
        if {!$good} {
            set pass 0
        }
        if {[string match {*OPEN in the pending list*} $line]} {
            incr opened
        }
        puts $line
    }

    # Say OPEN rather than PASS while a listed row fails
    if {!$pass} {
        puts "CONSTRAINTS FAIL"
    } elseif {$opened} {
        puts "CONSTRAINTS OPEN ($opened rows listed in the pending list)"
    } else {
        puts "CONSTRAINTS PASS"
    }
    return $pass
}

# Prepare one check run; the problem, empty when it is ready
proc ::constraints::Prepare {name cornername pin kind edge options folder value moved modelsVar run} {
    upvar 1 $modelsVar models
    try {
        set netlist [Netlist $name $options]
        if {$models eq ""} {
            set models [Kit]
        }
        prepare $name $cornername $pin $kind $edge $netlist $models $folder \
            [list [expr {$value * 1000.0}] [expr {$moved * 1000.0}]] $run
    } on error message {
        return $message
    }
    return ""
}

proc ::constraints::main {argv} {
    set argv [lassign $argv mode]
    switch -- $mode {
        check {return [main_check $argv]}
        search {main_search $argv; return 1}
        default {error "usage: constraints.tcl check|search ?options? ..."}
    }
}

if {[info exists argv0] && [file tail $argv0] eq "constraints.tcl"} {
    if {[catch {::constraints::main $argv} pass]} {
        puts stderr $pass
        if {[lindex $argv 0] eq "check"} {
            puts "CONSTRAINTS FAIL"
        }
        exit 1
    }
    exit [expr {!$pass}]
}
