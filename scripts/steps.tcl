# CI steps against the budget

namespace eval ::steps {}

# Read a file as a list of lines, or fail with the kind of file in the message
proc ::steps::ReadLines {kind path} {
    if {![file readable $path]} {
        error "$kind: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Read budget lines as a dict of line to seconds
proc ::steps::read_budget {path} {
    set lines [ReadLines budget $path]
    set budget [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\d+(?:\.\d+)?)\s+\S} $line -> name minutes]} {
            error "budget: $path line $number: expected LINE MINUTES WHAT"
        }
        if {[dict exists $budget $name]} {
            error "budget: $path line $number: $name given twice"
        }
        dict set budget $name [expr {round($minutes * 60)}]
    }
    if {[dict size $budget] == 0} {
        error "budget: $path holds no line"
    }
    return $budget
}

# Read the keys of the pending list
proc ::steps::read_pending {path} {
    set lines [ReadLines pending $path]
    set keys {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+:\S+)\s+\S} $line -> key]} {
            error "pending: $path line $number: expected KEY REASON"
        }
        lappend keys $key
    }
    return $keys
}

# Items of the pending list that one check holds open: the ITEM of each
# library:CHECK:ITEM key
proc ::steps::open_rows {path check} {
    set rows {}
    foreach key [read_pending $path] {
        if {[string match "library:$check:?*" $key]} {
            lappend rows [string range $key [string length "library:$check:"] end]
        }
    }
    return $rows
}

# The verdict of a printed row against the open rows: its line and whether it
# passes the check. A listed row that fails is open, and one that passes is
# stale, which fails the check until its row goes.
proc ::steps::listed {line key open} {
    set listed [expr {$key in $open}]
    if {[string match *PASS $line]} {
        if {$listed} {
            return [list "$line, but listed as open in the pending list ($key)" 0]
        }
        return [list $line 1]
    }
    if {$listed} {
        return [list "$line, OPEN in the pending list ($key)" 1]
    }
    return [list $line 0]
}

# Judge the time spent on each line against its budget
proc ::steps::judge {budget spent pending} {
    set verdicts {}
    dict for {name seconds} $spent {
        if {![dict exists $budget $name]} {
            error "budget: no line named $name"
        }
        set limit [dict get $budget $name]
        if {$seconds <= $limit} {
            set verdict within
        } elseif {"library:budget:$name" in $pending} {
            set verdict pending
        } else {
            set verdict over
        }
        lappend verdicts [list $name $seconds $limit $verdict]
    }
    return $verdicts
}

# Print the table and return 1 when a line is over and not pending
proc ::steps::report {verdicts total_limit} {
    set failed 0
    set total 0
    puts [format "%-18s %9s %9s  %s" line spent budget verdict]
    foreach row $verdicts {
        lassign $row name seconds limit verdict
        incr total $seconds
        puts [format "%-18s %8ds %8ds  %s" $name $seconds $limit $verdict]
        if {$verdict eq "over"} {
            puts "budget: $name is over its line; shrink the step or list library:budget:$name in signoff/pending"
            set failed 1
        }
    }
    puts [format "%-18s %8ds %8ds" total $total $total_limit]
    if {$total > $total_limit} {
        puts "budget: the whole run is over [expr {$total_limit / 60}] minutes"
        set failed 1
    }
    return $failed
}

# Run one step, streaming its output, and return its wall time
proc ::steps::run {command} {
    set start [clock milliseconds]
    set code [catch {exec sh -c $command >@ stdout 2>@ stderr}]
    set seconds [expr {round(([clock milliseconds] - $start) / 1000.0)}]
    return [list $code $seconds]
}

if {[info exists argv0] && [file tail $argv0] eq "steps.tcl"} {
    set budget [::steps::read_budget .ci/budget]
    set pending [::steps::read_pending signoff/pending]
    set spent [dict create]
    foreach name [dict keys $budget] {
        dict set spent $name 0
    }
    dict unset spent margin

    # Run the steps in order and stop at the first failure
    set failed ""
    foreach {line title command} {
        views   "layout views"         "make views"
        characterisation "characterisation" "make characterise"
        checks  "own checks and tests" "make check"
        blocks  "central block"        "make block"
        blocks  "gap placement"        "make gaps"
        signoff "signoff central"      "make signoff-central"
        signoff "signoff whole"        "make signoff-whole"
        signoff "signoff gap placement" "make signoff-gaps"
        signoff "signoff kit reference" "make signoff-kit"
    } {
        puts "\n=== $title: $command"
        lassign [::steps::run $command] code seconds
        dict incr spent $line $seconds
        puts "=== $title: [expr {$code ? "failed" : "done"}] in $seconds s"
        if {$code} {
            set failed $title
            break
        }
    }

    # Compare with the budget
    puts "\n=== wall time against the budget lines"
    set over [::steps::report [::steps::judge $budget $spent $pending] \
        [tcl::mathop::+ {*}[dict values $budget]]]
    if {$failed ne ""} {
        puts "steps: $failed failed"
        exit 1
    }
    exit $over
}
