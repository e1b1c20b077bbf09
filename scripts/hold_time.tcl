# ANT floating-node hold time

source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval ::holdtime {
    variable Root [file dirname [file dirname [file normalize [info script]]]]
    variable Corners {tt ss ss_cold ff_hot}
    variable Benches {ant_hold antp_ao21_hold antp_xor2_hold antn_ao21_hold ant_hold_current}

    # Hold testbench of each cell
    variable CellBench {ANTP_BUF ant_hold ANTN_BUF ant_hold ANTP_AO21 antp_ao21_hold ANTP_XOR2 antp_xor2_hold ANTN_AO21 antn_ao21_hold}

    # Nodes: figure, cell and node; the phase in which it floats is the cell table's
    variable Nodes {
        antp_x_hold_ns  {cell ANTP_BUF node X}
        antp_ap_hold_ns {cell ANTP_BUF node AP}
        antn_y_hold_ns  {cell ANTN_BUF node Y}
        antn_an_hold_ns {cell ANTN_BUF node AN}
        antp_ao21_x_hold_ns  {cell ANTP_AO21 node X}
        antp_ao21_ap_hold_ns {cell ANTP_AO21 node AP}
        antp_xor2_x_hold_ns  {cell ANTP_XOR2 node X}
        antp_xor2_ap_hold_ns {cell ANTP_XOR2 node AP}
        antp_xor2_s1_hold_ns {cell ANTP_XOR2 node S1}
        antp_xor2_s2_hold_ns {cell ANTP_XOR2 node S2}
        antn_ao21_y_hold_ns   {cell ANTN_AO21 node Y}
        antn_ao21_an_hold_ns  {cell ANTN_AO21 node AN}
        antn_ao21_mid_hold_ns {cell ANTN_AO21 node MID}
    }

    # Levels: figure, how far it moved, the node it belongs to and its label
    variable Levels {
        antp_x_high_hold_ns {moved antp_x_high_moved_pct node antp_x_hold_ns  label "ANTP_BUF X high"}
        antp_x_low_hold_ns  {moved antp_x_low_moved_pct  node antp_x_hold_ns  label "ANTP_BUF X low"}
        antp_ap_hold_ns     {moved antp_ap_moved_pct     node antp_ap_hold_ns label "ANTP_BUF AP high"}
        antn_y_high_hold_ns {moved antn_y_high_moved_pct node antn_y_hold_ns  label "ANTN_BUF Y high"}
        antn_y_low_hold_ns  {moved antn_y_low_moved_pct  node antn_y_hold_ns  label "ANTN_BUF Y low"}
        antn_an_hold_ns     {moved antn_an_moved_pct     node antn_an_hold_ns label "ANTN_BUF AN low"}
        antp_ao21_x_high_hold_ns   {moved antp_ao21_x_high_moved_pct   node antp_ao21_x_hold_ns  label "ANTP_AO21 X high"}
        antp_ao21_x_low_hold_ns    {moved antp_ao21_x_low_moved_pct    node antp_ao21_x_hold_ns  label "ANTP_AO21 X low"}
        antp_ao21_ap_a1_hold_ns    {moved antp_ao21_ap_a1_moved_pct    node antp_ao21_ap_hold_ns label "ANTP_AO21 AP high, A1 alone"}
        antp_ao21_ap_a2_hold_ns    {moved antp_ao21_ap_a2_moved_pct    node antp_ao21_ap_hold_ns label "ANTP_AO21 AP high, A2 alone"}
        antp_ao21_ap_low_hold_ns   {moved antp_ao21_ap_low_moved_pct   node antp_ao21_ap_hold_ns label "ANTP_AO21 AP high, inputs low"}
        antp_ao21_ap_share_hold_ns {moved antp_ao21_ap_share_moved_pct node antp_ao21_ap_hold_ns label "ANTP_AO21 AP high, MID shared"}
        antp_xor2_x_high_hold_ns     {moved antp_xor2_x_high_moved_pct     node antp_xor2_x_hold_ns  label "ANTP_XOR2 X high"}
        antp_xor2_x_low_hold_ns      {moved antp_xor2_x_low_moved_pct      node antp_xor2_x_hold_ns  label "ANTP_XOR2 X low"}
        antp_xor2_ap_00_hold_ns      {moved antp_xor2_ap_00_moved_pct      node antp_xor2_ap_hold_ns label "ANTP_XOR2 AP high, inputs low"}
        antp_xor2_ap_11_hold_ns      {moved antp_xor2_ap_11_moved_pct      node antp_xor2_ap_hold_ns label "ANTP_XOR2 AP high, inputs high"}
        antp_xor2_ap_share_hold_ns   {moved antp_xor2_ap_share_moved_pct   node antp_xor2_ap_hold_ns label "ANTP_XOR2 AP high, series node shared"}
        antp_xor2_s1_high_hold_ns    {moved antp_xor2_s1_high_moved_pct    node antp_xor2_s1_hold_ns label "ANTP_XOR2 S1 high"}
        antp_xor2_s1_low_hold_ns     {moved antp_xor2_s1_low_moved_pct     node antp_xor2_s1_hold_ns label "ANTP_XOR2 S1 low"}
        antp_xor2_s2_high_hold_ns    {moved antp_xor2_s2_high_moved_pct    node antp_xor2_s2_hold_ns label "ANTP_XOR2 S2 high"}
        antp_xor2_s2_low_hold_ns     {moved antp_xor2_s2_low_moved_pct     node antp_xor2_s2_hold_ns label "ANTP_XOR2 S2 low"}
        antn_ao21_y_high_hold_ns   {moved antn_ao21_y_high_moved_pct   node antn_ao21_y_hold_ns   label "ANTN_AO21 Y high"}
        antn_ao21_y_low_hold_ns    {moved antn_ao21_y_low_moved_pct    node antn_ao21_y_hold_ns   label "ANTN_AO21 Y low"}
        antn_ao21_an_a1_hold_ns    {moved antn_ao21_an_a1_moved_pct    node antn_ao21_an_hold_ns  label "ANTN_AO21 AN low, A1 alone"}
        antn_ao21_an_a2_hold_ns    {moved antn_ao21_an_a2_moved_pct    node antn_ao21_an_hold_ns  label "ANTN_AO21 AN low, A2 alone"}
        antn_ao21_an_low_hold_ns   {moved antn_ao21_an_low_moved_pct   node antn_ao21_an_hold_ns  label "ANTN_AO21 AN low, inputs low"}
        antn_ao21_an_share_hold_ns {moved antn_ao21_an_share_moved_pct node antn_ao21_an_hold_ns  label "ANTN_AO21 AN low, MID shared"}
        antn_ao21_mid_high_hold_ns {moved antn_ao21_mid_high_moved_pct node antn_ao21_mid_hold_ns label "ANTN_AO21 MID high, A1 alone"}
        antn_ao21_mid_low_hold_ns  {moved antn_ao21_mid_low_moved_pct  node antn_ao21_mid_hold_ns label "ANTN_AO21 MID low, inputs low"}
    }

    # Level of ANTP_AO21 AP after the charge-sharing start, below the supply
    variable ShareStart antp_ao21_ap_share_start_pct

    # Half-period limit as a divisor of the least hold time
    variable Divisor 5

    # Move that ends a hold, as a fraction of the supply
    variable Swing 0.1

    # Hand calculation of AP at one corner, on the cell whose A is held at ground
    variable HandCorner ff_hot
    variable HandFigures {supply_v ap_leakage_na ap_leakage_low_na ap_cap_ff}
    variable HandSimulated antp_ap_ideal_hold_ns
    variable HandLimit 30.0

    variable Folder build/hold_time
}

proc ::holdtime::Say {text} {
    puts "hold_time: $text"
    flush stdout
}

proc ::holdtime::ReadFile {path} {
    if {![file readable $path]} {
        error "hold_time: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::holdtime::Number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "hold_time: $where: \"$text\" is not a number"
    }
    return [expr {double($text)}]
}

# Figures of a signoff sim output
#
# Returns a dict with netlists (the words of signoff's closing line), rows
# (each specification row's verdict) and figures, a dict of BENCH,CORNER
# to a dict of name to value. Any other line fails the whole output, and
# so does a run that printed a message in place of figures.
proc ::holdtime::parse {text} {
    variable Benches
    set figures [dict create]
    set rows [dict create]
    set netlists ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        set where "line $number"
        if {$line eq ""} continue
        if {[regexp {^Not a sign-off\. (.+); runs in \S+$} $line -> words]} {
            if {$netlists ne ""} {
                error "hold_time: $where: a second closing line"
            }
            set netlists $words
            continue
        }
        if {[regexp {^row (\S+), (met|missed)(?: on the schematic)?: (.+)$} $line -> row verdict words]} {
            dict set rows $row [list $verdict $words]
            continue
        }
        if {![regexp {^(\S+) (\S+): (.*)$} $line -> bench corner rest]} {
            error "hold_time: $where: unparsed line \"$line\""
        }
        if {$bench ni $Benches} {
            error "hold_time: $where: unknown bench $bench"
        }
        if {[dict exists $figures $bench,$corner]} {
            error "hold_time: $where: $bench at $corner given twice"
        }
        set values [dict create]
        foreach item [split $rest ,] {
            set item [string trim $item]
            if {[regexp {^\S+=\S+ and [0-9]+ more$} $item]} {
                error "hold_time: $where: signoff sim printed only part of $bench at $corner"
            }
            if {![regexp {^([a-z][a-z0-9_]*)=(\S+)$} $item -> name value]} {
                error "hold_time: $where: $bench at $corner did not run: $rest"
            }
            if {[dict exists $values $name]} {
                error "hold_time: $where: $name given twice"
            }
            dict set values $name [Number $value "$where, $name"]
        }
        dict set figures $bench,$corner $values
    }
    if {$netlists eq ""} {
        error "hold_time: no closing line from signoff sim"
    }
    return [dict create netlists $netlists rows $rows figures $figures]
}

# One figure, which must be there
proc ::holdtime::figure {figures bench corner name} {
    if {![dict exists $figures $bench,$corner]} {
        error "hold_time: no $bench figures at $corner"
    }
    set values [dict get $figures $bench,$corner]
    if {![dict exists $values $name]} {
        error "hold_time: $bench at $corner has no $name"
    }
    return [dict get $values $name]
}

# The phase in which a node floats, from the cell table
proc ::holdtime::floats {about} {
    set cell [dict get $about cell]
    set node [dict get $about node]
    if {[catch {::cells::get $cell floating} floating]} {
        error "hold_time: the cell table gives no floating node of $cell"
    }
    if {![dict exists $floating $node]} {
        error "hold_time: the cell table gives no floating node $node of $cell"
    }
    return [dict get $floating $node]
}

# Testbench that prints a node or level
proc ::holdtime::bench {name} {
    variable Nodes
    variable Levels
    variable CellBench
    if {[dict exists $Levels $name]} {
        set name [dict get $Levels $name node]
    }
    if {![dict exists $Nodes $name]} {
        error "hold_time: no node or level $name"
    }
    return [dict get $CellBench [dict get $Nodes $name cell]]
}

# Hold figure of one node or level, and whether it is only a lower bound
#
# A level that never moved 10% of the supply was given the run's length,
# so its figure is a lower bound. A node is a lower bound when all its
# levels are. The bench picks each node's figure as the least of its
# levels, and a node figure that differs from that least fails.
proc ::holdtime::hold {figures corner name} {
    variable Nodes
    variable Levels
    variable Swing
    set bench [bench $name]
    if {[dict exists $Levels $name]} {
        set value [figure $figures $bench $corner $name]
        set moved [figure $figures $bench $corner [dict get $Levels $name moved]]
        return [list $value [expr {$moved < 100 * $Swing}]]
    }
    set value [figure $figures $bench $corner $name]
    set bound 1
    set least ""
    dict for {level about} $Levels {
        if {[dict get $about node] eq $name} {
            lassign [hold $figures $corner $level] level_value level_bound
            set bound [expr {$bound && $level_bound}]
            if {$least eq "" || $level_value < $least} {
                set least $level_value
            }
        }
    }
    if {$least eq ""} {
        error "hold_time: node $name has no levels"
    }
    if {abs($value - $least) > 1e-4 * abs($least)} {
        error "hold_time: $name at $corner is $value, not the least of its levels ($least)"
    }
    return [list $value $bound]
}

# Per node: the value at ss, the least value and its corner
#
# Every corner must hold every node figure, each positive. On equal values
# the first corner in the list is kept.
proc ::holdtime::summary {figures} {
    variable Corners
    variable Nodes
    variable Divisor
    set rows [dict create]
    set overall ""
    dict for {name about} $Nodes {
        set least ""
        foreach corner $Corners {
            lassign [hold $figures $corner $name] value bound
            if {$value <= 0} {
                error "hold_time: $name at $corner is $value, not a positive time"
            }
            if {$least eq "" || $value < [lindex $least 0]} {
                set least [list $value $corner $bound]
            }
        }
        lassign [hold $figures ss $name] ss ss_bound
        lassign $least value corner bound
        dict set rows $name [dict create ss $ss ss_bound $ss_bound least $value corner $corner bound $bound]
        if {$overall eq "" || $value < [lindex $overall 0]} {
            set overall [list $value $name $corner]
        }
    }
    lassign $overall value name corner
    return [dict create rows $rows least $value node $name corner $corner \
        half_period [expr {$value / $Divisor}]]
}

# Greatest level of the charge-sharing start below the supply, and its corner
#
# On equal values the first corner in the list is kept.
proc ::holdtime::share_start {figures} {
    variable Corners
    variable ShareStart
    set greatest ""
    foreach corner $Corners {
        set value [figure $figures [bench antp_ao21_ap_hold_ns] $corner $ShareStart]
        if {$value < 0 || $value >= 100} {
            error "hold_time: $ShareStart at $corner is $value, not a share of the supply"
        }
        if {$greatest eq "" || $value > [lindex $greatest 0]} {
            set greatest [list $value $corner]
        }
    }
    return $greatest
}

# Hand calculation C dV / I of AP at the hand corner
#
# The leakage out of AP roughly halves over the 10% swing, so one current
# taken at the precharged level makes the time some 40% short. I is the
# harmonic mean of the currents at the two ends of the swing, which is
# what C dV / I gives when the time per volt is averaged over the swing.
# A floating A moves the current while AP falls, so the simulated time it
# is compared with is that of a cell whose A is held at ground.
proc ::holdtime::hand {figures} {
    variable HandCorner
    variable HandFigures
    variable HandSimulated
    variable Swing
    foreach name $HandFigures {
        set $name [figure $figures ant_hold_current $HandCorner $name]
        if {[set $name] <= 0} {
            error "hold_time: $name at $HandCorner is [set $name], not positive"
        }
    }
    set simulated [figure $figures ant_hold $HandCorner $HandSimulated]
    set swing [expr {$Swing * $supply_v}]
    set current [expr {2.0 / (1.0 / $ap_leakage_na + 1.0 / $ap_leakage_low_na)}]
    set hand_ns [expr {$ap_cap_ff * 1e-15 * $swing / ($current * 1e-9) * 1e9}]
    set top_ns [expr {$ap_cap_ff * 1e-15 * $swing / ($ap_leakage_na * 1e-9) * 1e9}]
    return [dict create corner $HandCorner capacitance_ff $ap_cap_ff swing_v $swing \
        leakage_na $ap_leakage_na leakage_low_na $ap_leakage_low_na current_na $current \
        hand_ns $hand_ns top_ns $top_ns simulated_ns $simulated]
}

proc ::holdtime::compare {hand simulated limit} {
    if {$simulated <= 0} {
        error "hold_time: simulated hold time $simulated is not positive"
    }
    set difference [expr {100.0 * ($hand - $simulated) / $simulated}]
    set verdict [expr {abs($difference) <= $limit ? "PASS" : "FAIL"}]
    return [list $difference $verdict]
}

# Document

proc ::holdtime::Time {value bound} {
    if {$bound} {
        return "held"
    }
    return [format %.4g $value]
}

proc ::holdtime::Title {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

proc ::holdtime::document {parsed run date} {
    variable Corners
    variable Nodes
    variable Levels
    variable Divisor
    variable HandLimit
    set figures [dict get $parsed figures]
    set summary [summary $figures]
    set hand [hand $figures]
    lassign [compare [dict get $hand hand_ns] [dict get $hand simulated_ns] $HandLimit] difference verdict
    lassign [share_start $figures] share_pct share_corner

    set lines [list ".. Generated by scripts/hold_time.tcl from $run on $date, do not edit." ""]
    lappend lines {*}[Title "Hold time of the floating nodes" =]
    lappend lines \
        "An ANT stage leaves its output floating while it precharges, and a stopping N-block leaves its\
internal node floating while it evaluates. Leakage moves such a node toward the opposite rail, so the\
clock phase in which it floats must end long before the node loses its level. The hold time of a node\
is the time for leakage to move it 10% of the supply away from the level it settled at." \
        "" \
        "The testbenches stop the clock in the floating phase and run for 1 s. Each output drives one A input\
of a cell of the other phase (ANTP_BUF and ANTP_AO21 X an ANTN_BUF, ANTN_BUF Y an ANTP_BUF). Both output\
levels are tried with the N-block off and on in the floating phase (A low and high, or every input of\
ANTP_AO21 low and A1 with A2 high), with each input from an ideal source, and the least is kept. The start\
is 2 ns after the 50% point of the closing edge, after the clock feedthrough and the load's own evaluation\
have settled. A node that the load's evaluation or the feedthrough pushed past its\
rail starts from that rail, because its return to the rail loses no level. A node that leakage holds within\
10% of the supply for the whole run is shown as held." \
        "" \
        "AP and AN float while their own cell evaluates, and the inputs of that cell are then the outputs of\
the other phase, which float as well. Each input of a measured AP or AN is therefore the output of its own\
cell of the other phase on the same clock (ANTN_BUF for ANTP_BUF and ANTP_AO21, ANTP_BUF for ANTN_BUF),\
with that input as its only load. The driver's closing edge is the evaluating edge of the measured cell,\
so a low input floats from that edge on. The edge lifts it a little, its own leakage lifts it further,\
and the N-block below AP or above AN leaks more as it rises. Each driver's own input is held at the level\
that lifts a low output fastest." \
        "" \
        "ANTP_AO21 AP is tried in each stop state (A1 alone high, A2 alone high, every input low) and in a\
charge-sharing start. In that start an evaluation through B1 and A2 leaves MID low, and A1 rises as late\
as the launch rule allows, so it joins MID to AP at the evaluating edge. A1 is an ideal edge there,\
because no ANTN output can rise later. AP then starts up to\
[format %.2g $share_pct]% below the supply (at $share_corner), and its hold time is counted from that\
level. The least of the four starts is kept." \
        "" \
        "The figures below were made by ``$run`` on $date. Signoff reported the netlists as\
\"[dict get $parsed netlists]\". The clock's half-period must stay below a fifth of the least hold time.\
You can run the measurement again with ``tclsh scripts/hold_time.tcl``." \
        ""

    # Node table
    lappend lines {*}[Title "Hold time by node" -]
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 16 8 24 16 16 20" ""
    lappend lines "   * - Cell" "     - Node" "     - Floats while" "     - At ss (ns)" "     - Least (ns)" "     - Least at"
    dict for {name about} $Nodes {
        set row [dict get $summary rows $name]
        lappend lines "   * - [dict get $about cell]" "     - [dict get $about node]" \
            "     - [floats $about]" \
            "     - [Time [dict get $row ss] [dict get $row ss_bound]]" \
            "     - [Time [dict get $row least] [dict get $row bound]]" \
            "     - [dict get $row corner]"
    }
    set node [dict get $Nodes [dict get $summary node]]
    lappend lines "" \
        "The least hold time is [format %.4g [dict get $summary least]] ns, [dict get $node cell]\
[dict get $node node] at [dict get $summary corner], so the longest half-period the library allows,\
a fifth of it, is [format %.4g [dict get $summary half_period]] ns." ""

    # Every level at every corner
    lappend lines {*}[Title "Hold time at every corner" -]
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 28 18 18 18 18" ""
    lappend lines "   * - Level (ns)"
    foreach corner $Corners {
        lappend lines "     - $corner"
    }
    dict for {name about} $Levels {
        lappend lines "   * - [dict get $about label]"
        foreach corner $Corners {
            lassign [hold $figures $corner $name] value bound
            lappend lines "     - [Time $value $bound]"
        }
    }
    lappend lines ""

    # Hand calculation
    lappend lines {*}[Title "Hand calculation" -]
    lappend lines \
        "The ANTP_BUF AP measurement at [dict get $hand corner] is checked against C dV / I on a second ANTP_BUF\
of the testbench whose A is held at ground, because a floating A changes the current while AP falls. C is\
the capacitance of AP with its load at 1 MHz, dV is 10% of the supply and I is the current that leaves AP when a source holds it\
at the supply and at 10% below. The leakage nearly halves over that swing, so I is the harmonic mean of the\
two currents. The two times must agree within [format %g $HandLimit]%." \
        "" \
        ".. list-table::" "   :header-rows: 1" "   :widths: 60 40" "" \
        "   * - Quantity" "     - Value" \
        "   * - C (fF)" "     - [format %.3f [dict get $hand capacitance_ff]]" \
        "   * - dV (V)" "     - [format %.3f [dict get $hand swing_v]]" \
        "   * - I at the supply (nA)" "     - [format %.4g [dict get $hand leakage_na]]" \
        "   * - I 10% below the supply (nA)" "     - [format %.4g [dict get $hand leakage_low_na]]" \
        "   * - I, harmonic mean (nA)" "     - [format %.4g [dict get $hand current_na]]" \
        "   * - C dV / I (ns)" "     - [format %.4g [dict get $hand hand_ns]]" \
        "   * - Simulated, A at ground (ns)" "     - [format %.4g [dict get $hand simulated_ns]]" \
        "   * - Difference" "     - [format %+.1f%% $difference] ($verdict)" \
        "" \
        "With I taken at the supply alone, C dV / I is [format %.4g [dict get $hand top_ns]] ns." ""
    return [join [lrange $lines 0 end-1] \n]\n
}

# Runs

proc ::holdtime::run_signoff {config schematic folder} {
    variable Root
    variable Corners
    variable Benches
    if {[auto_execok signoff] eq ""} {
        error "hold_time: signoff is not on the PATH"
    }
    set command [list signoff sim $config {*}$Benches --corner [join $Corners ,] -j 2 --out $folder/sim]
    if {$schematic} {
        lappend command --schematic
    }
    Say "running [join $command]"
    set here [pwd]
    cd $Root
    try {
        set channel [open |[list {*}$command 2>@1] r]
        set output ""
        while {[gets $channel line] >= 0} {
            Say "  $line"
            append output $line\n
        }
        try {
            close $channel
        } trap CHILDSTATUS {message options} {
            error "hold_time: signoff sim exited with [lindex [dict get $options -errorcode] 2]"
        }
    } finally {
        cd $here
    }
    return [list [join $command] $output]
}

# The longest allowed half-period, for the scripts that judge a phase
proc ::holdtime::limit_file {summary run date} {
    return [join [list \
        "# Generated by scripts/hold_time.tcl from $run on $date" \
        [format "least_hold_time_ns %.4g" [dict get $summary least]] \
        [format "longest_half_period_ns %.4g" [dict get $summary half_period]]] \n]\n
}

# Read the longest allowed half-period in ns from such a file
proc ::holdtime::read_limit {path} {
    set found ""
    set number 0
    foreach line [split [ReadFile $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S+)$} $line -> key value]} {
            error "hold_time: $path line $number: expected NAME VALUE"
        }
        set value [Number $value "$path line $number"]
        if {$key eq "longest_half_period_ns"} {
            if {$found ne ""} {
                error "hold_time: $path gives longest_half_period_ns twice"
            }
            if {$value <= 0} {
                error "hold_time: $path line $number: the half-period must be positive"
            }
            set found $value
        } elseif {$key ne "least_hold_time_ns"} {
            error "hold_time: $path line $number: unknown name $key"
        }
    }
    if {$found eq ""} {
        error "hold_time: $path gives no longest_half_period_ns"
    }
    return $found
}

proc ::holdtime::Write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}

proc ::holdtime::main {arguments} {
    variable Root
    variable Folder
    variable HandLimit
    set options [dict create -config signoff/ugant.toml -schematic 0 -figures "" -doc doc/hold_times.rst -limit lib/ugant_phase.txt]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -schematic {
                dict set options -schematic 1
            }
            -config - -figures - -doc - -limit {
                if {![llength $arguments]} {
                    error "hold_time: $option needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options $option $value
            }
            default {
                error "hold_time: unknown option $option (known: -config FILE, -schematic, -figures FILE, -doc FILE, -limit FILE)"
            }
        }
    }
    set start [clock milliseconds]
    set date [clock format [clock seconds] -format %Y-%m-%d]

    # Read or make the figures
    set path [dict get $options -figures]
    if {$path ne ""} {
        Say "reading figures from $path"
        set text [ReadFile $path]
        set run "the figures in $path"
        set date [clock format [file mtime $path] -format %Y-%m-%d]
    } else {
        lassign [run_signoff [dict get $options -config] [dict get $options -schematic] $Folder] run text
        Write [file join $Root $Folder figures.out] $text
    }
    set parsed [parse $text]
    Say "netlists: [dict get $parsed netlists]"
    dict for {row verdict} [dict get $parsed rows] {
        Say "row $row [lindex $verdict 0]"
    }

    # Report the least values and the half-period
    set summary [summary [dict get $parsed figures]]
    dict for {name row} [dict get $summary rows] {
        Say [format "%-20s ss %10.4g ns  least %10.4g ns at %s" $name \
            [dict get $row ss] [dict get $row least] [dict get $row corner]]
    }
    Say [format "least hold time %.4g ns (%s at %s)" [dict get $summary least] \
        [dict get $summary node] [dict get $summary corner]]
    Say [format "longest half-period %.4g ns" [dict get $summary half_period]]
    lassign [share_start [dict get $parsed figures]] share_pct share_corner
    Say [format "ANTP_AO21 AP after charge sharing up to %.2f%% below the supply at %s" $share_pct $share_corner]

    # Compare AP with the hand calculation
    set hand [hand [dict get $parsed figures]]
    lassign [compare [dict get $hand hand_ns] [dict get $hand simulated_ns] $HandLimit] difference verdict
    Say [format "ANTP_BUF AP at %s: C %.3f fF, dV %.3f V, I %.4g nA, C dV / I %.4g ns, simulated %.4g ns, %+.1f%%, limit %g%%, %s" \
        [dict get $hand corner] [dict get $hand capacitance_ff] [dict get $hand swing_v] \
        [dict get $hand current_na] [dict get $hand hand_ns] [dict get $hand simulated_ns] \
        $difference $HandLimit $verdict]

    # Write the document
    set doc [dict get $options -doc]
    if {[file pathtype $doc] ne "absolute"} {
        set doc [file join $Root $doc]
    }
    Write $doc [document $parsed $run $date]
    set limit [dict get $options -limit]
    if {[file pathtype $limit] ne "absolute"} {
        set limit [file join $Root $limit]
    }
    Write $limit [limit_file $summary $run $date]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    Say "wrote [dict get $options -doc] in [format %.1f $seconds] s"
    if {$verdict ne "PASS"} {
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::holdtime::main $::argv} code]} {
        puts "hold_time: error: [regsub {^hold_time: } $code {}]"
        puts "HOLD_TIME FAIL"
        exit 1
    }
    if {$code == 0} {
        puts "HOLD_TIME PASS"
    } else {
        puts "HOLD_TIME FAIL"
    }
    exit $code
}
