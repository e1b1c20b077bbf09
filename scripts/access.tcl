# Metal2 access-point check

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

    # Reader state
    variable Tokens {}
    variable Position 0
    variable Line 0
    variable Path ""
}

# Numbers and grid

proc ::access::nm {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        throw {ACCESS NUMBER} "non-numeric value \"$value\""
    }

    # Convert through scan because expr reads a leading zero as octal.
    scan $value %f number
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

proc ::access::Fail {line message} {
    variable Path
    throw {ACCESS LEF} "$Path:$line: $message"
}

proc ::access::Tokenize {text} {
    variable Path
    return [tokens $text $Path {ACCESS LEF}]
}

# Split LEF or DEF text into tokens and their line numbers, failing with an error code of the caller's
proc ::access::tokens {text path code} {
    set tokens {}
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach token [regexp -all -inline {"[^"]*"|[^\s"]+|"} $line] {
            if {[string index $token 0] eq "#"} {
                break
            }
            if {$token eq "\""} {
                throw $code "$path:$number: unterminated quoted string"
            }
            lappend tokens $token $number
        }
    }
    return $tokens
}

proc ::access::Next {} {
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

proc ::access::Peek {} {
    variable Tokens
    variable Position
    return [lindex $Tokens $Position]
}

proc ::access::PeekLine {} {
    variable Tokens
    variable Position
    return [lindex $Tokens $Position+1]
}

proc ::access::Found {token} {
    variable Line
    if {$token eq ""} {
        return "reached end of file"
    }
    return "found $token at line $Line"
}

proc ::access::Statement {keyword} {
    variable Line
    set start $Line
    set words {}
    while 1 {
        set token [Next]
        if {$token eq ";"} {
            return $words
        }

        # Stop at a block keyword so that a missing semicolon cannot swallow the next block.
        if {$token eq "" || [string toupper $token] in {END MACRO PIN PORT OBS}} {
            Fail $start "$keyword statement has no closing ';'"
        }
        lappend words $token
    }
}

proc ::access::Numbers {words line keyword} {
    lmap word $words {
        if {[catch {nm $word} value]} {
            Fail $line "non-numeric coordinate \"$word\" in $keyword"
        }
        set value
    }
}

proc ::access::SkipBlock {keyword name} {
    variable Line
    set start $Line
    if {$name eq "" || $name eq ";"} {
        Fail $start "$keyword without a name"
    }
    while 1 {
        set token [Next]
        if {$token eq ""} {
            Fail $start "unterminated $keyword $name, reached end of file"
        }
        if {[string toupper $token] eq "END" && [Peek] eq $name} {
            Next
            return
        }
    }
}

proc ::access::SkipSection {keyword owner} {
    variable Line
    set start $Line
    while 1 {
        set token [Next]
        set line $Line
        switch -- [string toupper $token] {
            "" - MACRO - PIN {
                Fail $start "unterminated $keyword in $owner, [Found $token]"
            }
            END {
                if {[Peek] eq $owner && [PeekLine] == $line} {
                    Fail $start "unterminated $keyword in $owner, found END $owner at line $line"
                }
                return
            }
            default {
                Statement $token
            }
        }
    }
}

proc ::access::Port {pin} {
    variable Line
    set start $Line
    set layer ""
    set shapes {}
    while 1 {
        set token [Next]
        set line $Line
        switch -- [string toupper $token] {
            "" - MACRO - PIN {
                Fail $start "unterminated PORT of PIN $pin, [Found $token]"
            }
            END {
                # Take "END name" on one line as the end of the PIN, which means this PORT was left open.
                if {[Peek] eq $pin && [PeekLine] == $line} {
                    Fail $start "unterminated PORT of PIN $pin, found END $pin at line $line"
                }
                return $shapes
            }
            LAYER {
                set words [Statement LAYER]
                if {![llength $words]} {
                    Fail $line "LAYER without a name"
                }
                set layer [lindex $words 0]
            }
            RECT {
                set words [Statement RECT]
                if {$layer eq ""} {
                    Fail $line "RECT before any LAYER in PIN $pin"
                }
                if {[llength $words] != 4} {
                    Fail $line "RECT needs exactly four numbers, found [llength $words]"
                }
                lassign [Numbers $words $line RECT] x0 y0 x1 y1
                lappend shapes [list $layer \
                    [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
                    [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
            }
            CLASS {
                Statement CLASS
            }
            default {
                Fail $line "unsupported statement $token in PORT of PIN $pin"
            }
        }
    }
}

proc ::access::Pin {} {
    variable Line
    set start $Line
    set name [Next]
    if {$name eq "" || $name eq ";"} {
        Fail $start "PIN without a name"
    }
    set pin [dict create name $name line $start use SIGNAL shapes {}]
    while 1 {
        set token [Next]
        set line $Line
        switch -- [string toupper $token] {
            "" - MACRO - PIN {
                Fail $start "unterminated PIN $name, [Found $token]"
            }
            END {
                set word [Next]
                if {$word ne $name} {
                    Fail $start "unterminated PIN $name, found [string trim "END $word"] at line $line"
                }
                return $pin
            }
            PORT {
                foreach shape [Port $name] {
                    dict lappend pin shapes $shape
                }
            }
            USE {
                set words [Statement USE]
                if {[llength $words] != 1} {
                    Fail $line "USE needs exactly one value"
                }
                dict set pin use [string toupper [lindex $words 0]]
            }
            default {
                Statement $token
            }
        }
    }
}

proc ::access::Macro {} {
    variable Line
    set start $Line
    set name [Next]
    if {$name eq "" || $name eq ";"} {
        Fail $start "MACRO without a name"
    }
    set macro [dict create name $name line $start origin {0 0} size {} pins {}]
    set names {}
    while 1 {
        set token [Next]
        set line $Line
        switch -- [string toupper $token] {
            "" - MACRO {
                Fail $start "unterminated MACRO $name, [Found $token]"
            }
            END {
                set word [Next]
                if {$word ne $name} {
                    Fail $start "unterminated MACRO $name, found [string trim "END $word"] at line $line"
                }
                break
            }
            PIN {
                set pin [Pin]
                if {[dict get $pin name] in $names} {
                    Fail [dict get $pin line] "duplicate PIN [dict get $pin name] in MACRO $name"
                }
                lappend names [dict get $pin name]
                dict lappend macro pins $pin
            }
            OBS - DENSITY {
                SkipSection [string toupper $token] $name
            }
            ORIGIN {
                set words [Statement ORIGIN]
                if {[llength $words] != 2} {
                    Fail $line "ORIGIN needs exactly two numbers, found [llength $words]"
                }
                dict set macro origin [Numbers $words $line ORIGIN]
            }
            SIZE {
                set words [Statement SIZE]
                if {[llength $words] != 3 || [string toupper [lindex $words 1]] ne "BY"} {
                    Fail $line "SIZE must read SIZE width BY height"
                }
                dict set macro size [Numbers [lreplace $words 1 1] $line SIZE]
            }
            default {
                Statement $token
            }
        }
    }
    if {[dict get $macro size] eq ""} {
        Fail $start "MACRO $name has no SIZE"
    }
    return $macro
}

proc ::access::read_lef {path} {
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
        throw {ACCESS FILE} "$path: cannot read ([lindex [dict get $options -errorcode] 2])"
    }

    set Path $path
    set Tokens [Tokenize $text]
    set Position 0
    set Line 0

    # Walk the library statements
    set macros {}
    while 1 {
        set token [Next]
        set line $Line
        set keyword [string toupper $token]
        switch -- $keyword {
            "" {
                break
            }
            MACRO {
                lappend macros [Macro]
            }
            END {
                set word [Next]
                if {[string toupper $word] ne "LIBRARY"} {
                    Fail $line "unexpected [string trim "END $word"]"
                }
                if {[Peek] ne ""} {
                    Fail [PeekLine] "text after END LIBRARY"
                }
                break
            }
            SITE - LAYER - VIA - VIARULE - NONDEFAULTRULE - ARRAY {
                SkipBlock $keyword [Next]
            }
            UNITS - PROPERTYDEFINITIONS - SPACING {
                SkipBlock $keyword $keyword
            }
            BEGINEXT {
                while {[set token [Next]] ne "ENDEXT"} {
                    if {$token eq ""} {
                        Fail $line "unterminated BEGINEXT, reached end of file"
                    }
                }
            }
            default {
                Statement $token
            }
        }
    }
    return $macros
}

# Cell check

proc ::access::check_macro {macro {overrides {}}} {
    set rules [rules $overrides]
    set layer [dict get $rules layer]
    lassign [dict get $macro origin] dx dy
    lassign [dict get $macro size] width height
    set area [list 0 0 $width $height]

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
            lassign $shape shapeLayer x0 y0 x1 y1
            if {[string equal -nocase $shapeLayer $layer]} {
                lappend rects [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
            }
        }
        lappend results [dict create name [dict get $pin name] use $use points [points $rects $area $rules]]
    }
    return [dict create name [dict get $macro name] pins $results]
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
