# Liberty reader

namespace eval ::liberty {
    # Tokens: comments, strings, line continuations, white space, punctuation
    # and words. The final dot takes what none of the others does, such as an
    # open quote or a lone slash, so that the tokenizer can refuse it.
    variable Pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\\n]|\\.)*"|\\[ \t]*\r?\n|\s+|[(){}:;,]|[^\s(){}:;,"\\/]+|.}

    variable NumberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Errors

proc ::liberty::Fail {path line message} {
    error "liberty: $path line $line: $message"
}

# TYPE (NAMES) of a group, as messages give it
proc ::liberty::title {group} {
    return "[dict get $group type] ([join [dict get $group arguments] {, }])"
}

# Tokens

# Tokens of Liberty text as {kind text line}, kind word, string or the punctuation itself
proc ::liberty::tokens {text path} {
    variable Pattern
    set tokens {}
    set line 1
    set position 0
    foreach match [regexp -all -inline -- $Pattern $text] {
        set first [string index $match 0]
        set length [string length $match]
        if {$first eq "/"} {
            if {$length == 1} {
                if {[string index $text [expr {$position + 1}]] eq "*"} {
                    Fail $path $line "a comment is not closed"
                }
                Fail $path $line "unexpected '/'"
            }
            incr line [regexp -all {\n} $match]
        } elseif {$first eq "\""} {
            if {$length == 1} {
                Fail $path $line "a string is not closed"
            }
            set string [regsub -all {\\[ \t]*\r?\n} [string range $match 1 end-1] ""]
            lappend tokens [list string $string $line]
            incr line [regexp -all {\n} $match]
        } elseif {$first eq "\\"} {
            if {$length == 1} {
                Fail $path $line "unexpected '\\'"
            }
            incr line
        } elseif {[string first $first "(){}:;,"] >= 0} {
            lappend tokens [list $match $match $line]
        } elseif {[string is space $first]} {
            incr line [regexp -all {\n} $match]
        } else {
            lappend tokens [list word $match $line]
        }
        incr position $length
    }
    return $tokens
}

# Statements

# Statements up to the brace that closes a group, or to the end at the top.
# Each is a dict: kind group (type arguments line file body), kind attribute
# (name value line) or kind complex (name arguments lines line).
proc ::liberty::Statements {tokensName indexName path {parent ""}} {
    upvar 1 $tokensName tokens $indexName index
    set statements {}
    set count [llength $tokens]
    while {$index < $count} {
        lassign [lindex $tokens $index] kind text line
        if {$kind eq "\}"} {
            if {$parent eq ""} {
                Fail $path $line "unexpected '\}'"
            }
            incr index
            return $statements
        }

        # Skip an empty statement, as after a closing brace
        if {$kind eq ";"} {
            incr index
            continue
        }
        if {$kind ne "word"} {
            Fail $path $line "expected a name, found '$text'"
        }
        set name $text
        incr index
        lassign [lindex $tokens $index] kind text
        if {$kind eq ":"} {
            incr index
            set value {}
            while {1} {
                lassign [lindex $tokens $index] kind text
                if {$kind eq ";"} break
                if {$kind in {"" "\}"}} {
                    Fail $path $line "attribute $name has no ';'"
                }
                if {$kind ni {word string}} {
                    Fail $path $line "unexpected '$text' in $name"
                }
                lappend value $text
                incr index
            }
            incr index
            if {![llength $value]} {
                Fail $path $line "attribute $name has no value"
            }
            lappend statements [dict create kind attribute name $name value [join $value " "] line $line]
        } elseif {$kind eq "("} {
            incr index
            set arguments {}
            set lines {}
            while {1} {
                if {$index >= $count} {
                    Fail $path $line "$name ( is not closed"
                }
                lassign [lindex $tokens $index] kind text argument_line
                incr index
                if {$kind eq ")"} break
                if {$kind in {word string}} {
                    lappend arguments $text
                    lappend lines $argument_line
                } elseif {$kind ne ","} {
                    Fail $path $argument_line "unexpected '$text' in $name ( )"
                }
            }
            if {[lindex $tokens $index 0] eq "\{"} {
                incr index
                set group [dict create kind group type $name arguments $arguments line $line file $path]
                dict set group body [Statements tokens index $path $group]
                lappend statements $group
            } else {
                if {[lindex $tokens $index 0] eq ";"} {
                    incr index
                }
                lappend statements [dict create kind complex name $name arguments $arguments lines $lines line $line]
            }
        } else {
            Fail $path $line "expected ':' or '(' after $name"
        }
    }
    if {$parent ne ""} {
        Fail $path [dict get $parent line] "[title $parent] is not closed at the end of the file"
    }
    return $statements
}

# The one library group of Liberty text
proc ::liberty::parse {text path} {
    set tokens [tokens $text $path]
    set index 0
    set libraries {}
    foreach statement [Statements tokens index $path] {
        if {[dict get $statement kind] eq "group" && [dict get $statement type] eq "library"} {
            lappend libraries $statement
        }
    }
    if {[llength $libraries] != 1} {
        Fail $path 1 "[llength $libraries] library groups, expected 1"
    }
    return [lindex $libraries 0]
}

proc ::liberty::read {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "liberty: cannot read $path"
    }
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# Groups

# Groups below a group: TYPES is one type or a path of nested types, NAME
# (empty for any) one of the last group's arguments, and each ATTRIBUTE VALUE
# pair a simple attribute that the last group must hold
proc ::liberty::groups {group types {name ""} args} {
    set found [list $group]
    foreach type $types {
        set next {}
        foreach parent $found {
            foreach statement [dict get $parent body] {
                if {[dict get $statement kind] eq "group" && [dict get $statement type] eq $type} {
                    lappend next $statement
                }
            }
        }
        set found $next
    }
    return [lmap child $found {
        if {$name ne "" && $name ni [dict get $child arguments]} continue
        set same 1
        foreach {attribute value} $args {
            if {[attribute $child $attribute ""] ne $value} {
                set same 0
            }
        }
        if {!$same} continue
        set child
    }]
}

# The one group that groups finds
proc ::liberty::group {group types {name ""} args} {
    set found [groups $group $types $name {*}$args]
    set wanted [lindex $types end]
    if {$name ne ""} {
        append wanted " ($name)"
    }
    foreach type [lreverse [lrange $types 0 end-1]] {
        append wanted " in $type"
    }
    if {[llength $args]} {
        append wanted " with [join [lmap {attribute value} $args {list $attribute $value}] {, }]"
    }
    set path [dict get $group file]
    if {![llength $found]} {
        Fail $path [dict get $group line] "[title $group] has no $wanted"
    }
    if {[llength $found] > 1} {
        set lines [lmap child $found {dict get $child line}]
        Fail $path [lindex $lines 1] "$wanted is given [llength $found] times in [title $group] (lines [join $lines {, }])"
    }
    return [lindex $found 0]
}

# First argument of a group, such as the name of a cell
proc ::liberty::name {group} {
    return [lindex [dict get $group arguments] 0]
}

# Attributes

# Statements of a group of one kind and name, failing on a second
proc ::liberty::Statement {group kind name} {
    set found {}
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq $kind && [dict get $statement name] eq $name} {
            lappend found $statement
        }
    }
    if {[llength $found] > 1} {
        set lines [lmap statement $found {dict get $statement line}]
        Fail [dict get $group file] [lindex $lines 1] \
            "$name is given [llength $found] times in [title $group] (lines [join $lines {, }])"
    }
    return $found
}

# A simple attribute's value, or DEFAULT when it is missing and given
proc ::liberty::attribute {group name args} {
    set found [Statement $group attribute $name]
    if {[llength $found]} {
        return [dict get [lindex $found 0] value]
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    Fail [dict get $group file] [dict get $group line] "[title $group] has no $name"
}

# A simple attribute as a number, or DEFAULT when it is missing and given
proc ::liberty::number {group name args} {
    set found [Statement $group attribute $name]
    if {![llength $found]} {
        if {[llength $args]} {
            return [lindex $args 0]
        }
        Fail [dict get $group file] [dict get $group line] "[title $group] has no $name"
    }
    set statement [lindex $found 0]
    return [to_number [dict get $statement value] "[dict get $group file] line [dict get $statement line]: $name"]
}

# A complex attribute's statement, a dict of arguments, lines and line
proc ::liberty::complex {group name} {
    set found [Statement $group complex $name]
    if {![llength $found]} {
        Fail [dict get $group file] [dict get $group line] "[title $group] has no $name"
    }
    return [lindex $found 0]
}

# A number of Liberty text, refusing nan, inf and garbled text
proc ::liberty::to_number {text where} {
    variable NumberPattern
    if {![regexp -- $NumberPattern $text]} {
        error "liberty: $where: '$text' is not a number"
    }

    # Convert through scan because expr reads a leading zero as octal.
    scan $text %f value
    return $value
}

# Numbers of one argument of a complex attribute, split at commas and spaces
proc ::liberty::Numbers {group statement position what} {
    set where "[dict get $group file] line [lindex [dict get $statement lines] $position]: $what"
    set values {}
    foreach item [split [string map {, " "} [lindex [dict get $statement arguments] $position]]] {
        if {$item ne ""} {
            lappend values [to_number $item $where]
        }
    }
    return $values
}

# Tables

# A table group as a dict: type, file, line, index_1 and index_2 (empty when
# absent) and values as a list of rows. A table of one index holds one row.
proc ::liberty::table {group} {
    set path [dict get $group file]
    set line [dict get $group line]
    set title [title $group]
    if {[llength [Statement $group complex index_3]]} {
        Fail $path $line "$title has index_3, and tables of three indexes are not read"
    }
    set indexes {}
    foreach name {index_1 index_2} {
        set found [Statement $group complex $name]
        set values {}
        if {[llength $found]} {
            set statement [lindex $found 0]
            if {[llength [dict get $statement arguments]] != 1} {
                Fail $path [dict get $statement line] "$name of $title holds [llength [dict get $statement arguments]] strings, expected 1"
            }
            set values [Numbers $group $statement 0 "$name of $title"]
            if {![llength $values]} {
                Fail $path [dict get $statement line] "$name of $title is empty"
            }
            for {set i 1} {$i < [llength $values]} {incr i} {
                if {[lindex $values $i] <= [lindex $values $i-1]} {
                    Fail $path [dict get $statement line] "$name of $title does not rise at [lindex $values $i]"
                }
            }
        }
        lappend indexes $values
    }
    lassign $indexes index_1 index_2
    if {[llength $index_2] && ![llength $index_1]} {
        Fail $path $line "$title has index_2 without index_1"
    }

    # Read the rows and check them against the indexes
    set statement [complex $group values]
    set rows {}
    set count [llength [dict get $statement arguments]]
    for {set row 0} {$row < $count} {incr row} {
        lappend rows [Numbers $group $statement $row "values row [expr {$row + 1}] of $title"]
    }
    set want_rows [expr {[llength $index_2] ? [llength $index_1] : 1}]
    set want_columns [expr {[llength $index_2] ? [llength $index_2] : max(1, [llength $index_1])}]
    if {[llength $rows] != $want_rows} {
        Fail $path [dict get $statement line] "$title holds [llength $rows] rows of values, expected $want_rows"
    }
    for {set row 0} {$row < $count} {incr row} {
        if {[llength [lindex $rows $row]] != $want_columns} {
            Fail $path [lindex [dict get $statement lines] $row] \
                "values row [expr {$row + 1}] of $title holds [llength [lindex $rows $row]] values, expected $want_columns"
        }
    }
    return [dict create type [dict get $group type] file $path line $line \
        index_1 $index_1 index_2 $index_2 values $rows]
}

# The single value of a scalar table group, such as a constraint
proc ::liberty::scalar {group} {
    set table [table $group]
    if {[name $group] ne "scalar" || [llength [dict get $table index_1]]} {
        Fail [dict get $group file] [dict get $group line] "[title $group] is not scalar"
    }
    return [lindex [dict get $table values] 0 0]
}

# Position of a point on an index, or of the interval that holds it: {LOW SHARE}
proc ::liberty::Locate {table name point exact} {
    set index [dict get $table $name]
    set where "[dict get $table file] line [dict get $table line]"
    set last [expr {[llength $index] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        if {abs([lindex $index $i] - $point) <= 1e-9 * abs($point)} {
            return [list $i 0.0]
        }
    }
    if {$exact} {
        error "liberty: $where: [dict get $table type] $name does not hold $point"
    }
    if {$point < [lindex $index 0] || $point > [lindex $index end]} {
        error "liberty: $where: $point lies outside [dict get $table type] $name, [lindex $index 0] to [lindex $index end]"
    }
    for {set i 0} {$i < $last} {incr i} {
        set low [lindex $index $i]
        set high [lindex $index $i+1]
        if {$point < $high} {
            return [list $i [expr {($point - $low) / ($high - $low)}]]
        }
    }
}

# Positions of a point on every index of a table
proc ::liberty::Points {table points exact} {
    set names {}
    foreach name {index_1 index_2} {
        if {[llength [dict get $table $name]]} {
            lappend names $name
        }
    }
    if {[llength $points] != [llength $names]} {
        error "liberty: [dict get $table file] line [dict get $table line]: [dict get $table type]\
needs [llength $names] coordinates, given [llength $points]"
    }
    return [lmap name $names point $points {Locate $table $name $point $exact}]
}

# The entry at a grid point that lies on every index
proc ::liberty::entry {table args} {
    set positions [Points $table $args 1]
    if {[llength $positions] == 2} {
        return [lindex [dict get $table values] [lindex $positions 0 0] [lindex $positions 1 0]]
    }
    return [lindex [dict get $table values] 0 [lindex $positions 0 0]]
}

# Linear or bilinear interpolation at a point inside the indexes
proc ::liberty::interpolate {table args} {
    set positions [Points $table $args 0]
    set values [dict get $table values]
    if {[llength $positions] == 1} {
        lassign [lindex $positions 0] column share
        set low [lindex $values 0 $column]
        if {$share == 0.0} {
            return $low
        }
        return [expr {$low + $share * ([lindex $values 0 $column+1] - $low)}]
    }
    lassign $positions first second
    lassign $first row row_share
    lassign $second column column_share
    set result 0.0
    foreach {step_row row_weight} [list 0 [expr {1.0 - $row_share}] 1 $row_share] {
        foreach {step_column column_weight} [list 0 [expr {1.0 - $column_share}] 1 $column_share] {
            set weight [expr {$row_weight * $column_weight}]
            if {$weight != 0.0} {
                set value [lindex $values [expr {$row + $step_row}] [expr {$column + $step_column}]]
                set result [expr {$result + $weight * $value}]
            }
        }
    }
    return $result
}

# Header

# Check library attributes against a dict of name to value. A complex
# attribute such as capacitive_load_unit takes a list of its arguments.
# Numbers compare as numbers and words without regard to case.
proc ::liberty::check_header {library expected} {
    variable NumberPattern
    set path [dict get $library file]
    dict for {name value} $expected {
        set simple [Statement $library attribute $name]
        set complex [Statement $library complex $name]
        if {[llength $simple]} {
            set statement [lindex $simple 0]
            set found [list [dict get $statement value]]
        } elseif {[llength $complex]} {
            set statement [lindex $complex 0]
            set found [dict get $statement arguments]
        } else {
            Fail $path [dict get $library line] "[title $library] has no $name"
        }
        set same [expr {[llength $found] == [llength $value]}]
        foreach have $found want $value {
            if {[regexp -- $NumberPattern $have] && [regexp -- $NumberPattern $want]} {
                set have [to_number $have $name]
                set want [to_number $want $name]
                if {abs($have - $want) > 1e-9 * abs($want)} {
                    set same 0
                }
            } elseif {![string equal -nocase $have $want]} {
                set same 0
            }
        }
        if {!$same} {
            Fail $path [dict get $statement line] "library $name is [join $found ,], expected [join $value ,]"
        }
    }
}
