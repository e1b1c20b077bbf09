# Block Metal2 access check

source [file join [file dirname [file normalize [info script]]] access.tcl]

namespace eval ::block_access {
    # Track layers of the access points
    variable columns Metal2
    variable rows Metal1

    # Reader state
    variable Tokens {}
    variable Position 0
    variable Line 0
    variable Path ""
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

# DEF reader

proc ::block_access::Fail {line message} {
    variable Path
    throw {BLOCK DEF} "$Path:$line: $message"
}

proc ::block_access::Tokenize {text} {
    variable Path
    return [::access::tokens $text $Path {BLOCK DEF}]
}

proc ::block_access::Next {} {
    variable Tokens
    variable Position
    variable Line
    if {$Position >= [llength $Tokens]} {
        return ""
    }
    set token [lindex $Tokens $Position]
    set Line [lindex $Tokens $Position+1]
    incr Position 2
    return $token
}

proc ::block_access::Statement {keyword} {
    variable Line
    set start $Line
    set words {}
    while 1 {
        set token [Next]
        if {$token eq ";"} {
            return $words
        }
        if {$token eq ""} {
            Fail $start "$keyword statement has no closing ';'"
        }
        lappend words $token
    }
}

proc ::block_access::Integer {word line what} {
    if {![regexp {^[-+]?[0-9]+$} $word]} {
        Fail $line "non-integer $what \"$word\""
    }
    return [scan $word %d]
}

proc ::block_access::SkipSection {keyword} {
    variable Line
    set start $Line
    while 1 {
        set token [Next]
        if {$token eq ""} {
            Fail $start "unterminated $keyword section, reached end of file"
        }
        if {$token eq "END"} {
            set word [Next]
            if {$word eq $keyword} {
                return
            }
        }
    }
}

proc ::block_access::Tracks {words line} {
    if {[llength $words] < 6 || [lindex $words 0] ni {X Y}
            || [lindex $words 2] ne "DO" || [lindex $words 4] ne "STEP"} {
        Fail $line "TRACKS must read TRACKS X|Y start DO count STEP step LAYER name"
    }
    set axis [lindex $words 0]
    set start [Integer [lindex $words 1] $line "track start"]
    set count [Integer [lindex $words 3] $line "track count"]
    set step [Integer [lindex $words 5] $line "track step"]
    if {$count < 1 || $step < 1} {
        Fail $line "TRACKS needs a positive count and step"
    }
    set rest [lrange $words 6 end]
    if {[lindex $rest 0] eq "MASK"} {
        set rest [lrange $rest 2 end]
        if {[lindex $rest 0] eq "SAMEMASK"} {
            set rest [lrange $rest 1 end]
        }
    }
    if {[lindex $rest 0] ne "LAYER" || [llength $rest] < 2} {
        Fail $line "TRACKS without a LAYER"
    }
    return [dict create axis $axis start $start count $count step $step layers [lrange $rest 1 end]]
}

proc ::block_access::Component {} {
    variable Line
    set start $Line
    set words [Statement component]
    if {[llength $words] < 2} {
        Fail $start "component without a name and master"
    }
    set component [dict create name [lindex $words 0] master [lindex $words 1] line $start status "" location {} orient ""]
    for {set i 2} {$i < [llength $words]} {incr i} {
        if {[lindex $words $i] ne "+"} {
            continue
        }
        set key [lindex $words $i+1]
        switch -- $key {
            PLACED - FIXED - COVER {
                lassign [lrange $words $i+2 $i+6] open x y close orient
                if {$open ne "(" || $close ne ")" || $orient eq ""} {
                    Fail $start "$key of [lindex $words 0] must read $key ( x y ) orientation"
                }
                dict set component status $key
                dict set component location [list [Integer $x $start "x coordinate"] [Integer $y $start "y coordinate"]]
                dict set component orient $orient
            }
            UNPLACED {
                dict set component status $key
            }
        }
    }
    return $component
}

proc ::block_access::Components {count line} {
    set components {}
    while 1 {
        set token [Next]
        switch -- $token {
            "" {
                Fail $line "unterminated COMPONENTS section, reached end of file"
            }
            - {
                lappend components [Component]
            }
            END {
                set word [Next]
                if {$word ne "COMPONENTS"} {
                    Fail $line "COMPONENTS section closed by END $word"
                }
                break
            }
            default {
                Fail $line "unexpected $token in COMPONENTS"
            }
        }
    }
    if {[llength $components] != $count} {
        Fail $line "COMPONENTS $count lists [llength $components] components"
    }
    return $components
}

proc ::block_access::read_def {path} {
    variable Tokens
    variable Position
    variable Line
    variable Path

    # Read the file
    try {
        set channel [open $path r]
        try {
            set text [read $channel]
        } finally {
            close $channel
        }
    } trap POSIX {message options} {
        throw {BLOCK FILE} "$path: cannot read ([lindex [dict get $options -errorcode] 2])"
    }
    set Path $path
    set Tokens [Tokenize $text]
    set Position 0
    set Line 0

    # Walk the design statements
    set design [dict create units {} tracks {} components {} seen_components 0]
    set ended 0
    while {!$ended} {
        set token [Next]
        set line $Line
        switch -- $token {
            "" {
                Fail $line "no END DESIGN, the file is cut off"
            }
            END {
                set word [Next]
                if {$word ne "DESIGN"} {
                    Fail $line "unexpected END $word"
                }
                set ended 1
            }
            UNITS {
                set words [Statement UNITS]
                if {[llength $words] != 3 || [lrange $words 0 1] ne {DISTANCE MICRONS}} {
                    Fail $line "UNITS must read UNITS DISTANCE MICRONS n"
                }
                set units [Integer [lindex $words 2] $line "unit"]
                if {$units < 1} {
                    Fail $line "UNITS needs a positive value"
                }
                dict set design units $units
            }
            TRACKS {
                dict lappend design tracks [Tracks [Statement TRACKS] $line]
            }
            COMPONENTS {
                set words [Statement COMPONENTS]
                if {[llength $words] != 1} {
                    Fail $line "COMPONENTS needs a count"
                }
                dict set design components [Components [Integer [lindex $words 0] $line "component count"] $line]
                dict set design seen_components 1
            }
            PROPERTYDEFINITIONS - VIAS - NONDEFAULTRULES - REGIONS - PINS - PINPROPERTIES -
            BLOCKAGES - SPECIALNETS - NETS - SCANCHAINS - GROUPS - FILLS - STYLES - SLOTS -
            COMPONENTMASKSHIFT - BEGINEXT {
                if {$token eq "BEGINEXT"} {
                    while {[set word [Next]] ne "ENDEXT"} {
                        if {$word eq ""} {
                            Fail $line "unterminated BEGINEXT, reached end of file"
                        }
                    }
                } elseif {$token eq "COMPONENTMASKSHIFT"} {
                    Statement $token
                } else {
                    SkipSection $token
                }
            }
            default {
                Statement $token
            }
        }
    }
    if {[dict get $design units] eq ""} {
        throw {BLOCK DEF} "$path: no UNITS DISTANCE MICRONS"
    }
    return $design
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
        dict set macros [dict get $macro name] [dict create \
            size [dict get $macro size] \
            pins [dict get [::access::check_macro $macro $overrides] pins]]
    }
    if {![dict size $macros]} {
        throw {BLOCK LEF} "$lef_path: no MACRO"
    }

    # Tracks and components of the block
    set design [read_def $def_path]
    set units [dict get $design units]
    set xs [Patterns $design X $columns]
    set ys [Patterns $design Y $rows]
    if {![llength $xs]} {
        throw {BLOCK DEF} "$def_path: no TRACKS X for $columns"
    }
    if {![llength $ys]} {
        throw {BLOCK DEF} "$def_path: no TRACKS Y for $rows"
    }
    if {![dict get $design seen_components] || ![llength [dict get $design components]]} {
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
