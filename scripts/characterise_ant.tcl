# Characterisation of the ANT stages

namespace eval ::char {
    # Clock slews (20% to 80%, ns) and loads (pF) of the clock-to-output tables;
    # the slews hold two points more than the kit's, because clock-to-output bends
    # between them
    variable AntSlews {0.0186 0.0966 0.174 0.2517 0.3294 0.4851 0.6408}
    variable AntLoads {0.001 0.0078 0.0156 0.0234 0.0312}

    # Phase length of every ANT run, and the data slew of the pin
    # capacitance toggles and of the launch runs, ns
    variable Phase 4.0
    variable DataSlew 0.174

    # Start of the data in the launch runs, ns after the closing edge. By
    # then every passing N-block has emptied its internal nodes into the
    # footer, which gives the slowest stop and so the latest launch.
    variable LaunchDelay 1.0

    # Largest transient step of the ANT tables, ns. The default of a
    # thousandth of a phase took twice the time, and the two gave the same
    # delays, slews and charges within 0.32% on the ANTN_BUF deck at ss_cold.
    variable AntStepLimit 0.01

    # Move each searched setup, hold and pulse width to its safe side by this
    # much, ns. A search ends within 1 ps of the failing value, and at the
    # other end of the phase range the push-out of a value found at 4 ns
    # differs by a fraction of a ps. The check moves a value by 5 ps at
    # least, which then still lies 2 ps past the searched boundary.
    variable ConstraintMargin 0.003

    # Allowance of a clock-to-output entry against the slowest run at each
    # data start, a share of that run's value or a floor in ns
    variable EntryShare 0.05
    variable EntryFloor 0.002
}

# Edges of an ANT cell: evaluating clock edge, closing edge and the data level
# that makes its N-block pass
proc ::char::AntEdges {name} {
    return [::cells::edges $name]
}

# Candidate passing states of a cell; the tables take the slowest at each point
proc ::char::PassStates {name} {
    return [dict get [cell $name] passes]
}

# Runs of a cell's tables, each {PASS STOP}: a passing state and the
# stopping state that follows it
proc ::char::Runs {name} {
    return [::cells::stop_runs $name]
}

# Whether the N-block of a cell passes at the given pin levels
proc ::char::Passes {name levels} {
    return [::cells::passes $name $levels]
}

# Leakage states in which the cell evaluates and its N-block stops, so that
# its internal node only floats
proc ::char::FloatingStates {name} {
    set cell [cell $name]
    set pins [LeakagePins $name]
    set evaluate [expr {[dict get [AntEdges $name] evaluate] eq "rise" ? 1 : 0}]
    set found {}
    for {set state 0} {$state < (1 << [llength $pins])} {incr state} {
        set levels [dict create]
        set bit 0
        foreach pin $pins {
            dict set levels $pin [expr {($state >> $bit) & 1}]
            incr bit
        }
        if {[dict get $levels [dict get $cell clock]] == $evaluate && ![Passes $name $levels]} {
            lappend found $state
        }
    }
    return $found
}

# The deck for one ANT cell at one corner
#
# Each grid point runs three evaluating phases: the first settles the output,
# the second gives the output's rising edge and the third its falling edge.
# Data moves only in a precharge phase, at each start in turn: a dict of
# clock slew to a list of {delay transition} in ns, the data's 50% point
# after the closing edge's and its 20% to 80% time. Without starts every
# slew has the one start of a launch run.
proc ::char::ant_deck {name cornername netlist models {loads ""} {starts ""}} {
    variable AntSlews
    variable AntLoads
    variable AntStepLimit
    variable Phase
    variable DataSlew
    variable LaunchDelay
    set cell [cell $name]
    set corner [corner $cornername]
    set vdd [dict get $corner vdd]
    set edges [AntEdges $name]
    if {$loads eq ""} {
        set loads $AntLoads
    }
    if {$starts eq ""} {
        foreach slew $AntSlews {
            dict set starts $slew [list [list $LaunchDelay $DataSlew]]
        }
    }
    set count [CheckStarts $name $starts]
    set lines [list "* $name at $cornername, written by scripts/characterise.tcl"]
    lappend lines ".lib \"$models\" mos_[dict get $corner process]"
    lappend lines ".include \"$netlist\"" ".temp [dict get $corner temp]"
    lappend lines ".param vdd=$vdd ph=${Phase}n tr=0.031n dr=[expr {$DataSlew / 0.6}]n cl=1f ld=0 lr=0.29n"
    lappend lines "vss vss 0 0"

    # Integrate with Gear and relaxed step control, because the default steps
    # stall at clock edges where a floating node starts to move
    lappend lines ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-9"

    # Leakage states of the clock and data pins, each an operating point of the cell itself
    set inputs [dict get $cell inputs]
    set pins [LeakagePins $name]
    set states [expr {1 << [llength $pins]}]
    lappend lines ".param [join [lmap pin $pins {string cat dc_$pin=0}] { }]"

    # Clock: evaluating edges at 1, 3 and 5 phases, closing edges between
    set low 0
    set high {{vdd}}
    if {[dict get $edges evaluate] eq "fall"} {
        lassign [list $low $high] high low
    }
    set points [list "0 $low"]
    for {set edge 1} {$edge <= 6} {incr edge} {
        set before [expr {$edge % 2 ? $low : $high}]
        set after [expr {$edge % 2 ? $high : $low}]
        lappend points "{$edge*ph-tr/2} $before" "{$edge*ph+tr/2} $after"
    }
    lappend points "{8*ph} $low"
    lappend lines "vclk clk 0 dc {dc_[dict get $cell clock]} pwl([join $points { }])"

    # Data: the N-block stops, passes, then stops (ANTP) or passes, stops, passes (ANTN).
    # Move data as the stage before launches it, its 50% point ld after the closing
    # edge's and its ramp lr long, then toggle each pin twice in turn in a settled last
    # precharge phase for its capacitance. The passing and stopping states are
    # parameters a pin, so that each run of the cell table runs in turn.
    set runs [Runs $name]
    lassign [lindex $runs 0] pass stop
    lappend lines ".param [join [lmap pin $inputs {string cat "lp_$pin=[dict get $pass $pin] ls_$pin=[dict get $stop $pin]"}] { }]"
    set pincount [llength $inputs]
    set index 0
    foreach pin $inputs {
        set pass "{lp_$pin*vdd}"
        set stopped "{ls_$pin*vdd}"
        if {[dict get $cell evaluate] eq "rise"} {
            set one $stopped
            set two $pass
            set other "{(1-ls_$pin)*vdd}"
        } else {
            set one $pass
            set two $stopped
            set other "{(1-lp_$pin)*vdd}"
        }
        set up [expr {7 + (2 * $index + 0.1) / (2.0 * $pincount)}]
        set back [expr {7 + (2 * $index + 1.1) / (2.0 * $pincount)}]
        lappend lines "vd_$pin d_$pin 0 dc {dc_$pin} pwl(0 $one {2*ph+ld-lr/2} $one {2*ph+ld+lr/2} $two {4*ph+ld-lr/2} $two {4*ph+ld+lr/2} $one {$up*ph} $one {$up*ph+dr} $other {$back*ph} $other {$back*ph+dr} $one)"
        incr index
    }
    set nodes {}
    foreach port [dict get $cell ports] {
        switch -- $port {
            VDD {lappend nodes vdd}
            VSS {lappend nodes vss}
            CLK {lappend nodes clk}
            default {
                if {$port in $inputs} {
                    lappend nodes d_$port
                } else {
                    lappend nodes out
                }
            }
        }
    }
    lappend lines "vdd vdd 0 {vdd}" "xdut $nodes $name" "cload out 0 {cl}"

    # Control: leakage, then every grid point in one process
    lappend lines ".control" "set num_threads=1" "set noinit"
    for {set state 0} {$state < $states} {incr state} {
        set power "$vdd * i(vdd)"
        set bit 0
        foreach pin $pins {
            set level [expr {($state >> $bit) & 1 ? $vdd : 0}]
            lappend lines "alterparam dc_$pin=$level"
            set source [expr {$pin eq [dict get $cell clock] ? "vclk" : "vd_$pin"}]
            append power " + $level * i($source)"
            incr bit
        }
        lappend lines "reset" "op" "let leak = -($power) * 1e12" "echo LEAK $state \$&leak"
    }
    set mid [expr {0.5 * $vdd}]
    set lo [expr {0.2 * $vdd}]
    set hi [expr {0.8 * $vdd}]
    set clock [dict get $edges evaluate]
    set candidate 0
    foreach run $runs {
      lassign $run pass stop
      foreach pin $inputs {
          lappend lines "alterparam lp_$pin=[dict get $pass $pin]" "alterparam ls_$pin=[dict get $stop $pin]"
      }
      for {set start 0} {$start < $count} {incr start} {
        lappend lines "echo STATE $candidate"
        incr candidate
        foreach slew $AntSlews {
          lassign [lindex [dict get $starts $slew] $start] delay transition
          lappend lines "alterparam ld=${delay}n" "alterparam lr=[expr {$transition / 0.6}]n"
          foreach load $loads {
            set ramp [expr {$slew / 0.6}]
            set ph $Phase
            lappend lines "alterparam tr=${ramp}n" "alterparam cl=${load}p" "reset" \
                "tran [format %.4g [expr {$ph / 1000.0}]]n [expr {8 * $ph}]n 0 ${AntStepLimit}n"
            foreach {tag phase edge} {r 3 rise f 5 fall} {
                set from [expr {$phase * $ph - $ramp}]
                set to [expr {($phase + 1) * $ph - $ramp}]
                set close [expr {($phase + 1) * $ph - $ramp / 2.0}]
                set lower [expr {$edge eq "rise" ? $lo : $hi}]
                set upper [expr {$edge eq "rise" ? $hi : $lo}]
                lappend lines \
                    "meas tran d$tag trig v(clk) val=$mid td=${from}n $clock=1 targ v(out) val=$mid td=${from}n $edge=1" \
                    "meas tran s$tag trig v(out) val=$lower td=${from}n $edge=1 targ v(out) val=$upper td=${from}n $edge=1" \
                    "meas tran e$tag integ i(vdd) from=${from}n to=${to}n" \
                    "meas tran q$tag integ i(vclk) from=${from}n to=${to}n" \
                    "meas tran v$tag find v(out) at=${close}n" \
                    "meas tran k$tag integ i(vclk) from=${to}n to=[expr {$to + $ph}]n" \
                    "meas tran g$tag integ i(vdd) from=${to}n to=[expr {$to + $ph}]n"
            }
            lappend lines \
                {*}[CapacitanceMeasures $inputs $ph] \
                "echo APOINT $slew $load rise \$&dr \$&sr \$&er \$&qr \$&vr \$&kr \$&gr fall \$&df \$&sf \$&ef \$&qf \$&vf \$&kf \$&gf [join [lmap pin $inputs {string cat "\$&c_${pin}_1 \$&c_${pin}_2"}] { }]"
          }
        }
      }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The number of starts a slew, the same at every clock slew of the tables.
# A data ramp must begin after its closing clock edge begins and end a
# quarter phase before the next evaluating edge, or it is no launch.
proc ::char::CheckStarts {name starts} {
    variable AntSlews
    variable Phase
    set count ""
    foreach slew $AntSlews {
        if {![dict exists $starts $slew]} {
            error "characterise: $name has no data start at clock slew $slew ns"
        }
        set list [dict get $starts $slew]
        if {$count eq ""} {
            set count [llength $list]
        } elseif {[llength $list] != $count} {
            error "characterise: $name has [llength $list] data starts at clock slew $slew ns, not $count"
        }
        foreach start $list {
            lassign $start delay transition
            if {[llength $start] != 2 || ![string is double -strict $delay] || ![string is double -strict $transition] || $transition <= 0} {
                error "characterise: $name data start '$start' at clock slew $slew ns is not a delay and a positive transition"
            }
            # Allow a femtosecond of rounding, where a start was placed at a bound
            set ramp [expr {$transition / 0.6}]
            if {$delay - $ramp / 2.0 < -$slew / 1.2 - 1e-6} {
                error [format "characterise: %s data start of %g ns with a %g ns transition begins before the closing clock edge at clock slew %g ns" $name $delay $transition $slew]
            }
            if {$delay + $ramp / 2.0 > 0.75 * $Phase + 1e-6} {
                error [format "characterise: %s data start of %g ns with a %g ns transition ends within a quarter phase of the evaluating edge" $name $delay $transition]
            }
        }
    }
    if {$count eq "" || $count < 1} {
        error "characterise: $name has no data start"
    }
    return $count
}

# Measures of each data pin's charge as it toggles in the last precharge phase
proc ::char::CapacitanceMeasures {inputs ph} {
    set count [llength $inputs]
    set measures {}
    set index 0
    foreach pin $inputs {
        set from [expr {7 + $index / double($count)}]
        set middle [expr {7 + ($index + 0.5) / double($count)}]
        set to [expr {7 + ($index + 1.0) / double($count)}]
        lappend measures \
            "meas tran c_${pin}_1 integ i(vd_$pin) from=[expr {$from * $ph}]n to=[expr {$middle * $ph}]n" \
            "meas tran c_${pin}_2 integ i(vd_$pin) from=[expr {$middle * $ph}]n to=[expr {$to * $ph}]n"
        incr index
    }
    return $measures
}

# Turn parsed ANT points into clock-to-output tables and figures
#
# Energies are taken over the evaluating phase of each output edge, less
# leakage, and less the load's CV2 where the output rises. The closing edge's
# energy goes to the clock pin.
proc ::char::ant_tables {name parsed vdd {starts 1}} {
    variable AntSlews
    variable AntLoads
    variable Phase
    # Leave out the state whose evaluating node only floats, because its DC
    # operating point is not a state the cell holds for longer than a phase
    set leak [dict get $parsed leak]
    foreach state [FloatingStates $name] {
        dict unset leak $state
    }
    set out [tables [dict replace $parsed points {} leak $leak] $vdd]
    set leakmean [dict get $out leakmean]
    set points [dict get $parsed apoints]
    set leakage [expr {$leakmean * $Phase * 1e-9}]
    set runs [Runs $name]
    foreach slew $AntSlews {
        set row [dict create]
        foreach load $AntLoads {
            if {![dict exists $points [list $slew $load]]} {
                error "characterise: $name has no point at slew $slew ns, load $load pF"
            }
            set candidates [dict get $points [list $slew $load]]
            set want [expr {[llength $runs] * $starts}]
            if {[dict size $candidates] != $want} {
                error "characterise: $name has [dict size $candidates] runs of its passing and stopping states and data starts at slew $slew ns, load $load pF, not $want"
            }
            foreach edge {rise fall} {
                set p [Slowest $candidates $edge]
                set delay [expr {[dict get $p delay] * 1e9}]
                set transition [expr {[dict get $p transition] * 1e9}]
                if {$delay <= 0 || $transition <= 0} {
                    error "characterise: $name $edge at slew $slew ns, load $load pF is not positive"
                }
                set start_runs {}
                for {set start 0} {$start < $starts} {incr start} {
                    lappend start_runs [Slowest [dict filter $candidates script {candidate -} {expr {$candidate % $starts == $start}}] $edge]
                }
                foreach figure {delay transition} {
                    set values [lmap run $start_runs {expr {[dict get $run $figure] * 1e9}}]
                    set slowest [set $figure]
                    if {[catch {Fit $slowest $values} fitted]} {
                        error "characterise: $name $edge $figure at slew $slew ns, load $load pF: $fitted"
                    }
                    if {$fitted != $slowest} {
                        dict lappend out moved [list $edge $figure $slew $load $slowest $fitted $values]
                    }
                    set $figure $fitted
                }
                set level [dict get $p level]
                if {($edge eq "rise" && $level < 0.9 * $vdd) || ($edge eq "fall" && $level > 0.1 * $vdd)} {
                    error "characterise: $name output $edge at slew $slew ns, load $load pF ends at $level V at the closing edge"
                }
                set energy [expr {-[dict get $p supply] * $vdd * 1e12 - $leakage}]
                if {$edge eq "rise"} {
                    set energy [expr {$energy - $load * $vdd * $vdd}]
                }
                dict lappend row $edge,delay $delay
                dict lappend row $edge,transition $transition
                dict lappend row $edge,energy $energy
                dict lappend row closing,energy [expr {-[dict get $p closing_supply] * $vdd * 1e12 - $leakage}]
            }
        }
        foreach key {rise,delay rise,transition rise,energy fall,delay fall,transition fall,energy} {
            dict lappend out $key [dict get $row $key]
        }
        dict lappend out closing,energy [Mean [dict get $row closing,energy]]
    }

    # Tables of the passing edge in each passing state, the slowest of its
    # runs and data starts, so that a timing analysis finds the earliest
    # output movement of the fastest state
    set passes [PassStates $name]
    if {[llength $passes] > 1} {
        set edge [expr {[::cells::inverts $name] ? "fall" : "rise"}]
        foreach state $passes {
            set mine [lsearch -all -exact [lmap run $runs {lindex $run 0}] $state]
            set delays {}
            set transitions {}
            foreach slew $AntSlews {
                set delay_row {}
                set transition_row {}
                foreach load $AntLoads {
                    set p [Slowest [dict filter [dict get $points [list $slew $load]] script {candidate -} {
                        expr {$candidate / $starts in $mine}
                    }] $edge]
                    lappend delay_row [expr {[dict get $p delay] * 1e9}]
                    lappend transition_row [expr {[dict get $p transition] * 1e9}]
                }
                lappend delays $delay_row
                lappend transitions $transition_row
            }
            dict lappend out states [dict create when [StateWhen $name $state] edge $edge \
                delay $delays transition $transitions]
        }
    }

    # Pin capacitance at the first grid point, from the first run; each data
    # pin's first toggle leaves the level it had in the last evaluation
    set point [lindex [dict values [dict get $points [list [lindex $AntSlews 0] [lindex $AntLoads 0]]]] 0]
    set evaluate [Mean [lmap edge {rise fall} {expr {abs([dict get $point $edge clock])}}]]
    set closing [Mean [lmap edge {rise fall} {expr {abs([dict get $point $edge closing_clock])}}]]
    set cell [cell $name]
    if {[dict get $cell evaluate] eq "rise"} {
        dict set out clock_rise [expr {$evaluate / $vdd * 1e12}]
        dict set out clock_fall [expr {$closing / $vdd * 1e12}]
        set last [lindex $runs 0 1]
    } else {
        dict set out clock_fall [expr {$evaluate / $vdd * 1e12}]
        dict set out clock_rise [expr {$closing / $vdd * 1e12}]
        set last [lindex $runs 0 0]
    }
    set data [dict get $point data]
    if {[llength $data] != 2 * [llength [dict get $cell inputs]]} {
        error "characterise: $name has [llength $data] data charges, not two a data pin"
    }
    foreach pin [dict get $cell inputs] {first second} $data {
        set one [expr {abs($first) / $vdd * 1e12}]
        set two [expr {abs($second) / $vdd * 1e12}]
        if {[dict get $last $pin]} {
            dict set out caps $pin [dict create rise $two fall $one]
        } else {
            dict set out caps $pin [dict create rise $one fall $two]
        }
    }
    return $out
}

# The launch window that one ANT cell gives the other phase at each clock
# slew: its fastest clock-to-output at the least load and its slowest at
# the greater load, over its passing states and both output edges, each
# as {delay transition} in ns. Each output must reach its rail, as in the
# tables.
proc ::char::launch_window {name parsed vdd} {
    variable AntSlews
    set points [dict get $parsed apoints]
    set runs [Runs $name]
    set loads [lsort -unique -real [lmap point [dict keys $points] {lindex $point 1}]]
    if {[llength $loads] != 2} {
        error "characterise: $name launch run has [llength $loads] loads, not its least and its largest"
    }
    set window [dict create]
    foreach slew $AntSlews {
        set ends {}
        foreach load $loads pick {least greatest} {
            if {![dict exists $points [list $slew $load]]} {
                error "characterise: $name launch run has no point at slew $slew ns, load $load pF"
            }
            set candidates [dict get $points [list $slew $load]]
            if {[dict size $candidates] != [llength $runs]} {
                error "characterise: $name launch run has [dict size $candidates] runs of its passing and stopping states at slew $slew ns, load $load pF, not [llength $runs]"
            }
            set found ""
            dict for {candidate point} $candidates {
                foreach edge {rise fall} {
                    set delay [expr {[dict get $point $edge delay] * 1e9}]
                    set transition [expr {[dict get $point $edge transition] * 1e9}]
                    if {$delay <= 0 || $transition <= 0} {
                        error "characterise: $name launch $edge at slew $slew ns, load $load pF is not positive"
                    }
                    set level [dict get $point $edge level]
                    if {($edge eq "rise" && $level < 0.9 * $vdd) || ($edge eq "fall" && $level > 0.1 * $vdd)} {
                        error "characterise: $name launch $edge at slew $slew ns, load $load pF ends at $level V at the closing edge"
                    }
                    if {$found eq "" || ($pick eq "least" ? $delay < [lindex $found 0] : $delay > [lindex $found 0])} {
                        set found [list $delay $transition]
                    }
                }
            }
            lappend ends $found
        }
        dict set window $slew $ends
    }
    return $window
}

# A data start kept inside the precharge phase: its ramp begins no earlier
# than the closing clock ramp at a clock slew and ends a quarter phase
# before the next evaluating edge. A later launch stops the cell as the
# latest kept one does, because the N-block's internal nodes have emptied
# by then, and data still moving at the evaluating edge is a setup case.
proc ::char::Placed {start slew} {
    variable Phase
    lassign $start delay transition
    set half [expr {$transition / 0.6 / 2.0}]
    set earliest [expr {$half - $slew / 1.2}]
    set latest [expr {0.75 * $Phase - $half}]
    if {$earliest > $latest} {
        error [format "characterise: a data transition of %g ns does not fit the precharge phase at clock slew %g ns" $transition $slew]
    }
    return [list [expr {min(max($delay, $earliest), $latest)}] $transition]
}

# Data starts of the cells that evaluate on one edge: per clock slew the
# earliest and the latest launch of the cells of the other edge, from
# their launch windows, a dict of cell to window, each kept inside the
# precharge phase
proc ::char::starts {windows} {
    variable AntSlews
    if {![dict size $windows]} {
        error "characterise: no launch window of the other phase"
    }
    set starts [dict create]
    foreach slew $AntSlews {
        set earliest ""
        set latest ""
        dict for {name window} $windows {
            if {![dict exists $window $slew]} {
                error "characterise: $name has no launch window at clock slew $slew ns"
            }
            lassign [dict get $window $slew] least greatest
            if {$earliest eq "" || [lindex $least 0] < [lindex $earliest 0]} {
                set earliest $least
            }
            if {$latest eq "" || [lindex $greatest 0] > [lindex $latest 0]} {
                set latest $greatest
            }
        }
        dict set starts $slew [list [Placed $earliest $slew] [Placed $latest $slew]]
    }
    return $starts
}

# A clock-to-output entry that re-simulates at every data start: the
# slowest run's value where it lies within the allowance of each start's
# slowest run, else the middle of the values that do. The data of a fast
# launch can stop the cell with a faster edge than the latest launch, so
# the slowest run alone may lie outside.
proc ::char::Fit {value values} {
    variable EntryShare
    variable EntryFloor
    if {![llength $values]} {
        error "no start to fit"
    }
    set low -Inf
    set high Inf
    foreach other $values {
        set allowed [expr {max($EntryShare * $other, $EntryFloor)}]
        set low [expr {max($low, $other - $allowed)}]
        set high [expr {min($high, $other + $allowed)}]
    }
    if {$low > $high} {
        error [format "no value lies within %g%% or %g ns of every start's slowest run (%s ns)" \
            [expr {100 * $EntryShare}] $EntryFloor [join [lmap other $values {format %.6g $other}] {, }]]
    }
    if {$value >= $low && $value <= $high} {
        return $value
    }
    return [expr {($low + $high) / 2.0}]
}

# The edge of the run with the longest delay
proc ::char::Slowest {candidates edge} {
    set slowest ""
    dict for {state point} $candidates {
        set p [dict get $point $edge]
        if {$slowest eq "" || [dict get $p delay] > [dict get $slowest delay]} {
            set slowest $p
        }
    }
    return $slowest
}

# Liberty condition of one passing state, its data pins in the table's order
proc ::char::StateWhen {name state} {
    set terms {}
    foreach pin [dict get [cell $name] inputs] {
        if {![dict exists $state $pin]} {
            error "characterise: $name passing state '$state' has no level of $pin"
        }
        lappend terms [expr {[dict get $state $pin] ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Mean of a list
proc ::char::Mean {values} {
    if {![llength $values]} {
        error "characterise: no value to average"
    }
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# The Liberty lines of one ANT cell after its area and leakage mean
proc ::char::AntLibertyCell {name figures} {
    variable AntSlews
    variable Phase
    set cell [cell $name]
    set edges [AntEdges $name]
    set clock [dict get $cell clock]
    set evaluate [dict get $edges evaluate]
    set close [dict get $edges close]
    set lines {}
    dict for {state power} [dict get $figures leak] {
        lappend lines "    leakage_power () \{" "      value : [Format $power];" \
            "      when : \"[When [LeakagePins $name] $state]\";" "    \}"
    }
    lappend lines "    ff (IQ, IQN) \{" \
        "      clocked_on : \"[expr {$evaluate eq "rise" ? $clock : "!$clock"}]\";" \
        "      next_state : \"[dict get $cell next_state]\";" "    \}"

    # Output with its clock-to-output arc and energies
    lassign [lindex [dict get $cell arcs] 0] from to type
    lappend lines "    pin ($to) \{" "      direction : output;" \
        "      function : \"[dict get $cell function]\";" \
        "      max_capacitance : [Format [AntMaxLoad $name]];" \
        "      timing () \{" "        related_pin : \"$clock\";" "        timing_type : $type;"
    foreach {kind key} {cell_rise rise,delay rise_transition rise,transition cell_fall fall,delay fall_transition fall,transition} {
        lappend lines {*}[Table $kind clock_7x5 [dict get $figures $key] "        " ant]
    }
    lappend lines "      \}"

    # One arc more a passing state, its passing edge only
    if {[dict exists $figures states]} {
        foreach state [dict get $figures states] {
            set edge [dict get $state edge]
            lappend lines "      timing () \{" "        related_pin : \"$clock\";" \
                "        timing_type : $type;" "        when : \"[dict get $state when]\";"
            lappend lines {*}[Table cell_$edge clock_7x5 [dict get $state delay] "        " ant] \
                {*}[Table ${edge}_transition clock_7x5 [dict get $state transition] "        " ant]
            lappend lines "      \}"
        }
    }
    lappend lines "      internal_power () \{" "        related_pin : \"$clock\";"
    foreach {kind key} {rise_power rise,energy fall_power fall,energy} {
        lappend lines {*}[Table $kind clock_energy_7x5 [dict get $figures $key] "        " ant]
    }
    lappend lines "      \}" "    \}"

    # Data inputs with their setups and holds, each true over the data slews
    # that the ANT outputs give, up to the pins' max_transition
    set constraints [dict get $figures constraints]
    lassign [dict get $figures slews] least greatest
    foreach pin [dict get $cell inputs] {
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      max_transition : [Format $greatest];" \
            "      capacitance : [Format [Mean [dict values [dict get $figures caps $pin]]]];" \
            "      rise_capacitance : [Format [dict get $figures caps $pin rise]];" \
            "      fall_capacitance : [Format [dict get $figures caps $pin fall]];"
        foreach kind $::constraints::DataKinds {
            set edges [lmap job [::constraints::jobs $name] {
                lassign $job job_pin job_kind job_edge
                expr {$job_pin eq $pin && $job_kind eq $kind ? $job_edge : [continue]}
            }]
            if {![llength $edges]} continue
            lappend lines "      timing () \{" "        related_pin : \"$clock\";" \
                "        timing_type : [::constraints::timing_type $name $kind];"
            foreach edge $edges {
                set values [dict get $constraints $kind $pin $edge]
                if {[llength $values] != 2} {
                    error "characterise: $name $pin $kind $edge has [llength $values] values, not one a data slew"
                }
                lappend lines "        ${edge}_constraint (constraint_2) \{" \
                    "          index_1 (\"[Format $least], [Format $greatest]\");" \
                    "          values (\"[join [lmap value $values {Format $value}] {, }]\");" "        \}"
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }

    # Clock with its pulse widths and the closing edge's energy
    lappend lines "    pin ($clock) \{" "      direction : input;" "      clock : true;" \
        "      max_transition : [lindex $AntSlews end];" \
        "      capacitance : [Format [Mean [list [dict get $figures clock_rise] [dict get $figures clock_fall]]]];" \
        "      rise_capacitance : [Format [dict get $figures clock_rise]];" \
        "      fall_capacitance : [Format [dict get $figures clock_fall]];" \
        "      min_pulse_width_high : [Format [dict get $constraints pulse_high]];" \
        "      min_pulse_width_low : [Format [dict get $constraints pulse_low]];" \
        "      internal_power () \{" \
        "        ${close}_power (clock_energy_7) \{" \
        "          index_1 (\"[join $AntSlews {, }]\");" \
        "          values (\"[join [lmap value [dict get $figures closing,energy] {Format $value}] {, }]\");" \
        "        \}" "      \}" "    \}"
    return $lines
}

# The Verilog model of one ANT cell
proc ::char::ant_verilog {name figures} {
    variable AntSlews
    variable AntLoads
    variable SpecifyCorner
    set cell [cell $name]
    set edges [AntEdges $name]
    set clock [dict get $cell clock]
    set inputs [dict get $cell inputs]
    set next [dict get $cell next_state]
    lassign [lindex [dict get $cell arcs] 0] from output
    set i 2
    set j 2
    set lib [dict get [corner $SpecifyCorner] lib]
    set evaluate [expr {[dict get $edges evaluate] eq "rise" ? "posedge" : "negedge"}]
    set close [expr {[dict get $edges close] eq "rise" ? "posedge" : "negedge"}]
    set idle [expr {[dict get $edges evaluate] eq "rise" ? "1'b0" : "1'b1"}]
    set constraints [dict get $figures constraints]
    set lines [list "// Generated by scripts/characterise.tcl; specify delays are cell_rise and cell_fall of $lib at [lindex $AntSlews $i] ns and [lindex $AntLoads $j] pF, and checks are its setup, hold and pulse widths"]
    lappend lines "`timescale 1ns/1ps" "`celldefine" "module $name ($clock, [join $inputs {, }], $output);" \
        "  input $clock;" {*}[lmap pin $inputs {string cat "  input $pin;"}] "  output $output;" "  reg state;" ""
    lappend lines "  // Evaluate on the [expr {$evaluate eq "posedge" ? "rising" : "falling"}] edge of $clock" \
        "  always @($evaluate $clock) state <= $next;" ""
    lappend lines "  // Make the output unknown when data moves while the stage evaluates, because it is monotonic and not edge-triggered" \
        "  always @([join $inputs { or }]) if ($clock !== $idle) state <= 1'bx;" ""
    if {[dict get $cell function] eq "IQ"} {
        lappend lines "  assign $output = state;" ""
        set polarity +
    } else {
        lappend lines "  assign $output = ~state;" ""
        set polarity -
    }
    set rise [Format [lindex [dict get $figures rise,delay] $i $j]]
    set fall [Format [lindex [dict get $figures fall,delay] $i $j]]
    lappend lines "  specify" \
        "    ($evaluate $clock => ($output ${polarity}: $next)) = ($rise, $fall);"
    set verilog_edges {rise posedge fall negedge}
    foreach job [::constraints::jobs $name] {
        lassign $job pin kind edge
        if {$kind in {pulse_high pulse_low}} continue
        set data "[dict get $verilog_edges $edge] $pin"
        set value [Format [::constraints::worst [dict get $constraints $kind $pin $edge]]]
        switch -- $kind {
            setup {lappend lines "    \$setup($data, $evaluate $clock, $value);"}
            hold {lappend lines "    \$hold($close $clock, $data, $value);"}
            hold_evaluate {lappend lines "    \$hold($evaluate $clock, $data, $value);"}
        }
    }
    lappend lines "    \$width(posedge $clock, [Format [dict get $constraints pulse_high]]);" \
        "    \$width(negedge $clock, [Format [dict get $constraints pulse_low]]);" \
        "  endspecify" "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}
