# Liberty re-simulation check tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts resim.tcl]
set cases [file join $here cases resim]
source $script

# Helpers

proc case {name} {
    return [file join $::cases $name]
}

proc library {name} {
    return [::resim::read_library [case $name]]
}

proc read_case {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc parsed {name} {
    return [::resim::parse [read_case $name]]
}

# Earliest and latest start as delay, transition, load and source, rounded
proc window_of {name {slew 0.0186}} {
    set window [::resim::window [library $name] ANTN_AO21 $slew]
    set result [list [dict get $window cells]]
    foreach start {earliest latest} {
        set launch [dict get $window $start]
        lappend result [list [format %.6f [dict get $launch delay]] [format %.6f [dict get $launch transition]] \
            [dict get $launch load] [dict get $launch source]]
    }
    return $result
}

# The first runs of an ANTN_AO21 point at the test library's window
proc ant_runs {count {slew 0.6408}} {
    set window [::resim::window [library libs/ugant_ss_1p08V_m40C.lib] ANTN_AO21 $slew]
    return [lrange [::resim::ant_runs ANTN_AO21 $slew $window] 0 [expr {$count - 1}]]
}

proc figure {delay transition {before 0.0} {after 1.08}} {
    return [dict create state 0 levels {A1 1 A2 1 B1 0} stop {A1 1 A2 0 B1 0} start earliest \
        delay $delay transition $transition before $before after $after]
}

proc verdict {table ngspice} {
    return [lindex [::resim::judge $table $ngspice] 1]
}

proc ant_job {log runs} {
    return [dict create name ANTN_AO21 corner ss_cold slew 0.6408 load 0.0156 \
        entries {cell_rise 0.955371 rise_transition 0.917436} runs $runs log [read_case $log] folder $::cases]
}

proc static_job {log} {
    return [dict create name CKBUF16 corner tt slew 2.5074 load 0.6 \
        entries {cell_rise 0.458414 rise_transition 0.189041 cell_fall 0.384262 fall_transition 0.167802} \
        log [read_case $log] folder $::cases]
}

# Verdict words of rows
proc verdicts {rows} {
    return [lmap row $rows {regsub {^.*%\s+} [lindex $row 1] {}}]
}

# Run the command line; its exit status, its first error line and its last line
proc run_check {args} {
    set channel [open |[list [info nameofexecutable] $::script {*}$args 2>@1] r]
    set output [read $channel]
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set lines [split [string trimright $output \n] \n]
    set errors [lsearch -all -inline -regexp $lines {^resim: error:}]
    return [list $status [lindex $errors 0] [lindex $lines end]]
}

proc inputs {} {
    return [list -libs [case libs] -netlists [case netlists] -pending [case pending_empty.txt] \
        -out [file join [temporaryDirectory] resim]]
}

# Cell facts

test resim-1.1 {ANTN_AO21 gives all five passing states and the cell table's three stopping states} -body {
    set states [::resim::states ANTN_AO21]
    list [llength [dict get $states passes]] [dict get $states passes] \
        [dict get $states stops] [expr {[dict get $states stops] eq [::cells::get ANTN_AO21 stops]}]
} -result {5 {{A1 0 A2 0 B1 1} {A1 0 A2 1 B1 1} {A1 1 A2 0 B1 1} {A1 1 A2 1 B1 0} {A1 1 A2 1 B1 1}} {{A1 1 A2 0 B1 0} {A1 0 A2 1 B1 0} {A1 0 A2 0 B1 0}} 1}

test resim-1.4 {every passing state stops with A1 alone, and the A1 and A2 pass also stops with A2 alone and with every input low} -body {
    lmap run [dict get [::resim::states ANTN_AO21] runs] {
        lassign $run pass stop
        list [::resim::Levels $pass] [::resim::Levels $stop]
    }
} -result {{{A1=0 A2=0 B1=1} {A1=1 A2=0 B1=0}} {{A1=0 A2=1 B1=1} {A1=1 A2=0 B1=0}} {{A1=1 A2=0 B1=1} {A1=1 A2=0 B1=0}} {{A1=1 A2=1 B1=0} {A1=1 A2=0 B1=0}} {{A1=1 A2=1 B1=1} {A1=1 A2=0 B1=0}} {{A1=1 A2=1 B1=0} {A1=0 A2=1 B1=0}} {{A1=1 A2=1 B1=0} {A1=0 A2=0 B1=0}}}

test resim-1.5 {a stopping state that passes, or none, fails} -body {
    set saved $::cells::Table
    set result {}
    foreach stops {{{A1 1 A2 0 B1 0} {A1 0 A2 0 B1 1}} {}} {
        dict set ::cells::Table ANTN_AO21 stops $stops
        catch {::resim::states ANTN_AO21} message
        lappend result $message
    }
    set ::cells::Table $saved
    set result
} -result {{cells: the stopping state of ANTN_AO21 (A1 0 A2 0 B1 1) passes} {cells: ANTN_AO21 has no stopping state}}

test resim-1.2 {an IQN cell stops on the rising output, an IQ cell on the falling one, a static cell checks four tables} -body {
    list [::resim::tables ANTN_AO21] [::resim::tables ANTP_BUF] [::resim::tables CKBUF16]
} -result {{cell_rise rise_transition} {cell_fall fall_transition} {cell_rise rise_transition cell_fall fall_transition}}

test resim-1.3 {a row's key names the cell, corner, table, slew and load, and an ANT row its start} -body {
    list [::resim::row_key CKBUF16 tt cell_rise 2.5074 0.6] \
        [::resim::row_key ANTN_AO21 ss_cold rise_transition 0.0186 0.0156 earliest]
} -result {CKBUF16/tt/cell_rise/2.5074/0.6 ANTN_AO21/ss_cold/rise_transition/0.0186/0.0156/earliest}

# Judging

test resim-2.1 {a difference just inside 5% passes and just past fails, in both signs} -body {
    lmap table {1.0499 1.0501 0.9501 0.9499} {verdict $table 1.0}
} -result {PASS FAIL PASS FAIL}

test resim-2.2 {below 40 ps the 2 ps floor rules, just inside passes and just past fails, in both signs} -body {
    lmap table {0.0219 0.0221 0.0181 0.0179} {verdict $table 0.02}
} -result {PASS FAIL PASS FAIL}

test resim-2.3 {the difference is the table's over ngspice in %} -body {
    format %.3f [lindex [::resim::judge 0.917436 0.826569] 0]
} -result {10.993}

test resim-2.4 {a zero ngspice value fails} -body {
    ::resim::judge 0.1 0.0
} -returnCodes error -result {resim: ngspice value 0.0 is not positive}

test resim-2.5 {a row with a note fails even within the allowance} -body {
    ::resim::row_line KEY 1.0 1.0 "the step still moves the figure"
} -match glob -result {KEY * liberty  1.000000 ns  ngspice  1.000000 ns  diff   +0.00%  FAIL (the step still moves the figure)}

# Slowest run

test resim-3.1 {the greater delay gives both figures, in either order} -body {
    set fast [figure 0.90 0.85]
    set slow [figure 0.91 0.8]
    lmap runs [list [list $fast $slow] [list $slow $fast]] {
        set run [::resim::slowest $runs]
        list [dict get $run delay] [dict get $run transition]
    }
} -result {{0.91 0.8} {0.91 0.8}}

test resim-3.2 {no run to pick from fails} -body {
    ::resim::slowest {}
} -returnCodes error -result {resim: no run to take the slowest of}

test resim-3.3 {each start takes its own slowest run, in either order} -body {
    set early [dict replace [figure 0.90 0.85] state 1]
    set earlier [dict replace [figure 0.88 0.90] state 2]
    set late [dict replace [figure 0.91 0.80] start latest]
    set later [dict replace [figure 0.92 0.70] start latest state 3]
    lmap runs [list [list $early $earlier $late $later] [list $later $late $earlier $early]] {
        dict map {start run} [::resim::slowest_by_start $runs] {
            list [dict get $run state] [dict get $run delay] [dict get $run transition]
        }
    }
} -result {{earliest {1 0.90 0.85} latest {3 0.92 0.70}} {earliest {1 0.90 0.85} latest {3 0.92 0.70}}}

test resim-3.4 {a start without a run fails} -body {
    ::resim::slowest_by_start [list [figure 0.90 0.85]]
} -returnCodes error -result {resim: no run at the latest start}

# Launch window

test resim-4.1 {the least delay comes from the first ANTP cell and the greatest from the second} -body {
    window_of libs/ugant_ss_1p08V_m40C.lib
} -result {{ANTP_BUF ANTP_AO21} {0.030000 0.018000 0.001 {ANTP_BUF cell_fall}} {0.196154 0.152885 0.019 {ANTP_AO21 cell_rise}}}

test resim-4.2 {with the values swapped the least comes from the second cell, a conditional arc, and the greatest from the first} -body {
    window_of window_swapped.lib
} -result {{ANTP_BUF ANTP_AO21} {0.025000 0.021000 0.001 {ANTP_AO21 cell_rise when A1&A2&!B1}} {0.196154 0.152885 0.019 {ANTP_BUF cell_rise}}}

test resim-4.3 {the latest start is interpolated at the output's max_capacitance} -body {
    set share [expr {(0.019 - 0.0156) / (0.0312 - 0.0156)}]
    set launch [dict get [::resim::window [library libs/ugant_ss_1p08V_m40C.lib] ANTN_AO21 0.6408] latest]
    list [expr {abs([dict get $launch delay] - (0.350 + $share * (0.490 - 0.350))) < 1e-12}] \
        [expr {abs([dict get $launch transition] - (0.215 + $share * (0.325 - 0.215))) < 1e-12}] \
        [dict get $launch source]
} -result {1 1 {ANTP_AO21 cell_rise}}

test resim-4.4 {a library without a cell of the other phase fails} -body {
    ::resim::window [library no_launcher.lib] ANTN_AO21 0.0186
} -returnCodes error -match glob -result {resim: */no_launcher.lib holds no ANT cell that evaluates on the closing edge of ANTN_AO21}

test resim-4.5 {a conditional arc without its transition table fails} -body {
    ::resim::window [library no_table.lib] ANTN_AO21 0.0186
} -returnCodes error -match glob -result {liberty: */no_table.lib line * timing () has no rise_transition}

test resim-4.6 {an output without max_capacitance fails} -body {
    ::resim::window [library no_max_capacitance.lib] ANTN_AO21 0.0186
} -returnCodes error -match glob -result {liberty: */no_max_capacitance.lib line * pin (X) has no max_capacitance}

test resim-4.7 {a clock slew off the launching tables fails} -body {
    ::resim::window [library libs/ugant_ss_1p08V_m40C.lib] ANTN_AO21 0.2517
} -returnCodes error -match glob -result {liberty: * index_1 does not hold 0.2517}

# Table entries

test resim-5.1 {the entries come from the clock arc without a condition} -body {
    ::resim::entries [library libs/ugant_ss_1p08V_m40C.lib] ANTN_AO21 0.6408 0.0156
} -result {cell_rise 0.955 rise_transition 0.917}

test resim-5.2 {a static cell gives its four entries} -body {
    ::resim::entries [library libs/ugant_tt_1p20V_25C.lib] CKBUF16 2.5074 0.6
} -result {cell_rise 0.458414 rise_transition 0.189041 cell_fall 0.384262 fall_transition 0.167802}

test resim-5.3 {a point off the grid fails} -body {
    ::resim::entries [library libs/ugant_ss_1p08V_m40C.lib] ANTN_AO21 0.6408 0.0117
} -returnCodes error -match glob -result {liberty: * cell_rise index_2 does not hold 0.0117}

# Deck

test resim-6.1 {a data ramp's 50% point lies at the closing edge plus the start's delay} -body {
    lassign [::resim::data_ramp 8.0 0.0186 0.2019 0.1406] begin middle end
    list [format %.6f $middle] [format %.6f [expr {($begin + $end) / 2.0}]] [format %.6f [expr {0.6 * ($end - $begin)}]]
} -result {8.201900 8.201900 0.140600}

test resim-6.2 {a ramp that begins with the clock ramp is taken, one that begins before it fails} -body {
    list [format %.4f [lindex [::resim::data_ramp 8.0 0.6 0.0 0.6] 0]] \
        [catch {::resim::data_ramp 8.0 0.6 0.0 0.61} message] $message
} -result {7.5000 1 {resim: a data ramp of 0.6100 ns transition launched 0.0000 ns after the closing edge would begin at 7.4917 ns, before the clock ramp at 7.5000 ns}}

test resim-6.3 {each run of the stop runs at both starts} -body {
    set runs [::resim::ant_runs ANTN_AO21 0.0186 [::resim::window [library libs/ugant_ss_1p08V_m40C.lib] ANTN_AO21 0.0186]]
    list [llength $runs] [lmap run [lrange $runs 0 3] {list [dict get $run state] [dict get $run start]}] \
        [lmap run [lrange $runs end-1 end] {list [dict get $run state] [dict get $run start] [dict get $run levels] [dict get $run stop]}]
} -result {14 {{0 earliest} {0 latest} {1 earliest} {1 latest}} {{6 earliest {A1 1 A2 1 B1 0} {A1 0 A2 0 B1 0}} {6 latest {A1 1 A2 1 B1 0} {A1 0 A2 0 B1 0}}}}

test resim-6.4 {the deck moves the data at both closing edges plus the first run's delay} -body {
    set runs [ant_runs 1 0.0186]
    set deck [::resim::ant_deck ANTN_AO21 ss_cold 0.0186 0.0156 netlist.spice models.lib $runs]
    regexp -line {^\.param vdd=1\.08 (.*)$} $deck -> words
    set values [dict create]
    foreach word $words {
        lassign [split $word =] name value
        dict set values $name [string trimright $value n]
    }
    list [format %.6f [expr {([dict get $values t2a] + [dict get $values t2b]) / 2.0}]] \
        [format %.6f [expr {([dict get $values t4a] + [dict get $values t4b]) / 2.0}]] \
        [lmap pin {A1 A2 B1} {dict get $values lp_$pin}] [lmap pin {A1 A2 B1} {dict get $values ls_$pin}] \
        [regexp -line {^vd_A2 d_A2 0 pwl\(0 \{ls_A2\*vdd\} \{t2a\} \{ls_A2\*vdd\} \{t2b\} \{lp_A2\*vdd\} \{t4a\} \{lp_A2\*vdd\} \{t4b\} \{ls_A2\*vdd\}\)$} $deck]
} -result {8.030000 16.030000 {0 0 1} {1 0 0} 1}

test resim-6.7 {the deck sets each run's stopping state before it runs} -body {
    set runs [lrange [ant_runs 14 0.0186] end-1 end]
    set deck [split [::resim::ant_deck ANTN_AO21 ss_cold 0.0186 0.0156 netlist.spice models.lib $runs] \n]
    lsort -unique [lsearch -all -inline -regexp $deck {^alterparam l[ps]_}]
} -result {{alterparam lp_A1=1} {alterparam lp_A2=1} {alterparam lp_B1=0} {alterparam ls_A1=0} {alterparam ls_A2=0} {alterparam ls_B1=0}}

test resim-6.5 {the clock starts high, the largest step is 2 ps and the run has one thread} -body {
    set deck [::resim::ant_deck ANTN_AO21 ss_cold 0.0186 0.0156 netlist.spice models.lib [ant_runs 1 0.0186]]
    list [regexp -line {^vclk clk 0 pwl\(0 1\.08 3\.9845n 1\.08 4\.0155n 0 } $deck] \
        [regexp -line {^tran 0\.002n 24n 0 0\.002n$} $deck] [regexp -line {^set num_threads=1$} $deck] \
        [regexp -line {^\.option method=gear reltol=1e-3( |$)} $deck] \
        [regexp -line {^meas tran delay trig v\(clk\) val=0\.54 td=19\.969n fall=1 targ v\(out\) val=0\.54 td=19\.969n rise=1$} $deck] \
        [regexp -line {^xdut clk d_A1 d_A2 d_B1 out vdd vss ANTN_AO21$} $deck]
} -result {1 1 1 1 1 1}

test resim-6.6 {the static deck runs at both largest steps with the kit's default step control} -body {
    set deck [::resim::static_deck CKBUF16 tt 2.5074 0.6 netlist.spice models.lib]
    list [regexp -all -line {^tran } $deck] [regexp -line {^tran 0\.001n \S+ 0 0\.001n$} $deck] \
        [regexp -line {^tran 0\.0005n \S+ 0 0\.0005n$} $deck] [regexp {\.option} $deck] \
        [regexp -line {^xdut in out vdd vss CKBUF16$} $deck]
} -result {2 1 1 0 1}

# Log

test resim-7.1 {the runs of a log are read} -body {
    dict get [parsed ant.out] runs
} -result {{0 earliest} {9.02578e-10 8.10748e-10 -0.0568315 1.07958} {0 latest} {9.02869e-10 8.10712e-10 -0.0571395 1.07958}}

test resim-7.2 {a garbled number fails} -body {
    parsed ant_garbled.out
} -returnCodes error -result {resim: log line 47: '8.10712E-1O' is not a number}

test resim-7.3 {a failed measure fails} -body {
    parsed ant_failed_measure.out
} -returnCodes error -match glob -result {resim: log line 41: meas tran delay * failed!}

test resim-7.4 {a run that stopped for a timestep too small fails} -body {
    parsed ant_aborted.out
} -returnCodes error -match glob -result {resim: log line *: unparsed line 'doAnalyses: TRAN:  Timestep too small*'}

test resim-7.5 {an unknown line fails} -body {
    parsed ant_unknown.out
} -returnCodes error -result {resim: log line 16: unparsed line 'Warning: vd_A2: no DC value, transient time 0 value used'}

test resim-7.6 {a run line without one figure fails} -body {
    parsed ant_short.out
} -returnCodes error -result {resim: log line 47: expected RUN STATE START DELAY SLOPE BEFORE AFTER, got 'RUN 0 latest 9.02869E-10 8.10712E-10 -0.0571395'}

test resim-7.7 {a log without a run of the deck fails} -body {
    ::resim::ant_figures [parsed ant_missing_run.out] [ant_runs 2]
} -returnCodes error -result {resim: the log has no run of state 0, latest start}

test resim-7.8 {the static log gives each step's figures in ns} -body {
    set figures [::resim::static_figures [parsed static.out]]
    lmap step {1 0.5} {format %.6f [dict get $figures $step rise_transition]}
} -result {0.177601 0.177609}

test resim-7.9 {a static log without the fine step fails} -body {
    ::resim::static_figures [parsed static_no_step.out]
} -returnCodes error -result {resim: the log has no run at a largest step of 0.5 ps}

# Rails of the stop run

test resim-8.1 {the output just inside 10% of ground before the third evaluation is taken, just outside it fails, and below ground it is taken} -body {
    lmap before {0.107 0.109 -0.107 -0.25} {llength [::resim::rail_problems [figure 0.9 0.8 $before] 1.08 rise]}
} -result {0 1 0 0}

test resim-8.2 {the output just inside 10% of VDD at the closing edge is taken, just outside it fails} -body {
    list [::resim::rail_problems [figure 0.9 0.8 0.0 0.973] 1.08 rise] \
        [::resim::rail_problems [figure 0.9 0.8 0.0 0.971] 1.08 rise]
} -result {{} {{state A1=1 A2=1 B1=0 stop A1=1 A2=0 B1=0, earliest start: the output is at 0.9710 V before the closing edge, not within 10% of 1.08 V or beyond it, so the run does not test the stop}}}

test resim-8.3 {a falling stop starts at VDD or above it and ends at ground or below it} -body {
    list [llength [::resim::rail_problems [figure 0.9 0.8 1.0 0.05] 1.08 fall]] \
        [llength [::resim::rail_problems [figure 0.9 0.8 1.3 -0.1] 1.08 fall]] \
        [llength [::resim::rail_problems [figure 0.9 0.8 0.05 1.0] 1.08 fall]]
} -result {0 0 2}

# Rows of a point

test resim-9.1 {an ANT point is judged by the slowest run at each start} -body {
    lmap row [::resim::point_rows [ant_job ant.out [ant_runs 2]]] {
        list [lindex $row 0] [lindex [verdicts [list $row]] 0]
    }
} -output {*slowest at the earliest start: state A1=0 A2=0 B1=1 stop A1=1 A2=0 B1=0, delay 0.902578 ns, transition 0.810748 ns
*slowest at the latest start: state A1=0 A2=0 B1=1 stop A1=1 A2=0 B1=0, delay 0.902869 ns, transition 0.810712 ns*} -match glob \
    -result {{ANTN_AO21/ss_cold/cell_rise/0.6408/0.0156/earliest FAIL} {ANTN_AO21/ss_cold/rise_transition/0.6408/0.0156/earliest FAIL} {ANTN_AO21/ss_cold/cell_rise/0.6408/0.0156/latest FAIL} {ANTN_AO21/ss_cold/rise_transition/0.6408/0.0156/latest FAIL}}

test resim-9.2 {a static point is judged at the fine step} -body {
    verdicts [::resim::point_rows [static_job static.out]]
} -output {*rise_transition   0.177601 ns at 1 ps,  0.177609 ns at 0.5 ps, moved 0.005%*} -match glob \
    -result {PASS FAIL PASS FAIL}

test resim-9.3 {a move of 0.11% between the steps fails the row} -body {
    verdicts [::resim::point_rows [static_job static_moved.out]]
} -output {*moved 0.110%*} -match glob -result {PASS {FAIL (the step still moves the figure)} PASS FAIL}

test resim-9.4 {a move of 0.09% passes and of 0.11% fails} -body {
    list [::resim::step_note 1.0009 1.0] [::resim::step_note 1.0011 1.0]
} -result {{} {the step still moves the figure}}

test resim-9.5 {a point whose ngspice failed fails} -body {
    ::resim::point_rows [dict replace [ant_job ant.out [ant_runs 2]] problem "resim: ngspice failed (exit 1)"]
} -returnCodes error -result {resim: ngspice failed (exit 1)}

# Pending list and the last line

set key ANTN_AO21/ss_cold/rise_transition/0.6408/0.0156/earliest
set failing [list $key "$key  liberty  0.917436 ns  ngspice  0.826569 ns  diff  +10.99%  FAIL"]
set passing [list $key "$key  liberty  0.917436 ns  ngspice  0.900000 ns  diff   +1.94%  PASS"]

test resim-10.1 {the open rows are the resim rows of the pending list} -body {
    ::resim::open_rows [case pending.txt]
} -result {ANTN_AO21/ss_cold/rise_transition/0.6408/0.0156/earliest CKBUF16/tt/cell_fall/2.5074/0.6}

test resim-10.2 {a resim row without its point fails} -body {
    ::resim::open_rows [case pending_short_key.txt]
} -returnCodes error -match glob -result {resim: *: library:resim:ANTN_AO21/ss_cold/rise_transition is not library:resim:CELL/CORNER/TABLE/SLEW/LOAD or CELL/CORNER/TABLE/SLEW/LOAD/START}

test resim-10.3 {a listed failing row is open} -body {
    ::resim::report [list $failing] [list $key] {}
} -output "*FAIL, OPEN in the pending list ($key)\nRESIM OPEN (1 rows listed in the pending list)\n" -match glob -result 0

test resim-10.4 {a listed passing row fails the check} -body {
    ::resim::report [list $passing] [list $key] {}
} -output "*PASS, but listed as open in the pending list ($key)\nRESIM FAIL\n" -match glob -result 1

test resim-10.5 {an unlisted failing row fails the check} -body {
    ::resim::report [list $failing] {} {}
} -output "*FAIL\nRESIM FAIL\n" -match glob -result 1

test resim-10.6 {passing rows that are not listed pass} -body {
    ::resim::report [list $passing] {} {}
} -output "*PASS\nRESIM PASS\n" -match glob -result 0

test resim-10.7 {an error fails the check whatever its rows} -body {
    ::resim::report [list $failing] [list $key] [list "resim: the log has no run of state 0, latest start"]
} -output "*resim: error: the log has no run of state 0, latest start\nRESIM FAIL\n" -match glob -result 1

test resim-10.8 {a listed row that the check does not hold fails it} -body {
    ::resim::report [list $passing] [list ANTN_AO21/ss_cold/cell_rise/0.0186/0.001] {}
} -output "*library:resim:ANTN_AO21/ss_cold/cell_rise/0.0186/0.001 is listed in the pending list but is no row of the check\nRESIM FAIL\n" \
    -match glob -result 1

test resim-10.9 {a resim row whose sixth part is not a start fails} -body {
    ::resim::open_rows [case pending_bad_start.txt]
} -returnCodes error -match glob -result {resim: *: library:resim:ANTN_AO21/ss_cold/rise_transition/0.6408/0.0156/middle is not *}

# Netlists

test resim-11.1 {a netlist with the cell table's ports is taken} -body {
    ::resim::check_netlist [case netlists/ANTN_AO21.spice] ANTN_AO21
} -result {}

test resim-11.2 {ports in another order, another cell or no file fail} -body {
    lmap name {wrong_ports.spice other_cell.spice none.spice} {
        catch {::resim::check_netlist [case $name] ANTN_AO21} message
        regsub {/\S+/} $message {}
    }
} -result {{resim: subckt ANTN_AO21 of wrong_ports.spice has ports A1 A2 B1 CLK Y VDD VSS, expected CLK A1 A2 B1 Y VDD VSS} {resim: other_cell.spice has no subckt ANTN_AO21} {resim: cannot read the netlist none.spice}}

# Command line, stopped before ngspice

test resim-12.1 {a missing library gives RESIM FAIL} -body {
    run_check {*}[inputs] -libs [case none]
} -match glob -result {1 {resim: error: liberty: cannot read */none/ugant_tt_1p20V_25C.lib} {RESIM FAIL}}

test resim-12.2 {a missing netlist gives RESIM FAIL} -body {
    run_check {*}[inputs] -netlists [case none]
} -match glob -result {1 {resim: error: cannot read the netlist */none/ANTN_AO21.spice} {RESIM FAIL}}

test resim-12.3 {a missing PDK_ROOT gives RESIM FAIL} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    run_check {*}[inputs]
} -cleanup {
    array set ::env $saved
} -result {1 {resim: error: PDK_ROOT is not set} {RESIM FAIL}}

test resim-12.4 {an unknown option gives RESIM FAIL} -body {
    run_check -corner nokit
} -result {1 {resim: error: usage: tclsh scripts/resim.tcl ?-libs DIR? ?-netlists DIR? ?-out DIR? ?-pending FILE? ?-workers N?} {RESIM FAIL}}

test resim-12.5 {a pending list with a garbled resim row gives RESIM FAIL} -body {
    run_check {*}[inputs] -pending [case pending_short_key.txt]
} -match glob -result {1 {resim: error: *library:resim:ANTN_AO21/ss_cold/rise_transition is not *} {RESIM FAIL}}

test resim-12.6 {a worker count that is not a whole number gives RESIM FAIL} -body {
    run_check {*}[inputs] -workers two
} -result {1 {resim: error: -workers needs a whole number of at least 1} {RESIM FAIL}}

cleanupTests
