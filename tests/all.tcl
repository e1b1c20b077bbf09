# Project test runner

set here [file dirname [file normalize [info script]]]
set misses_file [file join $here known_misses]

# Read the listed misses
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line -> file name reason]} {
            close $channel
            error "known_misses line $number: expected FILE CASE REASON"
        }
        dict set misses $file/$name $reason
    }
    close $channel
    return $misses
}

# Run one test file and read its failures and totals
proc run_file {path} {
    set status ok
    if {[catch {exec [info nameofexecutable] $path 2>@1} output]} {
        set status crashed
    }
    puts $output
    set failed {}
    foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        lappend failed $name
    }
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failures]} {
        return [list crashed 0 0 $failed]
    }
    if {$failures != [llength $failed]} {
        return [list crashed $passed $failures $failed]
    }
    return [list $status $passed $failures $failed]
}

set misses [read_misses $misses_file]
set passed 0
set failed 0
set broken {}
set listed {}
set unlisted {}

foreach path [lsort [glob -directory $here *.test]] {
    set file [file tail $path]
    puts "tests: $file"
    lassign [run_file $path] status file_passed file_failed names
    incr passed $file_passed
    incr failed $file_failed
    if {$status eq "crashed"} {
        lappend broken $file
    }
    foreach name $names {
        if {[dict exists $misses $file/$name]} {
            lappend listed "$file/$name"
        } else {
            lappend unlisted "$file/$name"
        }
    }
}

# Report listed misses and any listed case that now passes
set stale {}
dict for {key reason} $misses {
    if {$key ni $listed} {
        lappend stale $key
    }
}
foreach key $listed {
    puts "known miss: $key ([dict get $misses $key])"
}
foreach key $stale {
    puts "listed as a miss but did not fail: $key"
}
foreach key $unlisted {
    puts "failed: $key"
}
foreach file $broken {
    puts "crashed or gave no totals: $file"
}

puts "$passed passed, $failed failed"
if {[llength $unlisted] || [llength $broken] || [llength $stale]} {
    exit 1
}
