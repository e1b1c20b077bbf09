# Pin access in the detailed router's log

namespace eval ::pin_access {
    # Router errors, and the messages that report a pin it cannot reach
    variable failures {
        {\[ERROR [A-Z]+-[0-9]+\]}
        {No access point for}
        {does not have (any|an) access point}
        {does not have access point}
        {does not have valid ap}
        {Valid access pattern (combination )?not found}
        {No valid pattern for unique instance}
        {is hard to access}
        {[Aa]ccess point generation for .* (did not meet|is unsatisfactory)}
        {No preferred access point}
        {Preferred access point is not found}
        {has nullptr as prefAP}
        {contains offgrid pin shape}
        {has no pins on routing grid}
    }

    # Lines that a finished run prints, in this order
    variable milestones {
        start {Start pin access\.}
        access {Complete pin access\.}
        routing {Complete detail routing\.}
    }

    # Pin access counters that must be zero
    variable counters {stdCellPinNoAp macroNoAp}
}

proc ::pin_access::read_report {path} {
    variable failures
    variable milestones
    variable counters

    # Read the file
    try {
        set channel [open $path r]
        try {
            set text [read $channel]
        } finally {
            close $channel
        }
    } trap POSIX {message options} {
        throw {PIN FILE} "$path: cannot read ([lindex [dict get $options -errorcode] 2])"
    }
    if {[string trim $text] eq ""} {
        throw {PIN FILE} "$path: empty"
    }

    set report [dict create failures {} counts {} seen {} pins "" violations ""]
    set number 0
    foreach line [split $text \n] {
        incr number

        # Note the milestones
        foreach {key pattern} $milestones {
            if {[regexp $pattern $line] && ![dict exists $report seen $key]} {
                dict set report seen $key $number
            }
        }

        # Read the counters
        if {[regexp {^#(\w+)\s*=\s*(.*)$} $line -> name value] && $name in $counters} {
            set value [string trim $value]
            if {![regexp {^[0-9]+$} $value]} {
                throw {PIN REPORT} "$path:$number: #$name has no count (\"$value\")"
            }
            dict set report counts $name [scan $value %d]
        }
        if {[regexp {Complete ([0-9]+) pins\.} $line -> count]} {
            dict set report pins $count
        }
        if {[regexp {Number of violations = ([0-9]+)\.} $line -> count]} {
            dict set report violations $count
        }

        # Collect the failures
        foreach pattern $failures {
            if {[regexp $pattern $line]} {
                dict lappend report failures [list $number [string trim $line]]
                break
            }
        }
    }
    return $report
}

proc ::pin_access::problems {report} {
    variable milestones
    variable counters
    set problems {}

    # Require a finished run
    set previous 0
    foreach {key pattern} $milestones {
        set text [string map {\\ {}} $pattern]
        if {![dict exists $report seen $key]} {
            lappend problems "no \"$text\" line, so the report is missing or cut off"
            continue
        }
        set line [dict get $report seen $key]
        if {$line < $previous} {
            lappend problems "\"$text\" at line $line comes before an earlier step"
        }
        set previous $line
    }
    foreach name $counters {
        if {![dict exists $report counts $name]} {
            lappend problems "no #$name count in the pin access summary"
        } elseif {[dict get $report counts $name] > 0} {
            lappend problems "#$name = [dict get $report counts $name]"
        }
    }
    return $problems
}

# Command line

proc ::pin_access::Say {text} {
    puts "pin_access: $text"
    flush stdout
}

proc ::pin_access::Plural {count word} {
    if {$count == 1} {
        return "$count $word"
    }
    return "$count ${word}s"
}

proc ::pin_access::main {arguments} {
    if {[llength $arguments] != 1} {
        Say "error: expected one report"
        Say "usage: pin_access.tcl ROUTER_LOG"
        puts "PIN ACCESS FAIL"
        return 2
    }
    set path [lindex $arguments 0]
    Say "reading $path"
    try {
        set report [read_report $path]
    } trap PIN {message} {
        Say "error: $message"
        puts "PIN ACCESS FAIL"
        return 1
    }

    # List what the router reported
    foreach failure [dict get $report failures] {
        lassign $failure number text
        Say "line $number: $text FAIL"
    }
    set problems [problems $report]
    foreach problem $problems {
        Say "error: $problem"
    }

    # Summarize
    set pins [dict get $report pins]
    set violations [dict get $report violations]
    Say "[expr {$pins eq "" ? "no" : $pins}] pins accessed,\
        [Plural [llength [dict get $report failures]] {pin access failure}],\
        [expr {$violations eq "" ? "no" : $violations}] routing violations at the end"
    if {[llength $problems] || [llength [dict get $report failures]]} {
        puts "PIN ACCESS FAIL"
        return 1
    }
    puts "PIN ACCESS PASS"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::pin_access::main $::argv} code]} {
        puts stderr $::errorInfo
        puts "pin_access: error: internal: $code"
        puts "PIN ACCESS FAIL"
        exit 1
    }
    exit $code
}
