# CKINV2 against the kit inverter

source [file join [file dirname [file normalize [info script]]] liberty.tcl]
source [file join [file dirname [file normalize [info script]]] lef.tcl]

namespace eval ::kitcompare {
    variable Root [file dirname [file dirname [file normalize [info script]]]]

    # Corners: model section, supply (V) and temperature (C)
    variable Corners {
        tt      {section mos_tt vdd 1.2  temp 25}
        ss      {section mos_ss vdd 1.08 temp 125}
        ss_cold {section mos_ss vdd 1.08 temp -40}
    }

    # Port order that bench/kit_compare.sp instantiates
    variable Ports {
        CKINV2       {A Y VDD VSS}
        sg13g2_inv_2 {Y A VDD VSS}
    }

    # Figures the deck prints for each cell, own_ for CKINV2 and kit_ for sg13g2_inv_2
    variable Figures {
        fall_ps rise_ps cap_rise_ff cap_fall_ff energy_fj
        leak_low_pw leak_high_pw leak_mean_pw
    }

    # Table rows: label, figure and format
    variable Rows {
        {"Area (um2)"                  area_um2     %.4f}
        {"Fall delay (ps)"             fall_ps      %.1f}
        {"Rise delay (ps)"             rise_ps      %.1f}
        {"Input capacitance, rise (fF)" cap_rise_ff %.2f}
        {"Input capacitance, fall (fF)" cap_fall_ff %.2f}
        {"Energy per cycle (fJ)"       energy_fj    %.2f}
        {"Leakage, A low (pW)"         leak_low_pw  %.1f}
        {"Leakage, A high (pW)"        leak_high_pw %.1f}
        {"Leakage, mean (pW)"          leak_mean_pw %.1f}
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

# Fail unless the netlist has the port order that the deck uses
proc ::kitcompare::check_ports {path cell} {
    variable Ports
    if {![dict exists $Ports $cell]} {
        error "kit_compare: no port order known for $cell"
    }
    set found [ports $path $cell]
    set expected [dict get $Ports $cell]
    if {$found ne $expected} {
        error "kit_compare: $path: $cell ports are \"$found\", the deck expects \"$expected\""
    }
    return $found
}

proc ::kitcompare::Number {text where} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        error "kit_compare: $where: \"$text\" is not a number"
    }
    return [expr {double($text)}]
}

# Area from the SIZE of a LEF macro, in um2
proc ::kitcompare::lef_area {path cell} {
    try {
        lassign [::lef::macro_size $path $cell] width height
    } trap LEF {message} {
        error "kit_compare: $message"
    }
    return [expr {$width * $height}]
}

# Area of a Liberty cell, in um2
proc ::kitcompare::liberty_area {path cell} {
    return [::liberty::number [::liberty::group [::liberty::read $path] cell $cell] area]
}

# Wrapper deck for one corner
proc ::kitcompare::wrapper {name models own kit deck} {
    set corner [corner $name]
    return [join [list \
        "* CKINV2 against sg13g2_inv_2 at $name, written by scripts/kit_compare.tcl" \
        ".lib \"$models\" [dict get $corner section]" \
        ".include \"$own\"" \
        ".include \"$kit\"" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".include \"$deck\"" \
        ".end"] \n]\n
}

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

# Table of one corner as RST lines
proc ::kitcompare::table {name figures areas} {
    variable Rows
    set corner [corner $name]
    set title "Corner $name ([dict get $corner section], [dict get $corner vdd] V, [dict get $corner temp] C)"
    set lines [list $title [string repeat - [string length $title]] ""]
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 40 20 20 20" ""
    lappend lines "   * - Figure" "     - CKINV2" "     - sg13g2_inv_2" "     - Ratio"
    foreach row $Rows {
        lassign $row label figure format
        if {$figure eq "area_um2"} {
            set own [dict get $areas own]
            set kit [dict get $areas kit]
        } else {
            set own [dict get $figures own_$figure]
            set kit [dict get $figures kit_$figure]
        }
        lappend lines "   * - $label" "     - [format $format $own]" "     - [format $format $kit]" \
            "     - [format %.3f [expr {$own / $kit}]]"
    }
    lappend lines ""
    return $lines
}

# The whole document
proc ::kitcompare::document {results areas command date} {
    set lines [list \
        ".. Generated by scripts/kit_compare.tcl, do not edit." \
        "" \
        "CKINV2 against the kit inverter" \
        "===============================" \
        "" \
        "CKINV2 is compared here with the kit's sg13g2_inv_2, both as extracted by signoff extract\
from their layouts, the kit cell from the kit's own layout. Each cell sits in its own fanout-of-four\
chain on its own supply. A 30 ps input ramp drives a first copy that sees four copies, one of\
which is the cell measured, and the cell measured drives four copies that each drive four more.\
The cell measured has its own supply source, so the energy is that of the cell alone." \
        "" \
        "Delays are taken at 50% of the supply from input A to output Y. The input capacitance is the\
charge through a zero-volt source in series with A over a full input edge, divided by the\
supply, so it holds the Miller charge of the loaded output. Each edge settles well inside its\
window, so the rise and fall capacitances agree to within the gate leakage. The energy is the\
charge drawn from the supply of the cell measured over one 2 ns input cycle, times the supply, less the mean\
leakage over the cycle. Leakage is the static power of a lone instance on its own supply, with A\
held low or high and Y open. The area of CKINV2 is its LEF size and that of sg13g2_inv_2 is the\
kit's typical Liberty area. The ratio is CKINV2 over sg13g2_inv_2, and no limit applies to it." \
        "" \
        "The figures below were made by ``$command`` on $date, with ngspice at the corners\
[join [dict keys $results] {, }]. No fast corner, other fanout or other input ramp was run. The delays are longer than\
those of the CKINV2 sign-off bench, whose driver sees only the cell measured and whose loads\
mostly drive nothing. You can run the comparison again with ``$command``, which needs\
build/extracted/CKINV2.spice from signoff extract." \
        ""]
    dict for {name figures} $results {
        lappend lines {*}[table $name $figures $areas]
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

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

# Wait for one ngspice process and fail on a non-zero exit
proc ::kitcompare::finish {channel name} {
    set output [read $channel]
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        error "kit_compare: ngspice at $name exited with [lindex [dict get $options -errorcode] 2]"
    }
    return $output
}

proc ::kitcompare::Say {text} {
    puts "kit_compare: $text"
    flush stdout
}

proc ::kitcompare::main {arguments} {
    variable Root
    variable Corners
    variable Command
    if {[llength $arguments]} {
        Say "error: no arguments are taken, got \"$arguments\""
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
    set liberty [file join $kitroot libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    foreach path [list $models $spiceinit $liberty] {
        if {![file readable $path]} {
            error "kit_compare: cannot read $path"
        }
    }

    # Extract the kit cell apart from build/extracted
    set base [file join $Root build kit_compare]
    set own [file join $Root build extracted CKINV2.spice]
    set kit [file join $base extracted sg13g2_inv_2.spice]
    file delete $kit
    Say "extracting sg13g2_inv_2"
    exec signoff extract signoff/ugant.toml sg13g2_inv_2 \
        --out [file join $base extract] --to [file join $base extracted] >@ stdout 2>@ stderr

    # Check port orders and read areas
    Say "CKINV2 ports [check_ports $own CKINV2]"
    Say "sg13g2_inv_2 ports [check_ports $kit sg13g2_inv_2]"
    set areas [dict create \
        own [lef_area [file join $Root lef CKINV2.lef] CKINV2] \
        kit [liberty_area $liberty sg13g2_inv_2]]
    Say "areas [dict get $areas own] and [dict get $areas kit] um2"

    # Start every corner in its own run folder
    set ::env(PDK) ihp-sg13g2
    set deck [file join $Root bench kit_compare.sp]
    set channels [dict create]
    foreach name [dict keys $Corners] {
        set folder [file join $base $name]
        file delete -force $folder
        file mkdir $folder
        file copy $spiceinit $folder
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel [wrapper $name $models $own $kit $deck]
        close $channel
        Say "starting ngspice at $name in [file join build kit_compare $name]"
        dict set channels $name [start $folder]
    }

    # Wait for all, then parse each log
    set results [dict create]
    set failures {}
    dict for {name channel} $channels {
        try {
            finish $channel $name
            set figures [parse [ReadFile [file join $base $name run.log]]]
            dict set results $name $figures
            Say "$name: [dict size $figures] figures"
        } on error {message} {
            Say "$name: $message"
            lappend failures $name
        }
    }
    if {[llength $failures]} {
        error "kit_compare: no figures at [join $failures {, }], doc/kit_comparison.rst not written"
    }

    # Write the document
    set date [clock format [clock seconds] -format %Y-%m-%d]
    set path [file join $Root doc kit_comparison.rst]
    set channel [open $path.new w]
    puts -nonewline $channel [document $results $areas $Command $date]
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
