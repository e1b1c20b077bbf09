# Metal2 access-point check

source [file join [file dirname [file normalize [info script]]] lef.tcl]

namespace eval ::access {
    # Row template, lengths in nanometres
    variable defaults [dict create \
        layer Metal1 \
        m2pitch 480 \
        m2offset 240 \
        m1pitch 420 \
        m1offset 0 \
        cut 190 \
        endenclosure 50 \
        sideenclosure 10 \
        minimum 2]
}

# Numbers and grid

proc ::access::nm {value} {
    try {
        set number [::lef::number $value]
    } trap {LEF NUMBER} {message} {
        throw {ACCESS NUMBER} $message
    }
    return [expr {round($number * 1000)}]
}

proc ::access::rules {{overrides {}}} {
    variable defaults
    return [dict merge $defaults $overrides]
}

proc ::access::tracks {offset pitch low high} {
    set k 0
    if {$low > $offset} {
        set k [expr {($low - $offset + $pitch - 1) / $pitch}]
    }
    set result {}
    for {set value [expr {$offset + $k * $pitch}]} {$value <= $high} {incr value $pitch} {
        lappend result $value
    }
    return $result
}

# Geometry

proc ::access::covered {rects box} {
    lassign $box left bottom right top
    set xs [list $left $right]
    set ys [list $bottom $top]
    set inside {}

    # Collect edges that cut the box
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x1 <= $left || $x0 >= $right || $y1 <= $bottom || $y0 >= $top} {
            continue
        }
        lappend inside $rect
        foreach x [list $x0 $x1] {
            if {$x > $left && $x < $right} {
                lappend xs $x
            }
        }
        foreach y [list $y0 $y1] {
            if {$y > $bottom && $y < $top} {
                lappend ys $y
            }
        }
    }
    if {![llength $inside]} {
        return 0
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    # Require every elementary cell to lie in some rectangle
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set cellLeft [lindex $xs $i-1]
        set cellRight [lindex $xs $i]
        for {set j 1} {$j < [llength $ys]} {incr j} {
            set cellBottom [lindex $ys $j-1]
            set cellTop [lindex $ys $j]
            set found 0
            foreach rect $inside {
                lassign $rect x0 y0 x1 y1
                if {$x0 <= $cellLeft && $x1 >= $cellRight && $y0 <= $cellBottom && $y1 >= $cellTop} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                return 0
            }
        }
    }
    return 1
}

proc ::access::points {rects area {overrides {}}} {
    set rules [rules $overrides]
    if {![llength $rects]} {
        return {}
    }

    # Limit the tracks to the shapes
    lassign $area left bottom right top
    set lowX [lindex [lsort -integer [lmap rect $rects {lindex $rect 0}]] 0]
    set lowY [lindex [lsort -integer [lmap rect $rects {lindex $rect 1}]] 0]
    set highX [lindex [lsort -integer [lmap rect $rects {lindex $rect 2}]] end]
    set highY [lindex [lsort -integer [lmap rect $rects {lindex $rect 3}]] end]
    set columns [tracks [dict get $rules m2offset] [dict get $rules m2pitch] \
        [expr {max($left, $lowX)}] [expr {min($right, $highX)}]]
    set rows [tracks [dict get $rules m1offset] [dict get $rules m1pitch] \
        [expr {max($bottom, $lowY)}] [expr {min($top, $highY)}]]

    # Work in doubled coordinates so that an odd cut size keeps the via centred in whole numbers.
    set doubled [lmap rect $rects {lmap value $rect {expr {2 * $value}}}]
    set cut [dict get $rules cut]
    set long [expr {$cut + 2 * [dict get $rules endenclosure]}]
    set short [expr {$cut + 2 * [dict get $rules sideenclosure]}]

    # Try both enclosure orientations
    set found {}
    foreach x $columns {
        foreach y $rows {
            set cx [expr {2 * $x}]
            set cy [expr {2 * $y}]
            set wide [list [expr {$cx - $long}] [expr {$cy - $short}] [expr {$cx + $long}] [expr {$cy + $short}]]
            set tall [list [expr {$cx - $short}] [expr {$cy - $long}] [expr {$cx + $short}] [expr {$cy + $long}]]
            if {[covered $doubled $wide] || [covered $doubled $tall]} {
                lappend found [list $x $y]
            }
        }
    }
    return $found
}

# LEF reader

# Macros of a LEF file, failing on a pin shape other than a rectangle
proc ::access::read_lef {path} {
    set macros [dict get [::lef::read_lef $path ACCESS] macros]
    foreach macro $macros {
        foreach pin [dict get $macro pins] {
            foreach shape [dict get $pin shapes] {
                if {[dict get $shape kind] ne "RECT"} {
                    throw {ACCESS LEF} "$path:[dict get $shape line]: [dict get $shape kind] in PORT of PIN\
                        [dict get $pin name], the access check takes rectangles only"
                }
            }
        }
    }
    return $macros
}

# Cell check

proc ::access::check_macro {macro {overrides {}}} {
    set rules [rules $overrides]
    set layer [dict get $rules layer]
    lassign [lmap value [dict get $macro origin] {nm $value}] dx dy
    set size [lmap value [dict get $macro size] {nm $value}]
    set area [list 0 0 {*}$size]

    set results {}
    foreach pin [dict get $macro pins] {
        set use [dict get $pin use]
        if {$use in {POWER GROUND}} {
            lappend results [dict create name [dict get $pin name] use $use points {}]
            continue
        }

        # Move the pin into cell coordinates
        set rects {}
        foreach shape [dict get $pin shapes] {
            if {[dict get $shape kind] eq "RECT" && [string equal -nocase [dict get $shape layer] $layer]} {
                lassign [lmap value [dict get $shape points] {nm $value}] x0 y0 x1 y1
                lappend rects [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
            }
        }
        lappend results [dict create name [dict get $pin name] use $use points [points $rects $area $rules]]
    }
    return [dict create name [dict get $macro name] size $size pins $results]
}

proc ::access::check_file {path {overrides {}}} {
    set macros [read_lef $path]
    if {![llength $macros]} {
        throw {ACCESS LEF} "$path: no MACRO"
    }
    set count 0
    foreach macro $macros {
        incr count [llength [dict get $macro pins]]
    }
    if {!$count} {
        throw {ACCESS LEF} "$path: no pins"
    }
    return [lmap macro $macros {check_macro $macro $overrides}]
}

# Command line

proc ::access::Say {text} {
    puts "access: $text"
    flush stdout
}

proc ::access::Plural {count word} {
    if {$count == 1} {
        return "$count $word"
    }
    return "$count ${word}s"
}

proc ::access::Options {arguments} {
    variable defaults
    set overrides {}
    set files {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word eq "--"} {
            lappend files {*}$arguments
            break
        }
        if {[string index $word 0] ne "-" || $word eq "-"} {
            lappend files $word
            continue
        }

        # Check one option value
        set key [string range $word 1 end]
        if {![dict exists $defaults $key]} {
            throw {ACCESS USAGE} "unknown option $word"
        }
        if {![llength $arguments]} {
            throw {ACCESS USAGE} "$word needs a value"
        }
        set arguments [lassign $arguments value]
        switch -- $key {
            layer {
                dict set overrides layer $value
            }
            minimum {
                if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
                    throw {ACCESS USAGE} "$word needs a whole number of at least 1, not \"$value\""
                }
                dict set overrides minimum [scan $value %d]
            }
            default {
                if {[catch {nm $value} length]} {
                    throw {ACCESS USAGE} "$word needs a length in um, not \"$value\""
                }
                if {$key in {m2pitch m1pitch cut} && $length <= 0} {
                    throw {ACCESS USAGE} "$word must be positive"
                }
                if {$key in {endenclosure sideenclosure} && $length < 0} {
                    throw {ACCESS USAGE} "$word must not be negative"
                }
                dict set overrides $key $length
            }
        }
    }
    return [list $overrides $files]
}

proc ::access::main {arguments} {
    set usage "usage: access.tcl ?-m2pitch um? ?-m2offset um? ?-m1pitch um? ?-m1offset um?\
        ?-cut um? ?-endenclosure um? ?-sideenclosure um? ?-minimum n? ?-layer name? FILE.lef ..."

    # Read the options
    try {
        lassign [Options $arguments] overrides files
        if {![llength $files]} {
            throw {ACCESS USAGE} "no LEF file given"
        }
    } trap {ACCESS USAGE} {message} {
        Say "error: $message"
        Say $usage
        puts "ACCESS FAIL"
        return 2
    }
    set rules [rules $overrides]
    set minimum [dict get $rules minimum]

    # Check every file
    set macros 0
    set checked 0
    set failed 0
    set skipped 0
    set errors 0
    foreach path $files {
        Say "reading $path"
        try {
            set results [check_file $path $rules]
        } trap ACCESS {message} {
            Say "error: $message"
            incr errors
            continue
        }
        foreach macro $results {
            incr macros
            set cell [dict get $macro name]
            set signal 0
            foreach pin [dict get $macro pins] {
                set label $cell/[dict get $pin name]
                switch -- [dict get $pin use] {
                    POWER {
                        Say "$label skipped (power)"
                        incr skipped
                        continue
                    }
                    GROUND {
                        Say "$label skipped (ground)"
                        incr skipped
                        continue
                    }
                }
                incr signal
                incr checked
                set count [llength [dict get $pin points]]
                if {$count < $minimum} {
                    Say "$label [Plural $count point] FAIL (minimum $minimum)"
                    incr failed
                } else {
                    Say "$label [Plural $count point]"
                }
            }
            if {!$signal} {
                Say "$cell no signal pins"
            }
        }
    }

    # Summarize
    Say "[Plural [llength $files] file], [Plural $macros macro], [Plural $checked {signal pin}],\
        $failed failed, $skipped skipped, [Plural $errors error]"
    if {$failed || $errors} {
        puts "ACCESS FAIL"
        return 1
    }
    puts "ACCESS PASS"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::access::main $::argv} code]} {
        puts stderr $::errorInfo
        puts "access: error: internal: $code"
        puts "ACCESS FAIL"
        exit 1
    }
    exit $code
}
