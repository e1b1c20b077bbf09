# LEF and DEF reader

namespace eval ::lef {
    # Reader state
    variable Tokens {}
    variable Position 0
    variable Line 0
    variable Path ""
    variable Code LEF
    variable Format LEF
    variable Stops {}

    # Statements read and passed over, by section
    variable Passed {
        library {VERSION BUSBITCHARS DIVIDERCHAR NAMESCASESENSITIVE NOWIREEXTENSIONATPIN
            MANUFACTURINGGRID USEMINSPACING CLEARANCEMEASURE FIXEDMASK MAXVIASTACK}
        units {TIME CAPACITANCE RESISTANCE POWER CURRENT VOLTAGE FREQUENCY}
        site {ROWPATTERN}
        macro {EEQ LEQ SOURCE PROPERTY FIXEDMASK}
        pin {TAPERRULE SHAPE MUSTJOIN NETEXPR SUPPLYSENSITIVITY GROUNDSENSITIVITY PROPERTY}
        design {VERSION DIVIDERCHAR BUSBITCHARS NAMESCASESENSITIVE DESIGN TECHNOLOGY HISTORY
            GCELLGRID COMPONENTMASKSHIFT}
        component {SOURCE WEIGHT REGION EEQMASTER GENERATE HALO ROUTEHALO PROPERTY MASKSHIFT}
    }

    # Sections passed over whole, to their END line
    variable LefBlocks {LAYER VIA VIARULE NONDEFAULTRULE ARRAY}
    variable LefSections {PROPERTYDEFINITIONS SPACING}
    variable DefSections {PROPERTYDEFINITIONS VIAS NONDEFAULTRULES REGIONS PINS PINPROPERTIES
        BLOCKAGES SPECIALNETS NETS SCANCHAINS GROUPS FILLS STYLES SLOTS}

    variable Orientations {N S E W FN FS FE FW}
    variable Uses {SIGNAL ANALOG POWER GROUND CLOCK}
    variable Directions {INPUT OUTPUT {OUTPUT TRISTATE} INOUT FEEDTHRU}
}

# Numbers

proc ::lef::number {word} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
        throw {LEF NUMBER} "non-numeric value \"$word\""
    }

    # Convert through scan because expr reads a leading zero as octal.
    scan $word %f value
    return $value
}

proc ::lef::Numbers {words line keyword} {
    lmap word $words {
        if {[catch {number $word} value]} {
            Fail $line "non-numeric value \"$word\" in $keyword"
        }
        set value
    }
}

proc ::lef::Integer {word line what} {
    if {![regexp {^[-+]?[0-9]+$} $word]} {
        Fail $line "non-integer $what \"$word\""
    }
    return [scan $word %d]
}

# Tokens

proc ::lef::Fail {line message} {
    variable Path
    variable Code
    variable Format
    throw [list $Code $Format] "$Path:$line: $message"
}

proc ::lef::read_text {path {code LEF}} {
    try {
        set channel [open $path r]
        try {
            return [read $channel]
        } finally {
            close $channel
        }
    } trap POSIX {message options} {
        throw [list $code FILE] "$path: cannot read ([lindex [dict get $options -errorcode] 2])"
    }
}

# Split the text into tokens, each followed by its line number
proc ::lef::Tokenize {text} {
    set tokens {}
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach token [regexp -all -inline {"[^"]*"|[^\s"]+|"} $line] {
            if {[string index $token 0] eq "#"} {
                break
            }
            if {$token eq "\""} {
                Fail $number "unterminated quoted string"
            }
            lappend tokens $token $number
        }
    }
    return $tokens
}

proc ::lef::Start {path code format text} {
    foreach {name value} [list Path $path Code $code Format $format Position 0 Line 0] {
        variable $name $value
    }

    # Stop a LEF statement at a section keyword so that a missing semicolon cannot swallow the next section.
    variable Stops [expr {$format eq "LEF" ? {END MACRO PIN PORT OBS} : {}}]
    variable Tokens [Tokenize $text]
}

proc ::lef::Next {} {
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

proc ::lef::Peek {} {
    variable Tokens
    variable Position
    return [lindex $Tokens $Position]
}

proc ::lef::PeekLine {} {
    variable Tokens
    variable Position
    return [lindex $Tokens $Position+1]
}

proc ::lef::Found {token} {
    variable Line
    if {$token eq ""} {
        return "reached end of file"
    }
    return "found $token at line $Line"
}

proc ::lef::Statement {keyword} {
    variable Line
    variable Stops
    set start $Line
    set words {}
    while 1 {
        set token [Next]
        if {$token eq ";"} {
            return $words
        }
        if {$token eq "" || [string toupper $token] in $Stops} {
            Fail $start "$keyword statement has no closing ';'"
        }
        lappend words $token
    }
}

# Pass over one statement that the section allows, or fail on an unknown one
proc ::lef::Pass {section token where} {
    variable Passed
    variable Line
    set keyword [string toupper $token]
    if {$keyword in [dict get $Passed $section]
            || ($section in {pin library} && [string match ANTENNA* $keyword])} {
        Statement $token
        return
    }
    Fail $Line "unknown statement $token$where"
}

proc ::lef::Name {keyword} {
    variable Line
    set name [Next]
    if {$name eq "" || $name eq ";"} {
        Fail $Line "$keyword without a name"
    }
    return $name
}

# Next token inside a section, or "" at its END
#
# A named section closes at END name. Any other section closes at a bare END,
# and END owner on the same line means that the section was left open.
proc ::lef::Inside {what start runaway name {owner ""}} {
    variable Line
    set token [Next]
    set keyword [string toupper $token]
    if {$token eq "" || $keyword in $runaway} {
        Fail $start "unterminated $what, [Found $token]"
    }
    if {$keyword ne "END"} {
        return $token
    }
    set line $Line
    if {$name ne ""} {
        set word [Next]
        if {$word ne $name} {
            Fail $start "unterminated $what, found [string trim "END $word"] at line $line"
        }
    } elseif {[Peek] eq $owner && [PeekLine] == $line} {
        Fail $start "unterminated $what, found END $owner at line $line"
    }
    return ""
}

# LEF sections

proc ::lef::SkipBlock {keyword name} {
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

proc ::lef::SkipExtension {} {
    variable Line
    set start $Line
    while {[set token [Next]] ne "ENDEXT"} {
        if {$token eq ""} {
            Fail $start "unterminated BEGINEXT, reached end of file"
        }
    }
}

# Record the END line of a SITE or MACRO and require its SIZE
proc ::lef::Closed {item keyword start} {
    variable Line
    dict set item end $Line
    if {[dict get $item size] eq ""} {
        Fail $start "$keyword [dict get $item name] has no SIZE"
    }
    return $item
}

proc ::lef::Size {words line} {
    if {[llength $words] != 3 || [string toupper [lindex $words 1]] ne "BY"} {
        Fail $line "SIZE must read SIZE width BY height"
    }
    return [Numbers [lreplace $words 1 1] $line SIZE]
}

proc ::lef::Units {} {
    variable Line
    set start $Line
    set database ""
    while {[set token [Inside UNITS $start {MACRO SITE} UNITS]] ne ""} {
        set line $Line
        if {[string toupper $token] ne "DATABASE"} {
            Pass units $token " in UNITS"
            continue
        }
        set words [Statement DATABASE]
        if {[llength $words] != 2 || [string toupper [lindex $words 0]] ne "MICRONS"} {
            Fail $line "DATABASE must read DATABASE MICRONS n"
        }
        set database [Integer [lindex $words 1] $line "database unit"]
        if {$database < 1} {
            Fail $line "DATABASE MICRONS needs a positive value"
        }
    }
    return $database
}

proc ::lef::Site {} {
    variable Line
    set start $Line
    set name [Name SITE]
    set site [dict create name $name line $start end {} class "" symmetry {} size {}]
    while {[set token [Inside "SITE $name" $start {MACRO SITE} $name]] ne ""} {
        set line $Line
        switch -- [string toupper $token] {
            CLASS {
                dict set site class [string toupper [join [Statement CLASS]]]
            }
            SYMMETRY {
                dict set site symmetry [string toupper [Statement SYMMETRY]]
            }
            SIZE {
                dict set site size [Size [Statement SIZE] $line]
            }
            default {
                Pass site $token " in SITE $name"
            }
        }
    }
    return [Closed $site SITE $start]
}

# Shapes of a PORT or an OBS up to its END
proc ::lef::Shapes {section owner} {
    variable Line
    set start $Line
    set layer ""
    set shapes {}
    while {[set token [Inside $section $start {MACRO PIN} "" $owner]] ne ""} {
        set line $Line
        set keyword [string toupper $token]
        switch -- $keyword {
            LAYER {
                set words [Statement LAYER]
                if {![llength $words]} {
                    Fail $line "LAYER without a name"
                }
                set layer [lindex $words 0]
            }
            RECT - POLYGON {
                set words [Statement $keyword]
                if {$layer eq ""} {
                    Fail $line "$keyword before any LAYER in $section"
                }
                if {$keyword eq "RECT"} {
                    if {[llength $words] != 4} {
                        Fail $line "RECT needs exactly four numbers, found [llength $words]"
                    }
                    lassign [Numbers $words $line RECT] x0 y0 x1 y1
                    set points [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
                        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
                } else {
                    if {[llength $words] < 6 || [llength $words] % 2} {
                        Fail $line "POLYGON needs three or more x y pairs, found [llength $words] numbers"
                    }
                    set points [Numbers $words $line POLYGON]
                }
                lappend shapes [dict create kind $keyword layer $layer line $line points $points]
            }
            CLASS {
                if {![string match PORT* $section]} {
                    Fail $line "unsupported statement $token in $section"
                }
                Statement CLASS
            }
            default {
                Fail $line "unsupported statement $token in $section"
            }
        }
    }
    return $shapes
}

proc ::lef::SkipDensity {macro} {
    variable Line
    set start $Line
    while {[set token [Inside "DENSITY of MACRO $macro" $start {MACRO PIN} "" $macro]] ne ""} {
        Statement $token
    }
}

proc ::lef::Pin {macro} {
    variable Line
    variable Uses
    variable Directions
    set start $Line
    set name [Name PIN]
    set pin [dict create name $name line $start direction "" use SIGNAL shapes {}]
    while {[set token [Inside "PIN $name" $start {MACRO PIN} $name]] ne ""} {
        set line $Line
        switch -- [string toupper $token] {
            PORT {
                foreach shape [Shapes "PORT of PIN $name" $name] {
                    dict lappend pin shapes $shape
                }
            }
            DIRECTION {
                set direction [string toupper [Statement DIRECTION]]
                if {$direction ni $Directions} {
                    Fail $line "DIRECTION must be one of [join $Directions {, }], not \"$direction\""
                }
                dict set pin direction $direction
            }
            USE {
                set words [Statement USE]
                if {[llength $words] != 1} {
                    Fail $line "USE needs exactly one value"
                }
                set use [string toupper [lindex $words 0]]
                if {$use ni $Uses} {
                    Fail $line "USE must be one of [join $Uses {, }], not \"[lindex $words 0]\""
                }
                dict set pin use $use
            }
            default {
                Pass pin $token " in PIN $name of MACRO $macro"
            }
        }
    }
    return $pin
}

proc ::lef::Macro {} {
    variable Line
    set start $Line
    set name [Name MACRO]
    set macro [dict create name $name line $start end {} class "" foreign "" origin {0 0} size {} \
        symmetry {} site "" pins {} obs {}]
    set names {}
    while {[set token [Inside "MACRO $name" $start {MACRO} $name]] ne ""} {
        set line $Line
        switch -- [string toupper $token] {
            PIN {
                set pin [Pin $name]
                if {[dict get $pin name] in $names} {
                    Fail [dict get $pin line] "duplicate PIN [dict get $pin name] in MACRO $name"
                }
                lappend names [dict get $pin name]
                dict lappend macro pins $pin
            }
            OBS {
                foreach shape [Shapes "OBS of MACRO $name" $name] {
                    dict lappend macro obs $shape
                }
            }
            DENSITY {
                SkipDensity $name
            }
            CLASS {
                dict set macro class [string toupper [join [Statement CLASS]]]
            }
            FOREIGN {
                dict set macro foreign [lindex [Statement FOREIGN] 0]
            }
            ORIGIN {
                set words [Statement ORIGIN]
                if {[llength $words] != 2} {
                    Fail $line "ORIGIN needs exactly two numbers, found [llength $words]"
                }
                dict set macro origin [Numbers $words $line ORIGIN]
            }
            SIZE {
                dict set macro size [Size [Statement SIZE] $line]
            }
            SYMMETRY {
                dict set macro symmetry [string toupper [Statement SYMMETRY]]
            }
            SITE {
                set words [Statement SITE]
                if {![llength $words]} {
                    Fail $line "SITE without a name"
                }
                dict set macro site [lindex $words 0]
            }
            default {
                Pass macro $token " in MACRO $name"
            }
        }
    }
    return [Closed $macro MACRO $start]
}

proc ::lef::read_lef {path {code LEF}} {
    variable Line
    variable LefBlocks
    variable LefSections
    Start $path $code LEF [read_text $path $code]

    # Walk the library statements
    set library [dict create path $path units "" sites {} macros {} end {}]
    set names [dict create SITE {} MACRO {}]
    while 1 {
        set token [Next]
        set line $Line
        set keyword [string toupper $token]
        switch -- $keyword {
            "" {
                Fail [expr {max($line, 1)}] "no END LIBRARY, the file is cut off"
            }
            END {
                set word [Next]
                if {[string toupper $word] ne "LIBRARY"} {
                    Fail $line "unexpected [string trim "END $word"]"
                }
                if {[Peek] ne ""} {
                    Fail [PeekLine] "text after END LIBRARY"
                }
                dict set library end $line
                return $library
            }
            MACRO - SITE {
                set item [expr {$keyword eq "MACRO" ? [Macro] : [Site]}]
                set name [dict get $item name]
                if {$name in [dict get $names $keyword]} {
                    Fail [dict get $item line] "duplicate $keyword $name"
                }
                dict lappend names $keyword $name
                dict lappend library [expr {$keyword eq "MACRO" ? "macros" : "sites"}] $item
            }
            UNITS {
                dict set library units [Units]
            }
            BEGINEXT {
                SkipExtension
            }
            default {
                if {$keyword in $LefBlocks} {
                    SkipBlock $keyword [Next]
                } elseif {$keyword in $LefSections} {
                    SkipBlock $keyword $keyword
                } else {
                    Pass library $token ""
                }
            }
        }
    }
}

# Width and height in um of one macro of a LEF file
proc ::lef::macro_size {path name} {
    set library [read_lef $path]
    foreach macro [dict get $library macros] {
        if {[dict get $macro name] eq $name} {
            return [dict get $macro size]
        }
    }
    throw {LEF LEF} "$path:[dict get $library end]: END LIBRARY reached without MACRO $name"
}

# DEF statements

# Points written as ( x y ) ( x y ) ...
proc ::lef::Points {words line what} {
    if {![llength $words] || [llength $words] % 4} {
        Fail $line "$what must be points ( x y )"
    }
    set points {}
    foreach {open x y close} $words {
        if {$open ne "(" || $close ne ")"} {
            Fail $line "$what must be points ( x y )"
        }
        lappend points [list [Integer $x $line "$what x"] [Integer $y $line "$what y"]]
    }
    return $points
}

proc ::lef::Orientation {word line what} {
    variable Orientations
    if {$word ni $Orientations} {
        Fail $line "unknown orientation \"$word\" of $what"
    }
    return $word
}

proc ::lef::Row {words line} {
    if {[llength $words] < 5} {
        Fail $line "ROW must read ROW name site x y orientation"
    }
    lassign $words name site x y orient
    set row [dict create name $name site $site line $line \
        origin [list [Integer $x $line "row x"] [Integer $y $line "row y"]] \
        orient [Orientation $orient $line "ROW $name"] columns 1 rows 1 step {0 0}]
    set rest [lrange $words 5 end]
    if {[lindex $rest 0] eq "DO"} {
        if {[lindex $rest 2] ne "BY"} {
            Fail $line "ROW $name must read DO columns BY rows"
        }
        dict set row columns [Integer [lindex $rest 1] $line "row count"]
        dict set row rows [Integer [lindex $rest 3] $line "row count"]
        set rest [lrange $rest 4 end]
        if {[lindex $rest 0] eq "STEP"} {
            dict set row step [list [Integer [lindex $rest 1] $line "row step"] [Integer [lindex $rest 2] $line "row step"]]
            set rest [lrange $rest 3 end]
        }
    }
    if {[llength $rest] && [lindex $rest 0] ne "+"} {
        Fail $line "unexpected [lindex $rest 0] in ROW $name"
    }
    return $row
}

proc ::lef::Tracks {words line} {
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
    return [dict create axis $axis start $start count $count step $step layers [lrange $rest 1 end] line $line]
}

proc ::lef::Component {} {
    variable Line
    variable Passed
    set start $Line
    set words [Statement component]
    if {[llength $words] < 2} {
        Fail $start "component without a name and master"
    }
    set name [lindex $words 0]
    set component [dict create name $name master [lindex $words 1] line $start status "" location {} orient ""]
    for {set i 2} {$i < [llength $words]} {incr i} {
        if {[lindex $words $i] ne "+"} {
            continue
        }
        set key [lindex $words $i+1]
        switch -- $key {
            PLACED - FIXED - COVER {
                lassign [lrange $words $i+2 $i+6] open x y close orient
                if {$open ne "(" || $close ne ")" || $orient eq ""} {
                    Fail $start "$key of $name must read $key ( x y ) orientation"
                }
                dict set component status $key
                dict set component location [list [Integer $x $start "x coordinate"] [Integer $y $start "y coordinate"]]
                dict set component orient [Orientation $orient $start "component $name"]
            }
            UNPLACED {
                dict set component status $key
            }
            default {
                if {$key ni [dict get $Passed component]} {
                    Fail $start "unknown option + $key of component $name"
                }
            }
        }
    }
    return $component
}

proc ::lef::Components {count line} {
    variable Line
    set components {}
    set names {}
    while 1 {
        set token [Next]
        switch -- $token {
            "" {
                Fail $line "unterminated COMPONENTS section, reached end of file"
            }
            - {
                set component [Component]
                if {[dict exists $names [dict get $component name]]} {
                    Fail [dict get $component line] "duplicate component [dict get $component name]"
                }
                dict set names [dict get $component name] 1
                lappend components $component
            }
            END {
                set word [Next]
                if {$word ne "COMPONENTS"} {
                    Fail $line "COMPONENTS section closed by END $word"
                }
                break
            }
            default {
                Fail $line "unterminated COMPONENTS section, found $token at line $Line"
            }
        }
    }
    if {[llength $components] != $count} {
        Fail $line "COMPONENTS $count lists [llength $components] components"
    }
    return $components
}

proc ::lef::SkipSection {keyword} {
    variable Line
    set start $Line
    while 1 {
        set token [Next]
        if {$token eq ""} {
            Fail $start "unterminated $keyword section, reached end of file"
        }
        if {$token eq "END" && [Next] eq $keyword} {
            return
        }
    }
}

proc ::lef::read_def {path {code LEF}} {
    variable Line
    variable DefSections
    Start $path $code DEF [read_text $path $code]

    # Walk the design statements
    set design [dict create path $path units {} diearea {} rows {} tracks {}]
    while 1 {
        set token [Next]
        set line $Line
        switch -- $token {
            "" {
                Fail [expr {max($line, 1)}] "no END DESIGN, the file is cut off"
            }
            END {
                set word [Next]
                if {$word ne "DESIGN"} {
                    Fail $line "unexpected END $word"
                }
                if {[Peek] ne ""} {
                    Fail [PeekLine] "text after END DESIGN"
                }
                break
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
            DIEAREA {
                set points [Points [Statement DIEAREA] $line DIEAREA]
                if {[llength $points] < 2} {
                    Fail $line "DIEAREA needs two or more points"
                }
                dict set design diearea $points
            }
            ROW {
                dict lappend design rows [Row [Statement ROW] $line]
            }
            TRACKS {
                dict lappend design tracks [Tracks [Statement TRACKS] $line]
            }
            COMPONENTS {
                if {[dict exists $design components]} {
                    Fail $line "second COMPONENTS section"
                }
                set words [Statement COMPONENTS]
                if {[llength $words] != 1} {
                    Fail $line "COMPONENTS needs a count"
                }
                dict set design components [Components [Integer [lindex $words 0] $line "component count"] $line]
            }
            BEGINEXT {
                SkipExtension
            }
            default {
                if {$token in $DefSections} {
                    SkipSection $token
                } else {
                    Pass design $token ""
                }
            }
        }
    }
    if {[dict get $design units] eq ""} {
        Fail $line "END DESIGN reached without UNITS DISTANCE MICRONS"
    }
    return $design
}
