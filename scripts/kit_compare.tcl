# Clock cells against their kit partners

source [file join [file dirname [file normalize [info script]]] liberty.tcl]
source [file join [file dirname [file normalize [info script]]] lef.tcl]
source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval ::kitcompare {
    variable Root [file dirname [file dirname [file normalize [info script]]]]

    # Corners: model section, supply (V) and temperature (C)
    variable Corners {
        tt      {section mos_tt vdd 1.2  temp 25}
        ss      {section mos_ss vdd 1.08 temp 125}
        ss_cold {section mos_ss vdd 1.08 temp -40}
    }

    # ugant's committed Liberty of each corner, under lib/
    variable Libraries {
        tt      ugant_tt_1p20V_25C.lib
        ss      ugant_ss_1p08V_125C.lib
        ss_cold ugant_ss_1p08V_m40C.lib
    }

    # Corners of the kit reference Liberty and its folder
    variable KitCorners {tt ss}
    variable KitFolder build/kit_reference/lib

    # Grid point of the Liberty side by side: input slew (ns) and load (pF),
    # the point of the Verilog specify delays
    variable Point {0.0966 0.0468}

    # Units that the Liberty rows scale from
    variable Units {time_unit 1ns capacitive_load_unit {1 pf} voltage_unit 1V}

    # Figures the deck prints for each cell, own_ for the ugant cell and kit_ for its partner
    variable Figures {
        fall_ps rise_ps cap_rise_ff cap_fall_ff energy_fj
        leak_low_pw leak_high_pw leak_mean_pw
    }

    # Table rows: label, figure and format
    variable Rows {
        {"Area (um2)"                        area_um2     %.4f}
        {"Rise delay (ps)"                   rise_ps      %.1f}
        {"Fall delay (ps)"                   fall_ps      %.1f}
        {"Balance (%)"                       balance_pct  %.1f}
        {"Input capacitance, A rising (fF)"  cap_rise_ff  %.2f}
        {"Input capacitance, A falling (fF)" cap_fall_ff  %.2f}
        {"Energy per cycle (fJ)"             energy_fj    %.2f}
        {"Leakage, A low (pW)"               leak_low_pw  %.1f}
        {"Leakage, A high (pW)"              leak_high_pw %.1f}
        {"Leakage, mean (pW)"                leak_mean_pw %.1f}
    }

    # Liberty rows: label, figure, scale from the library's units and format
    variable LibertyRows {
        {"cell_rise (ps)"                        cell_rise       1e3 %.1f}
        {"cell_fall (ps)"                        cell_fall       1e3 %.1f}
        {"rise_transition (ps)"                  rise_transition 1e3 %.1f}
        {"fall_transition (ps)"                  fall_transition 1e3 %.1f}
        {"Internal energy, output rising (fJ)"   rise_power      1e3 %.2f}
        {"Internal energy, output falling (fJ)"  fall_power      1e3 %.2f}
        {"Input pin capacitance (fF)"            capacitance     1e3 %.2f}
    }

    variable Command "tclsh scripts/kit_compare.tcl"
}

# One corner as a dict
proc ::kitcompare::corner {name} {
    variable Corners
    if {![dict exists $Corners $name]} {
        error "kit_compare: no corner $name (known: [join [dict keys $Corners] {, }])"
    }
    return [dict get $Corners $name]
}

proc ::kitcompare::ReadFile {path} {
    if {![file readable $path]} {
        error "kit_compare: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Pairs

# Pairs of the cell table as {cell partner}, every row with a partner or the cells named
proc ::kitcompare::pairs {{wanted {}}} {
    set all {}
    foreach name [::cells::names] {
        if {[dict exists [::cells::cell $name] partner]} {
            lappend all [list $name [::cells::get $name partner]]
        }
    }
    if {![llength $all]} {
        error "kit_compare: no cell of the cell table names a partner"
    }
    if {![llength $wanted]} {
        return $all
    }
    set result {}
    foreach name $wanted {
        set pair [lsearch -inline -exact -index 0 $all $name]
        if {$pair eq ""} {
            error "kit_compare: $name names no partner in the cell table (pairs: [join [lmap pair $all {lindex $pair 0}] {, }])"
        }
        if {$pair in $result} {
            error "kit_compare: $name is named twice"
        }
        lappend result $pair
    }
    return $result
}

# Clock cells of the cell table left out of a run, as {cell reason}
proc ::kitcompare::left_out {pairs} {
    set run [lmap pair $pairs {lindex $pair 0}]
    set result {}
    foreach pair [pairs] {
        set name [lindex $pair 0]
        if {$name ni $run} {
            lappend result [list $name "not named by -pairs"]
        }
    }
    return $result
}

# Netlists and ports

# Path of a netlist that signoff extract wrote
proc ::kitcompare::netlist {folder cell} {
    set path [file join $folder $cell.spice]
    if {![file isfile $path]} {
        error "kit_compare: no netlist of $cell at $path"
    }
    return $path
}

# Netlists of one pair: the ugant cell's and the kit cell's
proc ::kitcompare::pair_netlists {pair own_folder kit_folder} {
    lassign $pair cell partner
    return [list [netlist $own_folder $cell] [netlist $kit_folder $partner]]
}

# Fail unless every ugant cell of the pairs has a netlist
proc ::kitcompare::own_netlists {pairs folder} {
    foreach pair $pairs {
        if {[catch {netlist $folder [lindex $pair 0]} message]} {
            error "$message; run make views, or name the pairs to run with -pairs"
        }
    }
}

# Ports of a subcircuit, in the order of its .subckt line
proc ::kitcompare::ports {path cell} {
    foreach line [split [ReadFile $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && $name eq $cell} {
            set ports [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $rest] *=*]
            if {![llength $ports]} {
                error "kit_compare: $path: $cell has no ports"
            }
            return $ports
        }
    }
    error "kit_compare: $path: no .subckt $cell"
}

# Fail unless the netlist of a ugant cell has the port order of the cell table
proc ::kitcompare::check_ports {path cell} {
    if {[catch {::cells::get $cell ports} expected]} {
        error "kit_compare: no port order known for $cell"
    }
    set found [ports $path $cell]
    if {$found ne $expected} {
        error "kit_compare: $path: $cell ports are \"$found\", the cell table has \"$expected\""
    }
    return $found
}

# Input, output and function of a ugant cell from the cell table
proc ::kitcompare::table_pins {cell} {
    if {[catch {::cells::cell $cell} row]} {
        error "kit_compare: $cell is not in the cell table"
    }
    set inputs [dict get $row inputs]
    set outputs [dict get $row outputs]
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        error "kit_compare: $cell has inputs \"$inputs\" and outputs \"$outputs\", expected one of each"
    }
    return [dict create input [lindex $inputs 0] output [lindex $outputs 0] function [dict get $row function]]
}

# Input, output and function of a kit cell from its Liberty
proc ::kitcompare::liberty_pins {library cell} {
    set group [::liberty::group $library cell $cell]
    set inputs {}
    set outputs {}
    foreach pin [::liberty::groups $group pin] {
        set direction [::liberty::attribute $pin direction]
        switch -- $direction {
            input {
                lappend inputs [::liberty::name $pin]
            }
            output {
                lappend outputs [::liberty::name $pin]
                set function [::liberty::attribute $pin function]
            }
            default {
                error "kit_compare: [dict get $library file] line [dict get $pin line]: pin [::liberty::name $pin] of $cell is $direction"
            }
        }
    }
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        error "kit_compare: [dict get $library file]: $cell has inputs \"$inputs\" and outputs \"$outputs\", expected one of each"
    }
    return [dict create input [lindex $inputs 0] output [lindex $outputs 0] function $function]
}

# Fail unless both cells of a pair compute the same function of their input
proc ::kitcompare::check_function {pair own kit} {
    lassign $pair cell partner
    set forms {}
    foreach pins [list $own $kit] {
        set text [regsub -all {\s} [dict get $pins function] ""]
        set text [regsub -all "\\m[dict get $pins input]\\M" $text @]

        # Drop parentheses around the bare input, as in the kit's !(A)
        while {[regsub -all {\(@\)} $text @ text]} {}
        lappend forms $text
    }
    if {[lindex $forms 0] ne [lindex $forms 1]} {
        error "kit_compare: $cell is \"[dict get $own function]\" but its partner $partner is \"[dict get $kit function]\""
    }
}

# Wrapper subcircuit with the ports A Z VDD VSS on a cell's ports in netlist order
proc ::kitcompare::subckt {wrapper cell order pins} {
    set map [dict create [dict get $pins input] A [dict get $pins output] Z VDD VDD VSS VSS]
    if {[lsort $order] ne [lsort [dict keys $map]]} {
        error "kit_compare: $cell ports are \"$order\", expected [join [dict keys $map] {, }] in any order"
    }
    set nodes [lmap port $order {dict get $map $port}]
    return [list ".subckt $wrapper A Z VDD VSS" "xcell $nodes $cell" ".ends $wrapper"]
}

proc ::kitcompare::Number {text where} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        error "kit_compare: $where: \"$text\" is not a number"
    }
    return [expr {double($text)}]
}

# Areas

# Area from the SIZE of a LEF macro, in um2
proc ::kitcompare::lef_area {path cell} {
    try {
        lassign [::lef::macro_size $path $cell] width height
    } trap LEF {message} {
        error "kit_compare: $message"
    }
    return [expr {$width * $height}]
}

# Area of a cell of a library already read, in um2
proc ::kitcompare::cell_area {library cell} {
    return [::liberty::number [::liberty::group $library cell $cell] area]
}

# Area of a Liberty cell, in um2
proc ::kitcompare::liberty_area {path cell} {
    return [cell_area [::liberty::read $path] $cell]
}

# Wrapper deck

# Wrapper deck of one pair at one corner
proc ::kitcompare::wrapper {pair name models own kit deck subcircuits} {
    set corner [corner $name]
    lassign $pair cell partner
    return [join [list \
        "* $cell against $partner at $name, written by scripts/kit_compare.tcl" \
        ".lib \"$models\" [dict get $corner section]" \
        ".include \"$own\"" \
        ".include \"$kit\"" \
        {*}$subcircuits \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".include \"$deck\"" \
        ".end"] \n]\n
}

# Log

# Lines that ngspice prints on a good run
proc ::kitcompare::Known {line} {
    foreach pattern {
        {^Note: No compatibility mode selected!$}
        {^Note: Starting dynamic gmin stepping$}
        {^Note: Dynamic gmin stepping completed$}
        {^Circuit: \* }
        {^Doing analysis at TEMP = }
        {^Using SPARSE [0-9.]+ as Direct Linear Solver$}
        {^Using KLU as Direct Linear Solver$}
        {^No\. of Data Rows : [0-9]+$}
        {^ngspice-[0-9]+ done$}
        {^[a-z_]+\s+=\s+\S+ (targ|from)=}
    } {
        if {[regexp -- $pattern $line]} {
            return 1
        }
    }
    return 0
}

# Figures of one log as a dict of name to value
#
# Every line must be known. An error, a failed measure, a garbled number,
# an unknown line or a missing figure fails the whole log.
proc ::kitcompare::parse {log} {
    variable Figures
    set wanted {}
    foreach prefix {own kit} {
        foreach figure $Figures {
            lappend wanted ${prefix}_$figure
        }
    }
    set result [dict create]
    set number 0
    foreach line [split $log \n] {
        incr number
        set line [string trim $line]
        set where "log line $number"
        if {$line eq ""} continue
        if {[regexp -nocase {error|fail} $line]} {
            error "kit_compare: $where: $line"
        }
        if {[Known $line]} continue
        if {[regexp {^((?:own|kit)_[a-z_]+)(?:\s+(.*))?$} $line -> name value]} {
            if {$name ni $wanted} {
                error "kit_compare: $where: unknown figure $name"
            }
            if {[dict exists $result $name]} {
                error "kit_compare: $where: $name printed twice"
            }
            set value [Number [string trim $value] "$where, $name"]
            if {$value <= 0} {
                error "kit_compare: $where: $name is $value, not a positive figure"
            }
            dict set result $name $value
        } else {
            error "kit_compare: $where: unparsed line \"$line\""
        }
    }
    foreach name $wanted {
        if {![dict exists $result $name]} {
            error "kit_compare: no figure $name in the log"
        }
    }
    return $result
}

# Balance of two delays, 200 |rise - fall| / (rise + fall), in percent
proc ::kitcompare::balance {rise fall} {
    if {$rise <= 0 || $fall <= 0} {
        error "kit_compare: balance of $rise and $fall, which are not both positive"
    }
    return [expr {200.0 * abs($rise - $fall) / ($rise + $fall)}]
}

# Figures of one side of a table, with its area and balance
proc ::kitcompare::side {figures prefix area} {
    variable Figures
    set result [dict create area_um2 $area]
    foreach figure $Figures {
        dict set result $figure [dict get $figures ${prefix}_$figure]
    }
    dict set result balance_pct [balance [dict get $result rise_ps] [dict get $result fall_ps]]
    return $result
}

# Liberty side by side

# Kit reference Liberty of each corner in a folder, matched by nom_voltage and nom_temperature
proc ::kitcompare::kit_libraries {folder corners} {
    if {![file isdirectory $folder]} {
        error "kit_compare: no kit reference folder $folder"
    }
    set libraries {}
    foreach path [lsort [glob -nocomplain -directory $folder -type f *.lib]] {
        lappend libraries [::liberty::read $path]
    }
    set result [dict create]
    foreach name $corners {
        set corner [corner $name]
        set found {}
        foreach library $libraries {
            set voltage [::liberty::number $library nom_voltage]
            set temperature [::liberty::number $library nom_temperature]
            if {abs($voltage - [dict get $corner vdd]) < 1e-6 && abs($temperature - [dict get $corner temp]) < 1e-6} {
                lappend found $library
            }
        }
        set where "$name ([dict get $corner vdd] V, [dict get $corner temp] C)"
        if {![llength $found]} {
            error "kit_compare: no kit reference Liberty for $where among the [llength $libraries] .lib files of $folder"
        }
        if {[llength $found] > 1} {
            error "kit_compare: [llength $found] kit reference Liberty files for $where: [join [lmap library $found {dict get $library file}] {, }]"
        }
        dict set result $name [lindex $found 0]
    }
    return $result
}

# Entry of a table group at a grid point, after checking what its template indexes
proc ::kitcompare::Entry {library group point} {
    set name [::liberty::name $group]
    set templates [concat \
        [::liberty::groups $library lu_table_template $name] \
        [::liberty::groups $library power_lut_template $name]]
    if {[llength $templates] != 1} {
        error "kit_compare: [dict get $library file] line [dict get $group line]: [llength $templates] templates named $name"
    }
    set template [lindex $templates 0]
    set first [::liberty::attribute $template variable_1]
    set second [::liberty::attribute $template variable_2]
    if {$first ni {input_net_transition input_transition_time} || $second ne "total_output_net_capacitance"} {
        error "kit_compare: [dict get $library file] line [dict get $template line]: $name indexes $first and $second, not the input slew and the load"
    }
    return [::liberty::entry [::liberty::table $group] {*}$point]
}

# Liberty figures of a single-input cell at a grid point, in the library's units
proc ::kitcompare::liberty_figures {library cell point} {
    variable Units
    ::liberty::check_header $library $Units
    set pins [liberty_pins $library $cell]
    set input [dict get $pins input]
    set group [::liberty::group $library cell $cell]
    set output [::liberty::group $group pin [dict get $pins output]]
    set timing [::liberty::group $output timing "" related_pin $input]
    set power [::liberty::group $output internal_power "" related_pin $input]
    set result [dict create]
    foreach type {cell_rise cell_fall rise_transition fall_transition} {
        dict set result $type [Entry $library [::liberty::group $timing $type] $point]
    }
    foreach type {rise_power fall_power} {
        dict set result $type [Entry $library [::liberty::group $power $type] $point]
    }
    dict set result capacitance [::liberty::number [::liberty::group $group pin $input] capacitance]
    return $result
}

# Document

# Ratio of a ugant figure to a kit figure, where both are positive
proc ::kitcompare::Ratio {own kit} {
    if {$own <= 0 || $kit <= 0} {
        return n/a
    }
    return [format %.3f [expr {$own / $kit}]]
}

# Heading with its underline
proc ::kitcompare::Heading {title character} {
    return [list $title [string repeat $character [string length $title]] ""]
}

# Header of a four-column table
proc ::kitcompare::TableHead {pair} {
    lassign $pair cell partner
    return [list ".. list-table::" "   :header-rows: 1" "   :widths: 40 20 20 20" "" \
        "   * - Figure" "     - $cell" "     - $partner" "     - Ratio"]
}

proc ::kitcompare::CornerTitle {pair name} {
    set corner [corner $name]
    lassign $pair cell partner
    return "$cell and $partner at $name ([dict get $corner section], [dict get $corner vdd] V, [dict get $corner temp] C)"
}

# Chain table of one pair at one corner as RST lines
proc ::kitcompare::table {pair name figures areas} {
    variable Rows
    set own [side $figures own [dict get $areas own]]
    set kit [side $figures kit [dict get $areas kit]]
    set lines [Heading [CornerTitle $pair $name] ~]
    lappend lines {*}[TableHead $pair]
    foreach row $Rows {
        lassign $row label figure format
        set ratio n/a
        if {$figure ne "balance_pct"} {
            set ratio [Ratio [dict get $own $figure] [dict get $kit $figure]]
        }
        lappend lines "   * - $label" "     - [format $format [dict get $own $figure]]" \
            "     - [format $format [dict get $kit $figure]]" "     - $ratio"
    }
    lappend lines ""
    return $lines
}

# Liberty table of one pair at one corner as RST lines
proc ::kitcompare::liberty_table {pair name own kit} {
    variable LibertyRows
    set lines [Heading "Liberty of [CornerTitle $pair $name]" ~]
    lappend lines {*}[TableHead $pair]
    foreach row $LibertyRows {
        lassign $row label figure scale format
        set mine [expr {$scale * [dict get $own $figure]}]
        set theirs [expr {$scale * [dict get $kit $figure]}]
        lappend lines "   * - $label" "     - [format $format $mine]" "     - [format $format $theirs]" \
            "     - [Ratio $mine $theirs]"
    }
    lappend lines ""
    return $lines
}

# Names joined as English: A, B and C
proc ::kitcompare::Names {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# The whole document
#
# RUN holds pairs, results (cell, corner, figures), areas (cell, own and kit),
# liberty (cell, corner, own and kit, or none when no kit reference was read),
# kit_folder, left_out, command and date.
proc ::kitcompare::document {run} {
    variable Point
    variable Libraries
    variable KitCorners
    set pairs [dict get $run pairs]
    set command [dict get $run command]
    set cells [lmap pair $pairs {lindex $pair 0}]
    set corners [dict keys [dict get $run results [lindex $cells 0]]]
    set lines [list ".. Generated by scripts/kit_compare.tcl, do not edit." ""]
    lappend lines {*}[Heading "Clock cells against the kit" =]
    lappend lines "Each clock cell of ugant is set here beside its partner, the kit cell of the same\
function that the cell table names:" ""
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 30 30" "" \
        "   * - ugant cell" "     - Kit partner"
    foreach pair $pairs {
        lappend lines "   * - [lindex $pair 0]" "     - [lindex $pair 1]"
    }
    lappend lines ""

    # State what the run covers
    set covered "This run covers [Names $cells]."
    set reasons [dict create]
    foreach item [dict get $run left_out] {
        lassign $item cell reason
        dict lappend reasons $reason $cell
    }
    dict for {reason names} $reasons {
        set verb [expr {[llength $names] > 1 ? "were" : "was"}]
        append covered " [Names $names], which the specification also compares with the kit,\
$verb not compared ($reason)."
    }
    lappend lines $covered ""

    # Chain part
    lappend lines {*}[Heading "Fanout-of-four chain" -]
    lappend lines "Both cells of a pair are extracted by signoff extract from their layouts, the kit cell\
from the kit's own layout. Each cell sits in its own fanout-of-four chain on its own supply. A 30 ps\
input ramp drives a first copy that sees four copies, one of which is the cell measured, and the cell\
measured drives four copies that each drive four more. The cell measured has its own supply source, so\
the energy is that of the cell alone. The bench instantiates each cell through a wrapper subcircuit\
that only reorders its ports, so every pair runs in the same chain." ""
    lappend lines "Delays are taken at 50% of the supply from input A to the output (Y of an inverter, X of a\
buffer), and each is named by its output edge. The rise delay of an inverter runs from A falling to Y\
rising, and that of a buffer from A rising to X rising. The balance is 200 times the difference of the\
rise and fall delays over their sum, in percent. The input capacitance is the charge through a zero-volt\
source in series with A over a full input edge, divided by the supply, so it holds the Miller charge of\
the loaded output. Each edge settles well inside its window, so the rise and fall capacitances agree to\
within the gate leakage. The energy is the charge drawn from the supply of the cell measured over one\
2 ns input cycle, times the supply, less the mean leakage over the cycle. Leakage is the static power\
of a lone instance on its own supply, with A held low or high and the output open. The area of a ugant\
cell is its LEF size and that of a kit cell is the kit's typical Liberty area. The ratio is the ugant\
cell over the kit cell. It is not given for the balance, and no limit applies to it." ""
    set text "The figures below were made by ``$command`` on [dict get $run date], with ngspice at the\
corners [join $corners {, }]. No fast corner, other fanout or other input ramp was run."
    if {"CKINV2" in $cells} {
        append text " The chain is the one of the clock cells' balance and drive bench (Cells, section\
CKINV2), so ugant's delays here are its balance figures."
    }
    append text " You can run the comparison again with ``make kit-compare``, which needs\
build/extracted/CELL.spice from signoff extract for every clock cell. ``-pairs CKINV2`` limits a run to\
the pairs named."
    lappend lines $text ""
    foreach pair $pairs {
        set cell [lindex $pair 0]
        dict for {name figures} [dict get $run results $cell] {
            lappend lines {*}[table $pair $name $figures [dict get $run areas $cell]]
        }
    }

    # Liberty part
    lappend lines {*}[Heading "Liberty side by side" -]
    lassign $Point slew load
    set names [lmap name [dict keys $Libraries] {expr {$name in $KitCorners ? [continue] : $name}}]
    lappend lines "ugant's committed Liberty, lib/[dict get $Libraries tt] and its other corners, is set here\
beside the Liberty of the kit cells that scripts/characterise.tcl writes from their netlists of signoff\
extract, so both come from the same characteriser. Each table reads one grid point, an input slew of\
$slew ns and a load of $load pF, which is the point of the Verilog specify delays. The kit reference\
holds the corners [join $KitCorners { and }], so [join $names { and }] [expr {[llength $names] > 1 ? "have" : "has"}]\
no kit reference and no table here. The internal energies are the rise_power and fall_power of the\
arc from A, named by the output edge. The ratio is given where both figures are positive." ""
    set liberty [dict get $run liberty]
    if {$liberty eq "none"} {
        lappend lines "This run was made with ``-kitlib none`` and read no Liberty, so the tables of this part\
are missing. You can make them with the kit reference Liberty in [dict get $run kit_folder], which the\
comparison reads by default." ""
    } else {
        lappend lines "The tables below were read by ``$command`` on [dict get $run date], from lib/ and\
from [dict get $run kit_folder]." ""
        foreach pair $pairs {
            set cell [lindex $pair 0]
            dict for {name sides} [dict get $liberty $cell] {
                lappend lines {*}[liberty_table $pair $name [dict get $sides own] [dict get $sides kit]]
            }
        }
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

# Runs

# Start ngspice on one wrapper deck in its own run folder
proc ::kitcompare::start {folder} {
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list ngspice -b -o run.log deck.sp 2>@1] r]
    } finally {
        cd $here
    }
    return $channel
}

proc ::kitcompare::Drain {channel} {
    variable Done
    read $channel
    if {[eof $channel]} {
        fileevent $channel readable {}
        set Done $channel
    }
}

# Run jobs {key folder} with at most WORKERS ngspice processes at once; a dict of key to error, empty on success
proc ::kitcompare::run_jobs {jobs workers} {
    variable Done
    set waiting $jobs
    set running [dict create]
    set outcome [dict create]
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $workers} {
            set waiting [lassign $waiting job]
            lassign $job key folder
            Say "starting ngspice for $key in [Relative $folder]"
            set channel [start $folder]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::kitcompare::Drain $channel]
            dict set running $channel $key
        }
        vwait ::kitcompare::Done
        set channel $Done
        set key [dict get $running $channel]
        dict unset running $channel

        # Close blocking, so that close reports the exit status
        fconfigure $channel -blocking 1
        try {
            close $channel
            dict set outcome $key ""
        } trap CHILDSTATUS {message options} {
            dict set outcome $key "ngspice exited with [lindex [dict get $options -errorcode] 2]"
        } on error {message} {
            dict set outcome $key $message
        }
        Say "ngspice for $key finished"
    }
    return $outcome
}

# A path below the project's root as relative to it
proc ::kitcompare::Relative {path} {
    variable Root
    set parts [file split $path]
    set root [file split $Root]
    if {[lrange $parts 0 [llength $root]-1] eq $root && [llength $parts] > [llength $root]} {
        return [file join {*}[lrange $parts [llength $root] end]]
    }
    return $path
}

proc ::kitcompare::Say {text} {
    puts "kit_compare: $text"
    flush stdout
}

# Options as a dict: pairs, kitlib and workers
proc ::kitcompare::options {arguments} {
    variable KitFolder
    set result [dict create pairs {} kitlib $KitFolder workers 2]
    if {[llength $arguments] % 2} {
        error "kit_compare: options come in pairs, got \"$arguments\""
    }
    foreach {option value} $arguments {
        switch -- $option {
            -pairs {
                set names [lsearch -all -inline -not [split $value ", "] ""]
                if {![llength $names]} {
                    error "kit_compare: -pairs names no cell"
                }
                dict set result pairs $names
            }
            -kitlib {
                dict set result kitlib $value
            }
            -workers {
                if {![string is integer -strict $value] || $value < 1} {
                    error "kit_compare: -workers takes a positive count, got \"$value\""
                }
                dict set result workers $value
            }
            default {
                error "kit_compare: unknown option \"$option\" (known: -pairs, -kitlib, -workers)"
            }
        }
    }
    return $result
}

proc ::kitcompare::main {arguments} {
    variable Root
    variable Corners
    variable Libraries
    variable KitCorners
    variable KitFolder
    variable Point
    variable Command
    if {[catch {options $arguments} options]} {
        Say "error: [regsub {^kit_compare: } $options {}]"
        Say "usage: $Command ?-pairs CELL,...? ?-kitlib FOLDER|none? ?-workers N?"
        return 2
    }
    set start [clock milliseconds]
    cd $Root

    # Check the tools and the kit
    foreach tool {signoff ngspice} {
        if {[auto_execok $tool] eq ""} {
            error "kit_compare: $tool is not on the PATH"
        }
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit_compare: PDK_ROOT is not set"
    }
    set kitroot [file join $::env(PDK_ROOT) ihp-sg13g2]
    set models [file join $kitroot libs.tech ngspice models cornerMOSlv.lib]
    set spiceinit [file join $kitroot libs.tech ngspice .spiceinit]
    set typical [file join $kitroot libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    foreach path [list $models $spiceinit $typical] {
        if {![file readable $path]} {
            error "kit_compare: cannot read $path"
        }
    }

    # Choose the pairs and check the ugant netlists
    set pairs [pairs [dict get $options pairs]]
    set own_folder [file join $Root build extracted]
    own_netlists $pairs $own_folder
    Say "pairs: [join [lmap pair $pairs {join $pair /}] {, }]"

    # Extract the kit cells apart from build/extracted
    set base [file join $Root build kit_compare]
    set kit_folder [file join $base extracted]
    set partners [lmap pair $pairs {lindex $pair 1}]
    foreach partner $partners {
        file delete [file join $kit_folder $partner.spice]
    }
    Say "extracting [join $partners {, }]"
    exec signoff extract signoff/ugant.toml {*}$partners \
        --out [file join $base extract] --to $kit_folder >@ stdout 2>@ stderr

    # Read ports, functions and areas, and write the wrapper subcircuits
    Say "reading [file tail $typical]"
    set library [::liberty::read $typical]
    set areas [dict create]
    set subcircuits [dict create]
    set netlists [dict create]
    foreach pair $pairs {
        lassign $pair cell partner
        lassign [pair_netlists $pair $own_folder $kit_folder] own kit
        set own_pins [table_pins $cell]
        set kit_pins [liberty_pins $library $partner]
        check_function $pair $own_pins $kit_pins
        set own_order [check_ports $own $cell]
        set kit_order [ports $kit $partner]
        Say "$cell ports $own_order, $partner ports $kit_order"
        dict set netlists $cell [list $own $kit]
        dict set subcircuits $cell [concat \
            [subckt own_cell $cell $own_order $own_pins] \
            [subckt kit_cell $partner $kit_order $kit_pins]]
        dict set areas $cell [dict create \
            own [lef_area [file join $Root lef $cell.lef] $cell] \
            kit [cell_area $library $partner]]
        Say "$cell and $partner areas [dict get $areas $cell own] and [dict get $areas $cell kit] um2"
    }

    # Read the Liberty side by side before any ngspice run
    set kitlib [dict get $options kitlib]
    if {$kitlib eq "none"} {
        Say "no Liberty side by side: -kitlib none"
        set liberty none
    } else {
        set kitlib [file join $Root $kitlib]
        Say "reading the kit reference Liberty in $kitlib"
        set kit_libraries [kit_libraries $kitlib $KitCorners]
        set liberty [dict create]
        foreach name $KitCorners {
            set own_library [::liberty::read [file join $Root lib [dict get $Libraries $name]]]
            foreach pair $pairs {
                lassign $pair cell partner
                dict set liberty $cell $name [dict create \
                    own [liberty_figures $own_library $cell $Point] \
                    kit [liberty_figures [dict get $kit_libraries $name] $partner $Point]]
            }
            Say "$name: Liberty of [llength $pairs] pairs read"
        }
    }

    # Write one wrapper deck a pair and corner, each in its own run folder
    set ::env(PDK) ihp-sg13g2
    set deck [file join $Root bench kit_compare.sp]
    set jobs {}
    foreach pair $pairs {
        set cell [lindex $pair 0]
        lassign [dict get $netlists $cell] own kit
        foreach name [dict keys $Corners] {
            set folder [file join $base $cell $name]
            file delete -force $folder
            file mkdir $folder
            file copy $spiceinit $folder
            set channel [open [file join $folder deck.sp] w]
            puts -nonewline $channel [wrapper $pair $name $models $own $kit $deck [dict get $subcircuits $cell]]
            close $channel
            lappend jobs [list "$cell $name" $folder]
        }
    }
    set outcome [run_jobs $jobs [dict get $options workers]]

    # Parse each log
    set results [dict create]
    set failures {}
    foreach job $jobs {
        lassign $job key folder
        lassign $key cell name
        try {
            if {[dict get $outcome $key] ne ""} {
                error [dict get $outcome $key]
            }
            set figures [parse [ReadFile [file join $folder run.log]]]
            dict set results $cell $name $figures
            Say "$key: [dict size $figures] figures"
        } on error {message} {
            Say "$key: [regsub {^kit_compare: } $message {}]"
            lappend failures $key
        }
    }
    if {[llength $failures]} {
        error "kit_compare: no figures for [join $failures {, }], doc/kit_comparison.rst not written"
    }

    # Write the document
    set command [join [concat [list $Command] $arguments]]
    set kit_folder [expr {$liberty eq "none" ? $KitFolder : [dict get $options kitlib]}]
    set run [dict create pairs $pairs results $results areas $areas liberty $liberty \
        kit_folder $kit_folder left_out [left_out $pairs] command $command \
        date [clock format [clock seconds] -format %Y-%m-%d]]
    set path [file join $Root doc kit_comparison.rst]
    set channel [open $path.new w]
    puts -nonewline $channel [document $run]
    close $channel
    file rename -force $path.new $path
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    Say "wrote doc/kit_comparison.rst in [format %.1f $seconds] s"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::kitcompare::main $::argv} code]} {
        puts "kit_compare: error: [regsub {^kit_compare: } $code {}]"
        puts "KIT_COMPARE FAIL"
        exit 1
    }
    if {$code == 0} {
        puts "KIT_COMPARE DONE"
    }
    exit $code
}
