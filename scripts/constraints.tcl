# ANT cell constraint bench

namespace eval ::constraints {
    # Measurement point, the same as the Liberty tables' constraint point
    variable Slew 0.174
    variable Load 0.0156

    # Phase width in ps; a closing-edge hold is only valid with this phase
    variable Phase 4000

    # Time in ps before the first evaluating edge, for the operating point to settle
    variable Lead 1000

    # Failure limits: final level and glitch as shares of VDD, push-out as a share of the reference delay
    variable LevelLimit 0.1
    variable PushLimit 0.1
    variable GlitchLimit 0.5

    # Move of a stated value toward its violating side: a share of its size, at least this many ns
    variable MoveShare 0.3
    variable MoveLeast 0.005

    # Bisection brackets in ps, violating end first; the safe end is also the reference trial
    variable Brackets {
        setup {-2000 2000}
        hold  {-4500 2000}
        pulse {10 4000}
    }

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

    # Cells: ports in the netlist's order, output, evaluating clock edge and
    # output inverted. Each data pin lists the states of the other data pins
    # in which it alone sets the output. pulse lists the states of the
    # pulse-width runs, each a moving data pin and the levels of the others,
    # whose pass is the cell's slowest. A constraint is searched in every
    # state and the worst value is kept.
    variable Cells {
        ANTP_BUF {
            ports {CLK A X VDD VSS} output X evaluate rise invert 0
            data {A {{}}} pulse {{A {}}}
        }
        ANTN_BUF {
            ports {CLK A Y VDD VSS} output Y evaluate fall invert 1
            data {A {{}}} pulse {{A {}}}
        }
        ANTP_AO21 {
            ports {CLK A1 A2 B1 X VDD VSS} output X evaluate rise invert 0
            data {
                A1 {{A2 1 B1 0}}
                A2 {{A1 1 B1 0}}
                B1 {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}
            }
            pulse {{A1 {A2 1 B1 0}} {A2 {A1 1 B1 0}}}
        }
    }

    variable Clock CLK

    # Constraints of each data pin, then those of the clock pin
    variable DataConstraints {{setup rise} {setup fall} {hold rise} {hold fall}}
    variable ClockConstraints {{pulse_high -} {pulse_low -}}
}

# Tables

proc ::constraints::cell {name} {
    variable Cells
    if {![dict exists $Cells $name]} {
        error "constraints: no ANT cell $name"
    }
    return [dict get $Cells $name]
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
    return [dict keys [dict get [cell $name] data]]
}

# The constraint list of one cell: {PIN kind edge} each, pulse widths on CLK with edge "-"
proc ::constraints::jobs {name} {
    variable DataConstraints
    variable ClockConstraints
    variable Clock
    set jobs {}
    foreach pin [pins $name] {
        foreach constraint $DataConstraints {
            lappend jobs [list $pin {*}$constraint]
        }
    }
    foreach constraint $ClockConstraints {
        lappend jobs [list $Clock {*}$constraint]
    }
    return $jobs
}

# Number of states in which a constraint is searched, each a bisection in the same ngspice run
proc ::constraints::states {name pin kind edge} {
    return [llength [dict get [scenario $name $pin $kind $edge] drives]]
}

# Check that a constraint kind belongs on a pin
proc ::constraints::Pin {name pin kind} {
    variable Clock
    switch -- $kind {
        setup - hold {
            if {$pin ni [pins $name]} {
                error "constraints: $name has no data pin '$pin'"
            }
        }
        pulse_high - pulse_low {
            if {$pin ne $Clock} {
                error "constraints: $kind is a constraint of $Clock, not of '$pin'"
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
proc ::constraints::Drives {name pin kind} {
    set cell [cell $name]
    if {$kind in {pulse_high pulse_low}} {
        set drives [dict get $cell pulse]
    } else {
        set drives [lmap sides [dict get $cell data $pin] {list $pin $sides}]
    }
    if {![llength $drives]} {
        error "constraints: $name has no state for $pin $kind"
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
        setup - hold {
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

# Liberty timing types of a cell's setup and hold
proc ::constraints::timing_type {name kind} {
    set evaluate [dict get [cell $name] evaluate]
    set close [expr {$evaluate eq "rise" ? "falling" : "rising"}]
    switch -- $kind {
        setup {return [expr {$evaluate eq "rise" ? "setup_rising" : "setup_falling"}]}
        hold {return hold_$close}
        default {error "constraints: $kind has no timing type"}
    }
}

# Role of a pulse width: the evaluating phase or the precharge phase
proc ::constraints::Role {name kind} {
    set evaluate [dict get [cell $name] evaluate]
    switch -- $kind {
        setup - hold {return $kind}
        pulse_high {return [expr {$evaluate eq "rise" ? "evaluate" : "precharge"}]}
        pulse_low {return [expr {$evaluate eq "rise" ? "precharge" : "evaluate"}]}
        default {error "constraints: no constraint kind '$kind'"}
    }
}

# Output level for a data level
proc ::constraints::Output {name data} {
    return [expr {[dict get [cell $name] invert] ? !$data : $data}]
}

# Ramp of the straight input edges in ps
proc ::constraints::ramp {} {
    variable Slew
    return [expr {round($Slew / 0.6 * 1000.0)}]
}

# Stimulus of one constraint
#
# Every time is a pair {BASE COEF} in ps, standing for BASE + COEF * shift,
# where shift is the value under test in ps: the setup (data change before
# the evaluating edge), the hold (data change after the closing edge) or the
# width of the phase under test. Clock edges alternate from the precharge
# level. Each judged evaluation names its evaluating edge (open), closing
# edge (close), the end of its glitch window and the output level it must
# reach, from the other rail. In each state (drives) the data waveform moves
# one pin, and the other data pins stay at levels that leave the output to it.
proc ::constraints::scenario {name pin kind edge} {
    variable Phase
    variable Lead
    variable Brackets
    set edge [Edge $kind $edge]
    Pin $name $pin $kind
    set drives [Drives $name $pin $kind]
    set ramp [ramp]
    set half [expr {$Phase / 2}]
    set open1 $Lead
    set close1 [expr {$open1 + $Phase}]
    set open2 [expr {$close1 + $Phase}]
    set close2 [expr {$open2 + $Phase}]
    set precharge [expr {[dict get [cell $name] evaluate] eq "rise" ? 0 : 1}]
    set role [Role $name $kind]
    switch -- $role {
        setup {
            # The first evaluation takes the other data level, so the output
            # starts at the other rail. A late rise is a late pass, which pushes
            # the output out. A late fall is a late stop: the N-block still
            # conducts after the evaluating edge, discharging AP (ANTP) or
            # raising AN (ANTN), and the latch keeps a wrong pass.
            set final [expr {$edge eq "rise"}]
            set clock [list [list $open1 0] [list $close1 0] [list $open2 0] [list $close2 0]]
            set data [dict create start [expr {!$final}] edges [list [list $open2 -1]]]
            set evaluations [list [dict create open [list $open2 0] close [list $close2 0] \
                end [list [expr {$close2 + $Phase}] 0] level [Output $name $final]]]
            set stop [list [expr {$close2 + $Phase}] 0]
            set bracket [dict get $Brackets setup]
            set range [list [expr {$ramp - $Phase}] [expr {$Phase - $ramp}]]
        }
        hold {
            # After the closing edge the data goes back to the level of the
            # first evaluation, which put the output at the other rail. A rise
            # disturbs a stop: while the clock still evaluates it discharges
            # the floating AP (ANTP) or raises the floating AN (ANTN) and flips
            # the output. A fall cuts a pass short, and does no harm once NM3P
            # (ANTP) or PM3N (ANTN) holds it, so that hold lies about a phase
            # before the closing edge.
            set final [expr {$edge eq "rise"}]
            set clock [list [list $open1 0] [list $close1 0] [list $open2 0] [list $close2 0]]
            set data [dict create start $final edges [list [list [expr {$open2 - $half}] 0] [list $close2 1]]]
            set evaluations [list [dict create open [list $open2 0] close [list $close2 0] \
                end [list [expr {$close2 + $Phase}] 0] level [Output $name [expr {!$final}]]]]
            set stop [list [expr {$close2 + $Phase}] 0]
            set bracket [dict get $Brackets hold]
            set range [list [expr {$ramp - $Phase - $half}] [expr {$Phase - $ramp}]]
        }
        evaluate {
            # A pass and then a stop in short evaluating phases, each from the
            # other rail, with the data moving in the middle of the precharge
            # phases
            set open3 [expr {$open2 + $Phase}]
            set clock [list [list $open1 0] [list $close1 0] [list $open2 0] [list $open2 1] \
                [list $open3 1] [list $open3 2]]
            set data [dict create start 0 edges [list [list [expr {$close1 + $half}] 0] \
                [list [expr {$open2 + $half}] 1]]]
            set evaluations [list \
                [dict create open [list $open2 0] close [list $open2 1] end [list $open3 1] \
                    level [Output $name 1]] \
                [dict create open [list $open3 1] close [list $open3 2] \
                    end [list [expr {$open3 + $Phase}] 2] level [Output $name 0]]]
            set stop [list [expr {$open3 + $Phase}] 2]
            set bracket [dict get $Brackets pulse]
            set range [list 0 [expr {2 * $Phase}]]
        }
        precharge {
            # A pass, a short precharge and a stop. Only a pass leaves nodes to
            # restore (AP low and BP high in ANTP, AN high and BN low in ANTN).
            # The data falls a quarter phase before the close of the pass, which
            # a latched pass ignores, so that it stays clear of the short phase.
            set clock [list [list $open1 0] [list $close1 0] [list $close1 1] \
                [list [expr {$close1 + $Phase}] 1]]
            set data [dict create start 1 edges [list [list [expr {$close1 - $Phase / 4}] 0]]]
            set evaluations [list [dict create open [list $close1 1] \
                close [list [expr {$close1 + $Phase}] 1] end [list [expr {$close1 + 2 * $Phase}] 1] \
                level [Output $name 0]]]
            set stop [list [expr {$close1 + 2 * $Phase}] 1]
            set bracket [dict get $Brackets pulse]
            set range [list 0 [expr {2 * $Phase}]]
        }
    }
    return [dict create precharge $precharge clock $clock drives $drives data $data \
        evaluations $evaluations stop $stop bracket $bracket range $range]
}

# A time pair at one shift, in ps
proc ::constraints::At {pair shift} {
    lassign $pair base coef
    return [expr {$base + $coef * $shift}]
}

# Refuse a shift that the stimulus cannot make
proc ::constraints::Valid {scenario shift} {
    set ramp [ramp]
    lassign [dict get $scenario range] least most
    if {$shift <= $least || $shift > $most} {
        error "constraints: [Ps $shift] ps is outside the bench's range $least to $most ps"
    }
    set times [lmap pair [dict get $scenario data edges] {At $pair $shift}]
    set last [expr {$ramp / 2.0}]
    foreach time $times {
        if {$time - $ramp / 2.0 < $last} {
            error "constraints: data edges overlap at [Ps $shift] ps"
        }
        set last [expr {$time + $ramp / 2.0}]
    }
    if {$last >= [At [dict get $scenario stop] $shift]} {
        error "constraints: a data edge lies past the end at [Ps $shift] ps"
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
proc ::constraints::DataPoints {scenario} {
    set level [dict get $scenario data start]
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    foreach pair [dict get $scenario data edges] {
        lappend points [Time $pair "-ramp/2"] [expr {$level ? "{vdd}" : 0}]
        set level [expr {!$level}]
        lappend points [Time $pair "+ramp/2"] [expr {$level ? "{vdd}" : 0}]
    }
    return $points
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
                set points [lmap {time level} [DataPoints $scenario] {
                    list $time [expr {$level eq "0" ? "{vdd*level_$lower}" : "{vdd*(level_$lower+move_$lower)}"}]
                }]
                lappend lines "vdrive_$lower drive_$lower 0 pwl([join [concat {*}$points] { }])"
            } else {
                dict set nodes $pin hold_$lower
                lappend lines "vhold_$lower hold_$lower 0 {vdd*level_$lower}"
            }
        }
    }
    if {"data" in [dict values $nodes]} {
        set lines [linsert $lines 0 "vdata data 0 pwl([join [DataPoints $scenario] { }])"]
    }
    if {[llength [lindex $states 0]]} {
        set lines [linsert $lines 0 ".param [join [lmap {key value} [lindex $states 0] {string cat $key = $value}] { }]"]
    }
    return [dict create lines $lines nodes $nodes states $states]
}

# The deck node of a cell port
proc ::constraints::Node {cell nodes port} {
    variable Clock
    if {$port eq $Clock} {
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
            set levelbad "level$j lt $high"
            set glitchbad "extreme$j lt $middle"
            set extreme min
            set direction rise
        } else {
            set startbad "start$j lt $high"
            set levelbad "level$j gt $low"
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

# The deck of one constraint
#
# With no values it bisects between the bracket's ends; with values (in ps)
# it runs the safe end and then each value, writing each trial's output
# waveform, for the check.
proc ::constraints::deck {name cornername pin kind edge netlist models {values {}}} {
    variable Load
    set cell [cell $name]
    set corner [corner $cornername]
    set edge [Edge $kind $edge]
    set scenario [scenario $name $pin $kind $edge]
    set vdd [dict get $corner vdd]
    lassign [dict get $scenario bracket] violating safe
    foreach value [concat [list $violating $safe] $values] {
        Valid $scenario $value
    }
    set lines [list "* $name $pin $kind $edge at $cornername, written by scripts/constraints.tcl"]
    lappend lines ".lib \"$models\" mos_[dict get $corner process]" \
        ".include \"$netlist\"" ".temp [dict get $corner temp]" \
        ".param vdd=$vdd ramp=[ramp] shift=$safe" \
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
    lappend lines "xdut $nodes $name" "cload out 0 ${Load}p"
    lappend lines ".control" "set num_threads=1" "set noinit" "set numdgt=12"

    # One search or check a state, each announced in the log when there are several
    set states [dict get $sources states]
    set state 0
    foreach parameters $states {
        incr state
        if {[llength $states] > 1} {
            lappend lines "echo STATE $state"
            foreach {key value} $parameters {
                lappend lines "alterparam $key = $value"
            }
        }
        lappend lines {*}[Loop $scenario $vdd $values $state [llength $states]]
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

# Trials of one search: the two bracket ends and the halvings to 1 ps, in each state
proc ::constraints::trials {name pin kind edge} {
    set scenario [scenario $name $pin $kind $edge]
    lassign [dict get $scenario bracket] violating safe
    set width [expr {$safe - $violating}]
    set halvings 0
    while {$width > 1} {
        set width [expr {($width + 1) / 2}]
        incr halvings
    }
    return [expr {(2 + $halvings) * [llength [dict get $scenario drives]]}]
}

# ngspice processes and trials of one cell at one corner
proc ::constraints::runs {name} {
    set trials 0
    set constraints [jobs $name]
    foreach constraint $constraints {
        lassign $constraint pin kind edge
        incr trials [trials $name $pin $kind $edge]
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
proc ::constraints::verdict {vdd expected measures reference} {
    variable LevelLimit
    variable PushLimit
    variable GlitchLimit
    set low [expr {$LevelLimit * $vdd}]
    set high [expr {(1.0 - $LevelLimit) * $vdd}]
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
        if {$level < $high} {lappend reasons level}
        if {$extreme < $middle} {lappend reasons glitch}
    } else {
        if {$start < $high} {lappend reasons start}
        if {$level > $low} {lappend reasons level}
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
        foreach reason [verdict $vdd [dict get $evaluation level] $measure $reference] {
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

# The least working value of each state in ps from the log of a search
proc ::constraints::values {name cornername pin kind edge log} {
    set scenario [scenario $name $pin $kind $edge]
    set vdd [dict get [corner $cornername] vdd]
    set states [llength [dict get $scenario drives]]
    set all [parse $log [llength [dict get $scenario evaluations]] $states]
    lassign [dict get $scenario bracket] violating safe
    set values {}
    for {set state 1} {$state <= $states} {incr state} {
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

# The constraint in ns from the log of a search, the worst of its states
proc ::constraints::result {name cornername pin kind edge log} {
    return [expr {[worst [values $name $cornername $pin $kind $edge $log]] / 1000.0}]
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
# toward the other rail between the closing edge and the window's end.
proc ::constraints::measure {wave evaluation vdd} {
    variable LevelLimit
    variable GlitchLimit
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
    if {$level ? ($start <= $low && $final >= $high) : ($start >= $high && $final <= $low)} {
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
# stated value must work in every state, and the moved value must fail in at
# least one, the state that set the value.
proc ::constraints::outcome {name cornername pin kind edge folder stated moved} {
    set scenario [scenario $name $pin $kind $edge]
    set states [llength [dict get $scenario drives]]
    set all [parse [read_file [file join $folder run.out]] \
        [llength [dict get $scenario evaluations]] $states]
    set works 1
    set fails 0
    for {set state 1} {$state <= $states} {incr state} {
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
            measure $wave $evaluation $vdd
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
# setup, an earlier change for hold and a shorter phase for a pulse width.
proc ::constraints::moved {kind value} {
    variable MoveShare
    variable MoveLeast
    if {$kind ni {setup hold pulse_high pulse_low}} {
        error "constraints: no constraint kind '$kind'"
    }
    return [expr {$value - max($MoveShare * abs($value), $MoveLeast)}]
}

# One row of the check and its verdict
proc ::constraints::row {name pin kind edge stated moved works fails {problem ""}} {
    set yes {0 no 1 yes}
    if {$problem ne ""} {
        regsub {^constraints: } $problem "" problem
        set verdict "FAIL ($problem)"
        set works -
        set fails -
    } else {
        set verdict [expr {$works && $fails ? "PASS" : "FAIL"}]
        set works [dict get $yes $works]
        set fails [dict get $yes $fails]
    }
    set stated [expr {$stated eq "" ? "-" : [format %.6g $stated]}]
    set moved [expr {$moved eq "" ? "-" : [format %.6g $moved]}]
    return [format "%-9s %-4s %-10s %-4s %10s %10s  %-5s %-5s %s" $name $pin $kind $edge $stated $moved $works $fails $verdict]
}

# Running ngspice

# Write a deck and the kit's start-up file into a run folder, and give the command
proc ::constraints::prepare {name cornername pin kind edge netlist models folder {values {}}} {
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
    set text [deck $name $cornername $pin $kind $edge $netlist $models $values]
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
proc ::constraints::search {name cornername pin kind edge netlist models folder} {
    set start [clock milliseconds]
    set command [prepare $name $cornername $pin $kind $edge $netlist $models $folder]
    if {[catch {exec {*}$command} message options]} {
        error [Failure $folder $message $options]
    }
    set value [result $name $cornername $pin $kind $edge [read_file [file join $folder run.out]]]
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

# Tokens of Liberty text: strings, words and punctuation
proc ::constraints::Tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[^\s(){}:;,"]+|[(){}:;,]|\S} $text]
    foreach token $tokens {
        if {$token eq "\""} {
            error "constraints: Liberty: a string is not closed"
        }
    }
    return $tokens
}

proc ::constraints::Unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Statements up to the end of a group: {attribute NAME VALUE},
# {complex NAME ARGS} and {group NAME ARGS BODY}
proc ::constraints::Statements {tokens indexVar} {
    upvar 1 $indexVar index
    set statements {}
    set count [llength $tokens]
    while {$index < $count} {
        set name [lindex $tokens $index]
        if {$name eq "\}"} break
        if {[string index $name 0] eq "\"" || [regexp {^[(){}:;,]$} $name]} {
            error "constraints: Liberty: unexpected '$name'"
        }
        incr index
        set next [lindex $tokens $index]
        if {$next eq ":"} {
            incr index
            set value {}
            while {$index < $count && [lindex $tokens $index] ne ";"} {
                set token [lindex $tokens $index]
                if {[regexp {^[(){}:,]$} $token]} {
                    error "constraints: Liberty: unexpected '$token' in $name"
                }
                lappend value [Unquote $token]
                incr index
            }
            if {$index >= $count} {
                error "constraints: Liberty: no ';' after $name"
            }
            incr index
            lappend statements [list attribute $name [join $value " "]]
        } elseif {$next eq "("} {
            incr index
            set arguments {}
            set argument {}
            while {$index < $count && [lindex $tokens $index] ne ")"} {
                set token [lindex $tokens $index]
                if {$token eq ","} {
                    lappend arguments [join $argument " "]
                    set argument {}
                } elseif {[regexp {^[(){}:;]$} $token]} {
                    error "constraints: Liberty: unexpected '$token' in $name"
                } else {
                    lappend argument [Unquote $token]
                }
                incr index
            }
            if {$index >= $count} {
                error "constraints: Liberty: $name ( is not closed"
            }
            if {[llength $argument] || [llength $arguments]} {
                lappend arguments [join $argument " "]
            }
            incr index
            if {[lindex $tokens $index] eq "\{"} {
                incr index
                set body [Statements $tokens index]
                if {[lindex $tokens $index] ne "\}"} {
                    error "constraints: Liberty: group $name is not closed"
                }
                incr index
                lappend statements [list group $name $arguments $body]
            } else {
                if {[lindex $tokens $index] eq ";"} {
                    incr index
                }
                lappend statements [list complex $name $arguments]
            }
        } else {
            error "constraints: Liberty: expected ':' or '(' after $name"
        }
    }
    return $statements
}

# The library group of Liberty text
proc ::constraints::parse_liberty {text} {
    set tokens [Tokens $text]
    set index 0
    set statements [Statements $tokens index]
    if {$index < [llength $tokens]} {
        error "constraints: Liberty: unexpected '[lindex $tokens $index]'"
    }
    set libraries [Groups $statements library]
    if {[llength $libraries] != 1} {
        error "constraints: Liberty: [llength $libraries] library groups, not 1"
    }
    return [lindex $libraries 0 1]
}

# Bodies of the groups of a type, with their arguments: {ARGS BODY} each
proc ::constraints::Groups {statements type} {
    set found {}
    foreach statement $statements {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $type} {
            lappend found [lrange $statement 2 3]
        }
    }
    return $found
}

# A simple attribute's value, empty when absent
proc ::constraints::Attribute {statements name where} {
    set values {}
    foreach statement $statements {
        if {[lindex $statement 0] eq "attribute" && [lindex $statement 1] eq $name} {
            lappend values [lindex $statement 2]
        }
    }
    if {[llength $values] > 1} {
        error "$name is given [llength $values] times in $where"
    }
    return [lindex $values 0]
}

# The body of the one group of a type and name
proc ::constraints::Group {statements type name where} {
    set bodies {}
    foreach group [Groups $statements $type] {
        lassign $group arguments body
        if {[lindex $arguments 0] eq $name} {
            lappend bodies $body
        }
    }
    if {![llength $bodies]} {
        error "no $type ($name) in $where"
    }
    if {[llength $bodies] > 1} {
        error "$type ($name) is given [llength $bodies] times in $where"
    }
    return [lindex $bodies 0]
}

# A scalar constraint of a timing group, in ns
proc ::constraints::Scalar {timing which where} {
    set groups [Groups $timing $which]
    if {![llength $groups]} {
        error "no $which in $where"
    }
    if {[llength $groups] > 1} {
        error "$which is given [llength $groups] times in $where"
    }
    lassign [lindex $groups 0] arguments body
    if {$arguments ne "scalar"} {
        error "$which in $where is not scalar"
    }
    set values {}
    foreach statement $body {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq "values"} {
            lappend values [lindex $statement 2]
        }
    }
    if {[llength $values] != 1 || [llength [lindex $values 0]] != 1} {
        error "$which in $where needs one values entry with one value"
    }
    return [ValueOf [lindex $values 0 0] "$which in $where"]
}

proc ::constraints::ValueOf {text where} {
    set text [string trim $text]
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        error "'$text' of $where is not a number"
    }
    return [expr {double($text)}]
}

# Stated constraints of one cell: {pin kind edge value problem} each, with
# an empty problem when the value was found
proc ::constraints::stated {library name} {
    set rows {}
    if {[catch {Group $library cell $name library} body]} {
        foreach constraint [jobs $name] {
            lappend rows [list {*}$constraint "" $body]
        }
        return $rows
    }
    foreach constraint [jobs $name] {
        lassign $constraint pin kind edge
        if {[catch {Stated $body $name $pin $kind $edge} value]} {
            lappend rows [list $pin $kind $edge "" $value]
        } else {
            lappend rows [list $pin $kind $edge $value ""]
        }
    }
    return $rows
}

proc ::constraints::Stated {body name pin kind edge} {
    variable Clock
    Pin $name $pin $kind
    set where "pin ($pin) of $name"
    set group [Group $body pin $pin "cell ($name)"]
    if {$kind in {pulse_high pulse_low}} {
        set text [Attribute $group min_pulse_width_[string range $kind 6 end] $where]
        if {$text eq ""} {
            error "no min_pulse_width_[string range $kind 6 end] in $where"
        }
        return [ValueOf $text "min_pulse_width_[string range $kind 6 end] in $where"]
    }
    set type [timing_type $name $kind]
    set timings {}
    foreach timing [Groups $group timing] {
        set timing [lindex $timing 1]
        if {[Attribute $timing timing_type $where] eq $type
                && [Attribute $timing related_pin $where] eq $Clock} {
            lappend timings $timing
        }
    }
    if {![llength $timings]} {
        error "no $type timing from CLK in $where"
    }
    if {[llength $timings] > 1} {
        error "$type timing from CLK is given [llength $timings] times in $where"
    }
    return [Scalar [lindex $timings 0] ${edge}_constraint "$type of $where"]
}

# Check that a library is for the corner and in ns
proc ::constraints::Header {library cornername} {
    set corner [corner $cornername]
    set unit [Attribute $library time_unit library]
    if {$unit ne "1ns"} {
        error "constraints: Liberty time_unit is '$unit', not 1ns"
    }
    foreach {key name} {vdd nom_voltage temp nom_temperature} {
        set text [Attribute $library $name library]
        if {$text eq ""} {
            error "constraints: Liberty has no $name"
        }
        set value [ValueOf $text $name]
        if {abs($value - [dict get $corner $key]) > 1e-6} {
            error "constraints: Liberty $name is $value, not [dict get $corner $key] of corner $cornername"
        }
    }
}

# Liberty lines of a cell's constraints from a dict of {pin kind edge} to ns
proc ::constraints::clock_lines {values indent} {
    variable Clock
    set lines {}
    foreach kind {pulse_high pulse_low} {
        if {[dict exists $values [list $Clock $kind -]]} {
            lappend lines "${indent}min_pulse_width_[string range $kind 6 end] : [format %.6g [dict get $values [list $Clock $kind -]]];"
        }
    }
    return $lines
}

proc ::constraints::timing_lines {name pin values indent} {
    variable Clock
    set lines {}
    foreach kind {setup hold} {
        lappend lines "${indent}timing () \{" "$indent  related_pin : \"$Clock\";" \
            "$indent  timing_type : [timing_type $name $kind];"
        foreach edge {rise fall} {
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
    variable Clock
    set corner [corner $cornername]
    set lines [list "/* Generated by scripts/constraints.tcl search at $cornername from [join $netlists {, }]; constraints only */"]
    lappend lines "library (ant_constraints_$cornername) \{" "  time_unit : \"1ns\";" \
        "  nom_voltage : [dict get $corner vdd];" "  nom_temperature : [dict get $corner temp];"
    foreach name [lsort [dict keys $results]] {
        set values [dict get $results $name]
        lappend lines "  cell ($name) \{" "    pin ($Clock) \{" "      direction : input;" "      clock : true;"
        lappend lines {*}[clock_lines $values "      "]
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
    set options [dict create schematic 0 netlists build/extracted workers 2 out build/constraints fragment ""]
    while {[llength $argv] && [string index [lindex $argv 0] 0] eq "-"} {
        set argv [lassign $argv option]
        switch -- $option {
            -schematic {dict set options schematic 1}
            -netlists - -workers - -out - -fragment {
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

# Search every constraint of some cells at one corner
proc ::constraints::main_search {argv} {
    variable Cells
    lassign [Options $argv] options argv
    if {![llength $argv]} {
        error "usage: constraints.tcl search ?options? CORNER ?CELL ...?"
    }
    set cells [lassign $argv cornername]
    corner $cornername
    if {![llength $cells]} {
        set cells [dict keys $Cells]
    }
    set models [Kit]
    set folders {}
    set jobs [dict create]
    set netlists {}
    foreach name $cells {
        set netlist [Netlist $name $options]
        lappend netlists $netlist
        puts "constraints: $name at $cornername on $netlist, [dict get [runs $name] runs] ngspice runs, [dict get [runs $name] trials] trials at most"
        foreach constraint [jobs $name] {
            lassign $constraint pin kind edge
            set folder [file join [dict get $options out] [Folder $name $cornername $pin $kind $edge]]
            prepare $name $cornername $pin $kind $edge $netlist $models $folder
            lappend folders $folder
            dict set jobs $folder [list $name $pin $kind $edge]
        }
    }
    set start [clock milliseconds]
    set outcomes [run_all $folders [dict get $options workers]]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set results [dict create]
    set failures {}
    foreach folder $folders {
        lassign [dict get $jobs $folder] name pin kind edge
        lassign [dict get $outcomes $folder] message seconds
        if {$message eq ""} {
            set log [read_file [file join $folder run.out]]
            if {[catch {result $name $cornername $pin $kind $edge $log} message]} {
                lappend failures "$name $pin $kind $edge: $message (see $folder/run.out)"
                continue
            }
            set scenario [scenario $name $pin $kind $edge]
            set count [llength [parse $log [llength [dict get $scenario evaluations]] \
                [llength [dict get $scenario drives]]]]
            dict set results $name [list $pin $kind $edge] $message
            puts [format "constraints: %-9s %-4s %-10s %-4s at %-7s %9s ns  %2d trials  %5.1f s" \
                $name $pin $kind $edge $cornername [format %.6g $message] $count $seconds]
            if {[llength [dict get $scenario drives]] > 1} {
                set values [values $name $cornername $pin $kind $edge $log]
                foreach drive [dict get $scenario drives] value $values {
                    lassign $drive mover sides
                    puts [format "constraints: %9s %s moving, %s held: %s ns" "" $mover \
                        [join [lmap {side level} $sides {string cat $side = $level}] {, }] \
                        [format %.6g [expr {$value / 1000.0}]]]
                }
            }
        } else {
            lappend failures "$name $pin $kind $edge: $message"
        }
    }
    puts [format "constraints: %d ngspice runs on %d workers in %.1f s" [llength $folders] \
        [dict get $options workers] $wall]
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

# Check each stated constraint of a library against ngspice; 1 when all pass
proc ::constraints::main_check {argv} {
    variable Cells
    lassign [Options $argv] options argv
    if {[llength $argv] < 2} {
        error "usage: constraints.tcl check ?options? LIBERTY CORNER ?CELL ...?"
    }
    set cells [lassign $argv path cornername]
    corner $cornername
    if {![llength $cells]} {
        set cells [dict keys $Cells]
    }
    foreach name $cells {
        cell $name
    }
    set library [parse_liberty [read_file $path]]
    Header $library $cornername
    puts "constraints: checking $path at $cornername"

    # Read each stated value and prepare its run
    set rows {}
    set folders {}
    set models ""
    foreach name $cells {
        if {![catch {Netlist $name $options} netlist]} {
            puts "constraints: $name on $netlist"
        }
        foreach entry [stated $library $name] {
            lassign $entry pin kind edge value problem
            set moved ""
            set folder ""
            if {$problem eq ""} {
                set moved [moved $kind $value]
                if {$kind in {pulse_high pulse_low} && $moved <= 0} {
                    set problem "a pulse width must stay positive when moved"
                }
            }
            if {$problem eq ""} {
                set folder [file join [dict get $options out] check_[Folder $name $cornername $pin $kind $edge]]
                set problem [Prepare $name $cornername $pin $kind $edge $options $folder $value $moved models]
                if {$problem eq ""} {
                    lappend folders $folder
                }
            }
            lappend rows [list $name $pin $kind $edge $value $moved $problem $folder]
        }
    }

    # Run and judge
    set outcomes [dict create]
    if {[llength $folders]} {
        puts "constraints: [llength $folders] ngspice runs of 3 trials a state, [dict get $options workers] at once"
        set outcomes [run_all $folders [dict get $options workers]]
    }
    set pass 1
    puts [format "%-9s %-4s %-10s %-4s %10s %10s  %-5s %-5s %s" cell pin kind edge stated moved works fails verdict]
    foreach entry $rows {
        lassign $entry name pin kind edge value moved problem folder
        set works 0
        set fails 0
        if {$problem eq ""} {
            lassign [dict get $outcomes $folder] problem seconds
        }
        if {$problem eq ""} {
            if {[catch {outcome $name $cornername $pin $kind $edge $folder \
                    [expr {$value * 1000.0}] [expr {$moved * 1000.0}]} judged]} {
                set problem $judged
            } else {
                set works [dict get $judged works]
                set fails [dict get $judged fails]
            }
        }
        set line [row $name $pin $kind $edge $value $moved $works $fails $problem]
        if {![string match *PASS $line]} {
            set pass 0
        }
        puts $line
    }
    puts [expr {$pass ? "CONSTRAINTS PASS" : "CONSTRAINTS FAIL"}]
    return $pass
}

# Prepare one check run; the problem, empty when it is ready
proc ::constraints::Prepare {name cornername pin kind edge options folder value moved modelsVar} {
    upvar 1 $modelsVar models
    try {
        set netlist [Netlist $name $options]
        if {$models eq ""} {
            set models [Kit]
        }
        prepare $name $cornername $pin $kind $edge $netlist $models $folder \
            [list [expr {$value * 1000.0}] [expr {$moved * 1000.0}]]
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
