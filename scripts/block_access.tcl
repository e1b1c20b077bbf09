# Block Metal2 access check

source [file join [file dirname [file normalize [info script]]] access.tcl]

namespace eval ::block_access {
    # Track layers of the access points
    variable columns Metal2
    variable rows Metal1
}

# Placement

proc ::block_access::place {point size location orient} {
    lassign $point x y
    lassign $size width height
    lassign $location left bottom
    switch -- $orient {
        N {
            return [list [expr {$left + $x}] [expr {$bottom + $y}]]
        }
        S {
            return [list [expr {$left + $width - $x}] [expr {$bottom + $height - $y}]]
        }
        FN {
            return [list [expr {$left + $width - $x}] [expr {$bottom + $y}]]
        }
        FS {
            return [list [expr {$left + $x}] [expr {$bottom + $height - $y}]]
        }
        E - W - FE - FW {
            throw {BLOCK ORIENT} "rotated orientation $orient, row cells are never rotated"
        }
        default {
            throw {BLOCK ORIENT} "unknown orientation \"$orient\""
        }
    }
}

proc ::block_access::on_track {value patterns} {
    foreach pattern $patterns {
        lassign $pattern start count step
        set offset [expr {$value - $start}]
        if {$offset >= 0 && $offset % $step == 0 && $offset / $step < $count} {
            return 1
        }
    }
    return 0
}

# Block check

proc ::block_access::Patterns {design axis layer} {
    set units [dict get $design units]
    set patterns {}
    foreach track [dict get $design tracks] {
        if {[dict get $track axis] ne $axis || $layer ni [dict get $track layers]} {
            continue
        }
        lappend patterns [list \
            [ToNm [dict get $track start] $units] [dict get $track count] [ToNm [dict get $track step] $units]]
    }
    return $patterns
}

proc ::block_access::ToNm {value units} {
    set scaled [expr {$value * 1000}]
    if {$scaled % $units} {
        throw {BLOCK DEF} "DEF value $value at $units units a micron is not a whole nanometre"
    }
    return [expr {$scaled / $units}]
}

proc ::block_access::check {lef_path def_path {overrides {}}} {
    variable columns
    variable rows
    set minimum [dict get [::access::rules $overrides] minimum]

    # Cells and their access points
    set macros [dict create]
    foreach macro [::access::read_lef $lef_path] {
        set cell [::access::check_macro $macro $overrides]
        dict set macros [dict get $cell name] [dict create size [dict get $cell size] pins [dict get $cell pins]]
    }
    if {![dict size $macros]} {
        throw {BLOCK LEF} "$lef_path: no MACRO"
    }

    # Tracks and components of the block
    set design [::lef::read_def $def_path BLOCK]
    set units [dict get $design units]
    set xs [Patterns $design X $columns]
    set ys [Patterns $design Y $rows]
    if {![llength $xs]} {
        throw {BLOCK DEF} "$def_path: no TRACKS X for $columns"
    }
    if {![llength $ys]} {
        throw {BLOCK DEF} "$def_path: no TRACKS Y for $rows"
    }
    if {![dict exists $design components] || ![llength [dict get $design components]]} {
        throw {BLOCK DEF} "$def_path: no COMPONENTS"
    }

    set instances {}
    foreach component [dict get $design components] {
        set name [dict get $component name]
        set master [dict get $component master]
        set line [dict get $component line]
        if {![dict exists $macros $master]} {
            throw {BLOCK DEF} "$def_path:$line: component $name is a $master, which the LEF does not hold"
        }
        if {[dict get $component status] in {"" UNPLACED}} {
            throw {BLOCK DEF} "$def_path:$line: component $name is not placed"
        }
        set location [lmap value [dict get $component location] {ToNm $value $units}]
        set orient [dict get $component orient]
        set size [dict get $macros $master size]

        # Map each access point into the block
        set pins {}
        foreach pin [dict get $macros $master pins] {
            if {[dict get $pin use] in {POWER GROUND}} {
                continue
            }
            set points {}
            set off {}
            foreach point [dict get $pin points] {
                try {
                    set placed [place $point $size $location $orient]
                } trap {BLOCK ORIENT} {message} {
                    throw {BLOCK DEF} "$def_path:$line: component $name: $message"
                }
                lassign $placed x y
                set missing {}
                if {![on_track $x $xs]} {
                    lappend missing $columns
                }
                if {![on_track $y $ys]} {
                    lappend missing $rows
                }
                if {[llength $missing]} {
                    lappend off [list $x $y $missing]
                } else {
                    lappend points $placed
                }
            }
            lappend pins [dict create name [dict get $pin name] points $points off $off \
                pass [expr {![llength $off] && [llength $points] >= $minimum}]]
        }
        lappend instances [dict create name $name master $master orient $orient location $location pins $pins]
    }
    return $instances
}

# Command line

proc ::block_access::Say {text} {
    puts "block_access: $text"
    flush stdout
}

proc ::block_access::Um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc ::block_access::main {arguments} {
    set usage "usage: block_access.tcl ?-minimum n? LIBRARY.lef BLOCK.def"
    set overrides {}
    if {[lindex $arguments 0] eq "-minimum"} {
        set value [lindex $arguments 1]
        if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
            Say "error: -minimum needs a whole number of at least 1, not \"$value\""
            puts "BLOCK ACCESS FAIL"
            return 2
        }
        dict set overrides minimum [scan $value %d]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 2} {
        Say "error: expected a LEF and a DEF"
        Say $usage
        puts "BLOCK ACCESS FAIL"
        return 2
    }
    lassign $arguments lef_path def_path
    set minimum [dict get [::access::rules $overrides] minimum]
    Say "reading $lef_path and $def_path"
    try {
        set instances [check $lef_path $def_path $overrides]
    } trap ACCESS {message} {
        Say "error: $message"
        puts "BLOCK ACCESS FAIL"
        return 1
    } trap BLOCK {message} {
        Say "error: $message"
        puts "BLOCK ACCESS FAIL"
        return 1
    }

    # Report every instance with signal pins
    set pin_count 0
    set point_count 0
    set off_count 0
    set failed 0
    foreach instance $instances {
        set pins [dict get $instance pins]
        if {![llength $pins]} {
            continue
        }
        set name [dict get $instance name]
        lassign [dict get $instance location] x y
        set on 0
        foreach pin $pins {
            incr pin_count
            incr on [llength [dict get $pin points]]
            incr point_count [expr {[llength [dict get $pin points]] + [llength [dict get $pin off]]}]
            incr off_count [llength [dict get $pin off]]
        }
        Say "$name [dict get $instance master] [dict get $instance orient] at ([Um $x], [Um $y]):\
            [::access::Plural [llength $pins] pin], [::access::Plural $on point] on track"
        foreach pin $pins {
            set label $name/[dict get $pin name]
            foreach point [dict get $pin off] {
                lassign $point px py missing
                Say "$label point ([Um $px], [Um $py]) off the [join $missing { and }] tracks FAIL"
            }
            if {[llength [dict get $pin points]] < $minimum} {
                Say "$label [::access::Plural [llength [dict get $pin points]] point] on track FAIL (minimum $minimum)"
            }
            if {![dict get $pin pass]} {
                incr failed
            }
        }
    }

    # Summarize
    Say "[::access::Plural [llength $instances] component], [::access::Plural $pin_count {signal pin}],\
        [::access::Plural $point_count point], $off_count off track, $failed failed"
    if {!$pin_count} {
        Say "error: no signal pins in the block"
        puts "BLOCK ACCESS FAIL"
        return 1
    }
    if {$failed} {
        puts "BLOCK ACCESS FAIL"
        return 1
    }
    puts "BLOCK ACCESS PASS"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::block_access::main $::argv} code]} {
        puts stderr $::errorInfo
        puts "block_access: error: internal: $code"
        puts "BLOCK ACCESS FAIL"
        exit 1
    }
    exit $code
}
