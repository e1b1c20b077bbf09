# Liberty arcs against a second simulation

namespace eval ::resim {
    variable Root [file dirname [file dirname [file normalize [info script]]]]

    # Points: cell, corner, input or clock slew (ns) and load (pF), each a
    # grid point of the cell's tables
    variable Points {
        ANTN_AO21 tt      0.0186 0.0156
        ANTN_AO21 tt      0.0966 0.0078
        ANTN_AO21 tt      0.0966 0.0156
        ANTN_AO21 ss      0.0966 0.0156
        ANTN_AO21 ss      0.174  0.0078
        ANTN_AO21 ss      0.174  0.0156
        ANTN_AO21 ss_cold 0.0186 0.0156
        ANTN_AO21 ss_cold 0.0186 0.0078
        ANTN_AO21 ss_cold 0.0186 0.001
        ANTN_AO21 ss_cold 0.0966 0.001
        ANTN_AO21 ss_cold 0.0966 0.0078
        ANTN_AO21 ss_cold 0.0966 0.0156
        ANTN_AO21 ss_cold 0.174  0.001
        ANTN_AO21 ss_cold 0.174  0.0078
        ANTN_AO21 ss_cold 0.174  0.0156
        ANTN_AO21 ss_cold 0.6408 0.001
        ANTN_AO21 ss_cold 0.6408 0.0156
        CKBUF16   tt      2.5074 0.6
    }

    # The specification's allowance of a table entry: a share of the ngspice
    # value, at least the floor in ns
    variable Share 0.05
    variable Floor 0.002

    # Library attributes the decks assume
    variable Header {
        time_unit 1ns capacitive_load_unit {1 pf}
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1
    }

    # ANT stop run: phase, largest step (ns), and the output's distance from
    # a rail as a share of the supply
    variable Phase 4.0
    variable AntStep 0.002
    variable RailShare 0.1

    # Static run: largest steps (ns), the move allowed between them (%), the
    # lead before the first input edge and the settling after each (ns)
    variable StaticSteps {0.001 0.0005}
    variable StepMove 0.1
    variable StaticLead 0.05
    variable StaticSettle 1.0

    variable Starts {earliest latest}
}

source [file join $::resim::Root scripts characterise.tcl]
source [file join $::resim::Root scripts liberty.tcl]
source [file join $::resim::Root scripts steps.tcl]

# Cells

# Every passing state of an ANT cell, its stopping states, and the runs of
# its stop, each {PASS STOP}
proc ::resim::states {name} {
    set passes [::cells::passing_states $name]
    return [dict create passes $passes stops [::cells::get $name stops] \
        runs [::cells::stop_runs $name $passes]]
}

# Output edge of an ANT cell's stop: rise when the output inverts the N-block
proc ::resim::stop_edge {name} {
    return [expr {[::cells::inverts $name] ? "rise" : "fall"}]
}

# Tables that a point of the cell checks
proc ::resim::tables {name} {
    if {[::cells::is_ant $name]} {
        set edge [stop_edge $name]
        return [list cell_$edge ${edge}_transition]
    }
    return {cell_rise rise_transition cell_fall fall_transition}
}

# Key of a row; an ANT row names the start of the data as well
proc ::resim::row_key {name cornername table slew load {start ""}} {
    set parts [list $name $cornername $table $slew $load]
    if {$start ne ""} {
        lappend parts $start
    }
    return [join $parts /]
}

# Liberty

proc ::resim::read_library {path} {
    variable Header
    set library [::liberty::read $path]
    ::liberty::check_header $library $Header
    return $library
}

# The timing group of the checked arc: the clock arc without a condition, or the static arc
proc ::resim::Timing {library name} {
    set cell [::liberty::group $library cell $name]
    if {[::cells::is_ant $name]} {
        set output [lindex [::cells::get $name outputs] 0]
        set related [::cells::get $name clock]
    } else {
        set arcs [::cells::get $name arcs]
        if {[llength $arcs] != 1} {
            error "resim: $name has [llength $arcs] arcs, expected 1"
        }
        lassign [lindex $arcs 0] related output
    }
    set pin [::liberty::group $cell pin $output]
    return [::liberty::group $pin timing "" related_pin $related when ""]
}

# Table entries of one point, a dict of table to value in ns
proc ::resim::entries {library name slew load} {
    set timing [Timing $library $name]
    set result [dict create]
    foreach table [tables $name] {
        dict set result $table [::liberty::entry [::liberty::table [::liberty::group $timing $table]] $slew $load]
    }
    return $result
}

# Launch window of an ANT cell's data: the earliest and latest clock-to-output
# of the ANT cells of the library that evaluate on its closing edge
proc ::resim::window {library name slew} {
    set evaluate [::cells::get $name evaluate]
    set launchers {}
    foreach other [::cells::names ant] {
        if {[::cells::get $other evaluate] ne $evaluate && [llength [::liberty::groups $library cell $other]]} {
            lappend launchers $other
        }
    }
    if {![llength $launchers]} {
        error "resim: [dict get $library file] holds no ANT cell that evaluates on the closing edge of $name"
    }
    set earliest ""
    set latest ""
    foreach other $launchers {
        set output [lindex [::cells::get $other outputs] 0]
        set pin [::liberty::group [::liberty::group $library cell $other] pin $output]
        set largest [::liberty::number $pin max_capacitance]
        set clock [::cells::get $other clock]
        set timings [::liberty::groups $pin timing "" related_pin $clock]
        if {![llength $timings]} {
            error "resim: $other pin $output has no timing related to $clock"
        }
        foreach timing $timings {
            set when [::liberty::attribute $timing when ""]
            set found 0
            foreach edge {rise fall} {
                if {![llength [::liberty::groups $timing cell_$edge]]} continue
                incr found
                set delay [::liberty::table [::liberty::group $timing cell_$edge]]
                set transition [::liberty::table [::liberty::group $timing ${edge}_transition]]
                set source "$other cell_$edge[expr {$when eq "" ? "" : " when $when"}]"
                set first [lindex [dict get $delay index_2] 0]
                set early [dict create delay [::liberty::entry $delay $slew $first] \
                    transition [::liberty::entry $transition $slew $first] load $first source $source]
                set late [dict create delay [::liberty::interpolate $delay $slew $largest] \
                    transition [::liberty::interpolate $transition $slew $largest] load $largest source $source]
                if {$earliest eq "" || [dict get $early delay] < [dict get $earliest delay]} {
                    set earliest $early
                }
                if {$latest eq "" || [dict get $late delay] > [dict get $latest delay]} {
                    set latest $late
                }
            }
            if {!$found} {
                error "resim: $other pin $output has a timing related to $clock without cell_rise or cell_fall"
            }
        }
    }
    return [dict create cells $launchers earliest $earliest latest $latest]
}

# Netlists

# Check that a netlist defines the cell with the ports of the cell table
proc ::resim::check_netlist {path name} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "resim: cannot read the netlist $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\[ \t\]*\\.subckt\[ \t\]+${name}((?:\[ \t\]+\\S+)*)\[ \t\]*\$" $text -> ports]} {
        error "resim: $path has no subckt $name"
    }
    set ports [regexp -all -inline {\S+} $ports]
    set want [::cells::get $name ports]
    if {[string toupper $ports] ne [string toupper $want]} {
        error "resim: subckt $name of $path has ports $ports, expected $want"
    }
}

# ANT stop run

# Times of a data ramp after a closing edge, in ns: begin, middle and end. Its
# middle lies the launching delay after the clock's, and it must not begin
# before the clock ramp does.
proc ::resim::data_ramp {closing clock_slew delay transition} {
    set clock_begin [expr {$closing - $clock_slew / 0.6 / 2.0}]
    set ramp [expr {$transition / 0.6}]
    set middle [expr {$closing + $delay}]
    set begin [expr {$middle - $ramp / 2.0}]
    if {$begin < $clock_begin} {
        error [format "resim: a data ramp of %.4f ns transition launched %.4f ns after the closing edge would begin at %.4f ns, before the clock ramp at %.4f ns" \
            $transition $delay $begin $clock_begin]
    }
    return [list $begin $middle [expr {$middle + $ramp / 2.0}]]
}

# Runs of one ANT point: each run of the cell's stop at both starts of the window
proc ::resim::ant_runs {name slew window} {
    variable Phase
    variable Starts
    set runs {}
    set index 0
    foreach pair [dict get [states $name] runs] {
        lassign $pair state stop
        foreach start $Starts {
            set launch [dict get $window $start]
            set ramps [lmap closing [list [expr {2 * $Phase}] [expr {4 * $Phase}]] {
                data_ramp $closing $slew [dict get $launch delay] [dict get $launch transition]
            }]
            lappend runs [dict create state $index levels $state stop $stop start $start ramps $ramps]
        }
        incr index
    }
    return $runs
}

proc ::resim::Clock {name vdd ramp} {
    variable Phase
    set high $vdd
    set low 0
    if {[::cells::get $name evaluate] eq "fall"} {
        lassign [list $high $low] low high
    }
    set points [list "0 $low"]
    for {set edge 1} {$edge <= 6} {incr edge} {
        set before [expr {$edge % 2 ? $low : $high}]
        set after [expr {$edge % 2 ? $high : $low}]
        set time [expr {$edge * $Phase}]
        lappend points "[Ns [expr {$time - $ramp / 2.0}]] $before" "[Ns [expr {$time + $ramp / 2.0}]] $after"
    }
    return $points
}

proc ::resim::Ns {value} {
    return [format %.9gn $value]
}

proc ::resim::Volts {share vdd} {
    return [format %.6g [expr {$share * $vdd}]]
}

# The deck of one ANT point, every run in one process
proc ::resim::ant_deck {name cornername slew load netlist models runs} {
    variable Phase
    variable AntStep
    set corner [::char::corner $cornername]
    set vdd [dict get $corner vdd]
    set inputs [::cells::get $name inputs]
    set ramp [expr {$slew / 0.6}]
    set lines [list "* $name stop at $cornername, slew $slew ns, load $load pF, written by scripts/resim.tcl"]
    lappend lines ".lib \"$models\" mos_[dict get $corner process]" ".include \"$netlist\"" \
        ".temp [dict get $corner temp]"

    # Tighten the charge and truncation tolerances and relax the current one
    # as the characteriser does, because with Gear and reltol alone the run at
    # the least clock slew stops with a timestep too small at the closing edge
    lappend lines ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-9"

    # Set the first run's data edges, passing and stopping state
    set first [lindex $runs 0]
    lappend lines ".param vdd=$vdd [RunParameters $inputs $first]"
    lappend lines "vss vss 0 0" "vdd vdd 0 {vdd}" "vclk clk 0 pwl([join [Clock $name $vdd $ramp] { }])"

    # Drive the stopping state, then the passing one after the second closing edge
    foreach pin $inputs {
        set level "{ls_$pin*vdd}"
        set pass "{lp_$pin*vdd}"
        lappend lines "vd_$pin d_$pin 0 pwl(0 $level {t2a} $level {t2b} $pass {t4a} $pass {t4b} $level)"
    }
    set nodes [lmap port [::cells::get $name ports] {
        switch -- $port {
            VDD {string cat vdd}
            VSS {string cat vss}
            default {
                if {$port eq [::cells::get $name clock]} {
                    string cat clk
                } elseif {$port in $inputs} {
                    string cat d_$port
                } else {
                    string cat out
                }
            }
        }
    }]
    lappend lines "xdut $nodes $name" "cload out 0 ${load}p"

    # Measure the third evaluation
    set edge [stop_edge $name]
    set evaluate [::cells::get $name evaluate]
    set mid [Volts 0.5 $vdd]
    set lower [Volts [expr {$edge eq "rise" ? 0.2 : 0.8}] $vdd]
    set upper [Volts [expr {$edge eq "rise" ? 0.8 : 0.2}] $vdd]
    set from [Ns [expr {5 * $Phase - $ramp}]]
    set before [Ns [expr {5 * $Phase - $ramp / 2.0}]]
    set after [Ns [expr {6 * $Phase - $ramp / 2.0}]]
    lappend lines ".control" "set num_threads=1" "set noinit"
    foreach run $runs {
        foreach word [RunParameters $inputs $run] {
            lappend lines "alterparam $word"
        }
        lappend lines "reset" "tran [Ns $AntStep] [Ns [expr {6 * $Phase}]] 0 [Ns $AntStep]" \
            "meas tran delay trig v(clk) val=$mid td=$from $evaluate=1 targ v(out) val=$mid td=$from $edge=1" \
            "meas tran slope trig v(out) val=$lower td=$from $edge=1 targ v(out) val=$upper td=$from $edge=1" \
            "meas tran before find v(out) at=$before" \
            "meas tran after find v(out) at=$after" \
            "echo RUN [dict get $run state] [dict get $run start] \$&delay \$&slope \$&before \$&after"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Parameters of one run as NAME=VALUE words: the passing and stopping levels and the data edges
proc ::resim::RunParameters {inputs run} {
    set words {}
    foreach pin $inputs {
        lappend words lp_$pin=[dict get $run levels $pin] ls_$pin=[dict get $run stop $pin]
    }
    foreach ramp [dict get $run ramps] edge {t2 t4} {
        lassign $ramp begin middle end
        lappend words ${edge}a=[Ns $begin] ${edge}b=[Ns $end]
    }
    return $words
}

# Figures of every ANT run in ns and V
proc ::resim::ant_figures {parsed runs} {
    set figures {}
    foreach run $runs {
        set key [list [dict get $run state] [dict get $run start]]
        if {![dict exists $parsed runs $key]} {
            error "resim: the log has no run of state [dict get $run state], [dict get $run start] start"
        }
        lassign [dict get $parsed runs $key] delay slope before after
        if {$delay <= 0 || $slope <= 0} {
            error "resim: state [dict get $run state], [dict get $run start] start: the delay or transition is not positive"
        }
        lappend figures [dict merge $run [dict create delay [expr {$delay * 1e9}] \
            transition [expr {$slope * 1e9}] before $before after $after]]
    }
    return $figures
}

# Whether a run tested the stop: its output at the other rail before the
# third evaluating edge and at its own rail before the closing edge, or
# beyond the rail. A light load is pulled past ground by the footer's
# coupling after the closing edge, which is a level the output really
# starts from. The problems found, none when it did.
proc ::resim::rail_problems {figure vdd edge} {
    variable RailShare
    set own [expr {$edge eq "rise" ? $vdd : 0.0}]
    set other [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set where "[Run $figure], [dict get $figure start] start"
    set problems {}
    foreach {name rail moment} [list before $other "the third evaluating edge" after $own "the closing edge"] {
        set level [dict get $figure $name]
        set inside [expr {$rail == 0.0 ? $level : $vdd - $level}]
        if {$inside > $RailShare * $vdd} {
            lappend problems [format "%s: the output is at %.4f V before %s, not within %g%% of %g V or beyond it, so the run does not test the stop" \
                $where $level $moment [expr {100 * $RailShare}] $rail]
        }
    }
    return $problems
}

proc ::resim::Levels {levels} {
    return [join [lmap {pin level} $levels {string cat $pin=$level}] " "]
}

# A run's passing state and the stopping state that follows it
proc ::resim::Run {figure} {
    return "state [Levels [dict get $figure levels]] stop [Levels [dict get $figure stop]]"
}

# The run of the greatest delay, which gives both figures
proc ::resim::slowest {figures} {
    set slowest ""
    foreach figure $figures {
        if {$slowest eq "" || [dict get $figure delay] > [dict get $slowest delay]} {
            set slowest $figure
        }
    }
    if {$slowest eq ""} {
        error "resim: no run to take the slowest of"
    }
    return $slowest
}

# The slowest run at each start of the window, a dict of start to run
proc ::resim::slowest_by_start {figures} {
    variable Starts
    set result [dict create]
    foreach start $Starts {
        set runs [lmap figure $figures {expr {[dict get $figure start] eq $start ? $figure : [continue]}}]
        if {![llength $runs]} {
            error "resim: no run at the $start start"
        }
        dict set result $start [slowest $runs]
    }
    return $result
}

# Static run

# Times of the static run in ns: lead, ramp, the falling input edge and the end
proc ::resim::static_times {slew} {
    variable StaticLead
    variable StaticSettle
    set ramp [expr {$slew / 0.6}]
    set second [expr {$StaticLead + $ramp + $StaticSettle}]
    return [dict create first $StaticLead ramp $ramp second $second end [expr {$second + $ramp + $StaticSettle}]]
}

# Output edges of a static arc: the one after the rising input, then the other
proc ::resim::static_edges {name} {
    lassign [lindex [::cells::get $name arcs] 0] from to sense
    switch -- $sense {
        positive_unate {return {rise fall}}
        negative_unate {return {fall rise}}
    }
    error "resim: $name arc $from to $to is $sense, not positive_unate or negative_unate"
}

# The deck of one static point, once a largest step
proc ::resim::static_deck {name cornername slew load netlist models} {
    variable StaticSteps
    set corner [::char::corner $cornername]
    set vdd [dict get $corner vdd]
    lassign [lindex [::cells::get $name arcs] 0] from to
    set times [static_times $slew]
    dict with times {}
    set lines [list "* $name at $cornername, slew $slew ns, load $load pF, written by scripts/resim.tcl"]
    lappend lines ".lib \"$models\" mos_[dict get $corner process]" ".include \"$netlist\"" \
        ".temp [dict get $corner temp]" "vss vss 0 0" "vdd vdd 0 $vdd"
    lappend lines "vin in 0 pwl(0 0 [Ns $first] 0 [Ns [expr {$first + $ramp}]] $vdd [Ns $second] $vdd [Ns [expr {$second + $ramp}]] 0)"
    set nodes [lmap port [::cells::get $name ports] {
        switch -- $port {
            VDD {string cat vdd}
            VSS {string cat vss}
            default {
                if {$port eq $from} {
                    string cat in
                } elseif {$port eq $to} {
                    string cat out
                } else {
                    error "resim: $name pin $port is neither $from nor $to"
                }
            }
        }
    }]
    lappend lines "xdut $nodes $name" "cload out 0 ${load}p"
    lassign [static_edges $name] one two
    set mid [Volts 0.5 $vdd]
    set lo [Volts 0.2 $vdd]
    set hi [Volts 0.8 $vdd]
    lappend lines ".control" "set num_threads=1" "set noinit"
    foreach step $StaticSteps {
        lappend lines "tran [Ns $step] [Ns $end] 0 [Ns $step]" \
            "meas tran d1 trig v(in) val=$mid rise=1 targ v(out) val=$mid $one=1" \
            "meas tran d2 trig v(in) val=$mid fall=1 targ v(out) val=$mid $two=1" \
            "meas tran s1 trig v(out) val=[expr {$one eq "rise" ? $lo : $hi}] $one=1 targ v(out) val=[expr {$one eq "rise" ? $hi : $lo}] $one=1" \
            "meas tran s2 trig v(out) val=[expr {$two eq "rise" ? $lo : $hi}] $two=1 targ v(out) val=[expr {$two eq "rise" ? $hi : $lo}] $two=1" \
            "echo STEP [format %g [expr {$step * 1000}]] $one \$&d1 \$&s1 $two \$&d2 \$&s2"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Figures of each step in ns as a dict of step (ps) to table to value
proc ::resim::static_figures {parsed} {
    variable StaticSteps
    set figures [dict create]
    foreach step $StaticSteps {
        set ps [format %g [expr {$step * 1000}]]
        if {![dict exists $parsed steps $ps]} {
            error "resim: the log has no run at a largest step of $ps ps"
        }
        set values [dict create]
        foreach {edge delay transition} [dict get $parsed steps $ps] {
            if {$delay <= 0 || $transition <= 0} {
                error "resim: the $edge figures at $ps ps are not positive"
            }
            dict set values cell_$edge [expr {$delay * 1e9}]
            dict set values ${edge}_transition [expr {$transition * 1e9}]
        }
        dict set figures $ps $values
    }
    return $figures
}

# Move of a figure between the coarse and the fine step, % of the fine one
proc ::resim::step_move {coarse fine} {
    return [expr {100.0 * abs($coarse - $fine) / $fine}]
}

# Why a static row fails whatever the table holds, empty when the step no longer moves its figure
proc ::resim::step_note {coarse fine} {
    variable StepMove
    if {[step_move $coarse $fine] > $StepMove} {
        return "the step still moves the figure"
    }
    return ""
}

# Log

proc ::resim::Number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "resim: $where: '$text' is not a number"
    }
    scan $text %f value
    return $value
}

# Read an ngspice log of either deck. Every line must be known: an error, a
# failed measure or a line not understood fails the whole log.
proc ::resim::parse {log} {
    set result [dict create runs {} steps {}]
    set number 0
    foreach line [split [string map {\r\n \n \r \n} $log] \n] {
        incr number
        set line [string trim $line]
        set where "log line $number"

        # Accept dynamic gmin stepping that fails over to true gmin stepping, which then completes
        if {$line eq "Warning: Dynamic gmin stepping failed"} {
            set fallback $number
            continue
        }
        if {$line eq "Note: True gmin stepping completed" && [info exists fallback]} {
            unset fallback
            continue
        }
        if {[regexp -nocase {failed|error} $line]} {
            error "resim: $where: $line"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "RUN"} {
            if {[llength $fields] != 7} {
                error "resim: $where: expected RUN STATE START DELAY SLOPE BEFORE AFTER, got '$line'"
            }
            lassign $fields - state start
            if {![string is digit -strict $state] || $start ni $::resim::Starts} {
                error "resim: $where: '$state $start' is not a state and a start"
            }
            if {[dict exists $result runs [list $state $start]]} {
                error "resim: $where: state $state, $start start given twice"
            }
            dict set result runs [list $state $start] [lmap value [lrange $fields 3 end] {Number $value $where}]
        } elseif {[lindex $fields 0] eq "STEP"} {
            if {[llength $fields] != 8} {
                error "resim: $where: expected STEP PS EDGE DELAY SLOPE EDGE DELAY SLOPE, got '$line'"
            }
            lassign $fields - step one d1 s1 two d2 s2
            if {[lsort [list $one $two]] ne {fall rise}} {
                error "resim: $where: '$one $two' are not a rising and a falling edge"
            }
            set step [format %g [Number $step $where]]
            if {[dict exists $result steps $step]} {
                error "resim: $where: step $step ps given twice"
            }
            dict set result steps $step [list $one [Number $d1 $where] [Number $s1 $where] \
                $two [Number $d2 $where] [Number $s2 $where]]
        } elseif {$line ne "" && ![Known $line]} {
            error "resim: $where: unparsed line '$line'"
        }
    }
    if {[info exists fallback]} {
        error "resim: log line $fallback: dynamic gmin stepping failed and true gmin stepping did not complete"
    }
    return $result
}

# Lines that ngspice prints on a good run
proc ::resim::Known {line} {
    foreach pattern {
        {^Note: No compatibility mode} {^Circuit: \* } {^Doing analysis at TEMP = \S+ and TNOM = \S+$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$} {^No\. of Data Rows : \d+$}
        {^Reset re-loads circuit } {^ngspice-[0-9]+ done$} {^Reference value :\s+\S+$}
        {^Note: Starting dynamic gmin stepping$} {^Note: Dynamic gmin stepping completed$} {^Note: Starting true gmin stepping$}
        {^(delay|slope|d1|d2|s1|s2)\s+=\s+\S+ targ=\s+\S+ trig=\s+\S+$}
        {^(before|after)\s+=\s+\S+$}
    } {
        if {[regexp -- $pattern $line]} {
            return 1
        }
    }
    return 0
}

# Judging

# Difference of the table from ngspice in % and the verdict
proc ::resim::judge {table ngspice} {
    variable Share
    variable Floor
    if {$ngspice <= 0} {
        error "resim: ngspice value $ngspice is not positive"
    }
    set allowed [expr {max($Share * $ngspice, $Floor)}]
    set difference [expr {100.0 * ($table - $ngspice) / $ngspice}]
    return [list $difference [expr {abs($table - $ngspice) <= $allowed ? "PASS" : "FAIL"}]]
}

proc ::resim::row_line {key table ngspice {note ""}} {
    lassign [judge $table $ngspice] difference verdict
    if {$note ne ""} {
        set verdict "FAIL ($note)"
    }
    return [format "%-52s liberty %9.6f ns  ngspice %9.6f ns  diff %+7.2f%%  %s" $key $table $ngspice $difference $verdict]
}

# Print each row against the open rows and the verdict; the exit code
proc ::resim::report {rows open problems} {
    set pass 1
    set opened 0
    set keys {}
    foreach row $rows {
        lassign $row key line
        lappend keys $key
        lassign [::steps::listed $line $key $open] line good
        if {!$good} {
            set pass 0
        }
        if {[string match {*OPEN in the pending list*} $line]} {
            incr opened
        }
        puts $line
    }
    foreach key $open {
        if {$key ni $keys} {
            puts "resim: library:resim:$key is listed in the pending list but is no row of the check"
            set pass 0
        }
    }
    foreach problem [split [join $problems \n] \n] {
        puts "resim: error: [regsub {^resim: } $problem {}]"
        set pass 0
    }
    if {!$pass} {
        puts "RESIM FAIL"
        return 1
    }
    if {$opened} {
        puts "RESIM OPEN ($opened rows listed in the pending list)"
        return 0
    }
    puts "RESIM PASS"
    return 0
}

# Rows of the check that are open, each CELL/CORNER/TABLE/SLEW/LOAD, and
# an ANT row with the start of its data after them
proc ::resim::open_rows {path} {
    variable Starts
    set rows [::steps::open_rows $path resim]
    foreach row $rows {
        set parts [split $row /]
        if {[llength $parts] != 5 && ([llength $parts] != 6 || [lindex $parts end] ni $Starts)} {
            error "resim: $path: library:resim:$row is not library:resim:CELL/CORNER/TABLE/SLEW/LOAD or CELL/CORNER/TABLE/SLEW/LOAD/START"
        }
    }
    return $rows
}

# Running

proc ::resim::Options {argv} {
    set options [dict create libs lib netlists build/extracted out build/resim pending signoff/pending workers 2]
    while {[llength $argv]} {
        set argv [lassign $argv option]
        if {$option ni {-libs -netlists -out -pending -workers} || ![llength $argv]} {
            error "usage: tclsh scripts/resim.tcl ?-libs DIR? ?-netlists DIR? ?-out DIR? ?-pending FILE? ?-workers N?"
        }
        set argv [lassign $argv value]
        dict set options [string range $option 1 end] $value
    }
    set workers [dict get $options workers]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "resim: -workers needs a whole number of at least 1"
    }
    return $options
}

# Models and the kit's ngspice setup
proc ::resim::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "resim: PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set models [file join $folder models cornerMOSlv.lib]
    set spiceinit [file join $folder .spiceinit]
    foreach path [list $models $spiceinit] {
        if {![file readable $path]} {
            error "resim: cannot read $path"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "resim: ngspice is not on the PATH"
    }
    return [list $models $spiceinit]
}

# Prepare one point: its table entries, window, runs and deck
proc ::resim::prepare {point options libraries} {
    lassign $point name cornername slew load
    set path [file join [dict get $options libs] [::char::library_name $cornername ugant].lib]
    if {![dict exists $libraries $path]} {
        dict set libraries $path [read_library $path]
    }
    set library [dict get $libraries $path]
    set job [dict create name $name corner $cornername slew $slew load $load library $path \
        entries [entries $library $name $slew $load]]
    if {[::cells::is_ant $name]} {
        set window [window $library $name $slew]
        dict set job window $window
        dict set job runs [ant_runs $name $slew $window]
    }
    set netlist [file normalize [file join [dict get $options netlists] $name.spice]]
    check_netlist $netlist $name
    dict set job netlist $netlist
    return [list $job $libraries]
}

proc ::resim::Folder {job} {
    dict with job {}
    return [join [list $name $corner $slew $load] _]
}

# Write each point's run folder and run them, a number at once; each job
# gains its log and wall time, and they return in their order
proc ::resim::run_all {jobs options models spiceinit} {
    variable Done
    set ::env(PDK) ihp-sg13g2
    set waiting {}
    set index 0
    foreach job $jobs {
        dict set job index $index
        incr index
        set run [file join [dict get $options out] [Folder $job]]
        file delete -force $run
        file mkdir $run
        file copy $spiceinit [file join $run .spiceinit]
        set point [lmap key {name corner slew load netlist} {dict get $job $key}]
        if {[::cells::is_ant [dict get $job name]]} {
            set text [ant_deck {*}$point $models [dict get $job runs]]
        } else {
            set text [static_deck {*}$point $models]
        }
        set channel [open [file join $run deck.sp] w]
        puts -nonewline $channel $text
        close $channel
        dict set job folder $run
        lappend waiting $job
    }
    set finished [dict create]
    set running [dict create]
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < [dict get $options workers]} {
            set waiting [lassign $waiting job]
            set run [dict get $job folder]
            puts "resim: [dict get $job name] at [dict get $job corner], slew [dict get $job slew] ns, load [dict get $job load] pF, running in $run"
            set pipe [open |[list sh -c "cd [list $run] && exec ngspice -b deck.sp 2>&1"] r]
            fconfigure $pipe -blocking 0
            set ::resim::Log($pipe) ""
            fileevent $pipe readable [list ::resim::Finished $pipe]
            dict set running $pipe [list $job [clock milliseconds]]
        }
        vwait ::resim::Done
        set pipe $Done
        lassign [dict get $running $pipe] job start
        dict unset running $pipe
        set log $::resim::Log($pipe)
        unset ::resim::Log($pipe)
        fconfigure $pipe -blocking 1
        set failed [catch {close $pipe} message]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set path [file join [dict get $job folder] run.log]
        set channel [open $path w]
        puts -nonewline $channel $log
        close $channel
        dict set job log $log
        dict set job seconds $seconds
        if {$failed} {
            dict set job problem "resim: ngspice failed ($message), see $path"
        }
        puts "resim: [dict get $job name] at [dict get $job corner], slew [dict get $job slew] ns, load [dict get $job load] pF, finished"
        dict set finished [dict get $job index] $job
    }
    return [lmap index [lsort -integer [dict keys $finished]] {dict get $finished $index}]
}

proc ::resim::Finished {pipe} {
    variable Done
    append ::resim::Log($pipe) [read $pipe]
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        set Done $pipe
    }
}

# Judge one finished point: its rows as {KEY LINE}
proc ::resim::point_rows {job} {
    dict with job {}
    if {[info exists problem]} {
        error $problem
    }
    if {[catch {parse $log} parsed]} {
        error "$parsed, see [file join $folder run.log]"
    }
    set vdd [dict get [::char::corner $corner] vdd]
    set rows {}
    if {[::cells::is_ant $name]} {
        set edge [stop_edge $name]
        set figures [ant_figures $parsed $runs]
        set problems {}
        foreach figure $figures {
            puts [format "resim:   %-44s %-8s start  delay %9.6f ns  transition %9.6f ns  output %7.4f V before, %7.4f V at the close" \
                [Run $figure] [dict get $figure start] [dict get $figure delay] \
                [dict get $figure transition] [dict get $figure before] [dict get $figure after]]
            lappend problems {*}[rail_problems $figure $vdd $edge]
        }
        if {[llength $problems]} {
            error [join [lmap problem $problems {string cat "resim: $name at $corner, slew $slew ns, load $load pF, $problem"}] \n]
        }
        dict for {start slowest} [slowest_by_start $figures] {
            puts [format "resim:   slowest at the %s start: %s, delay %.6f ns, transition %.6f ns" \
                $start [Run $slowest] [dict get $slowest delay] [dict get $slowest transition]]
            foreach table [tables $name] figure {delay transition} {
                set key [row_key $name $corner $table $slew $load $start]
                lappend rows [list $key [row_line $key [dict get $entries $table] [dict get $slowest $figure]]]
            }
        }
        return $rows
    }
    set figures [static_figures $parsed]
    lassign [lmap step $::resim::StaticSteps {format %g [expr {$step * 1000}]}] coarse fine
    foreach table [tables $name] {
        set move [step_move [dict get $figures $coarse $table] [dict get $figures $fine $table]]
        puts [format "resim:   %-16s %9.6f ns at %s ps, %9.6f ns at %s ps, moved %.3f%%" $table \
            [dict get $figures $coarse $table] $coarse [dict get $figures $fine $table] $fine $move]
        set note [step_note [dict get $figures $coarse $table] [dict get $figures $fine $table]]
        set key [row_key $name $corner $table $slew $load]
        lappend rows [list $key [row_line $key [dict get $entries $table] [dict get $figures $fine $table] $note]]
    }
    return $rows
}

proc ::resim::main {argv} {
    variable Points
    set options [Options $argv]
    set open [open_rows [dict get $options pending]]

    # Read every table entry and launch window
    set jobs {}
    set libraries [dict create]
    foreach {name cornername slew load} $Points {
        puts "resim: $name at $cornername, slew $slew ns, load $load pF"
        lassign [prepare [list $name $cornername $slew $load] $options $libraries] job libraries
        dict for {table value} [dict get $job entries] {
            puts [format "resim:   %-16s %9.6f ns in %s" $table $value [dict get $job library]]
        }
        if {[dict exists $job window]} {
            set window [dict get $job window]
            puts "resim:   launch window from [join [dict get $window cells] {, }]"
            foreach start $::resim::Starts {
                set launch [dict get $window $start]
                puts [format "resim:   %-8s delay %9.6f ns  transition %9.6f ns  (%s at %g pF)" $start \
                    [dict get $launch delay] [dict get $launch transition] [dict get $launch source] [dict get $launch load]]
            }
            set states [states $name]
            puts "resim:   [llength [dict get $job runs]] runs: [llength [dict get $states passes]] passing states and [llength [dict get $states stops]] stopping states, each at both starts"
        }
        lappend jobs $job
    }

    # Run and judge
    lassign [kit] models spiceinit
    set rows {}
    set problems {}
    foreach job [run_all $jobs $options $models $spiceinit] {
        puts [format "resim: %s at %s, slew %s ns, load %s pF, ngspice took %.1f s" \
            [dict get $job name] [dict get $job corner] [dict get $job slew] [dict get $job load] [dict get $job seconds]]
        if {[catch {point_rows $job} result]} {
            lappend problems $result
            continue
        }
        lappend rows {*}$result
    }
    return [report $rows $open $problems]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    try {
        set code [::resim::main $::argv]
    } on error message {
        puts "resim: error: [regsub {^resim: } $message {}]"
        puts "RESIM FAIL"
        set code 1
    }
    exit $code
}
