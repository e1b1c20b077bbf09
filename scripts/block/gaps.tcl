# Placement gaps of a row

namespace eval ::gaps {}

# Return the gap sizes of one row in sites, from its left and right edges
# and the {left right} spans of its cells, all in database units
proc ::gaps::row {left right site spans} {
    foreach value [list $left $right $site] {
        if {![string is entier -strict $value]} {
            error "gaps: '$value' is not a whole number of database units"
        }
    }
    if {$site <= 0 || $right <= $left || ($right - $left) % $site} {
        error "gaps: a row from $left to $right is not a whole number of $site-unit sites"
    }

    # Check each span against the row and the site grid
    foreach span $spans {
        if {[llength $span] != 2} {
            error "gaps: '$span' is not a cell span"
        }
        lassign $span cell_left cell_right
        foreach value $span {
            if {![string is entier -strict $value]} {
                error "gaps: '$value' is not a whole number of database units"
            }
        }
        if {$cell_right <= $cell_left || $cell_left < $left || $cell_right > $right} {
            error "gaps: a cell from $cell_left to $cell_right does not lie in the row from $left to $right"
        }
        if {($cell_left - $left) % $site || ($cell_right - $left) % $site} {
            error "gaps: a cell from $cell_left to $cell_right is off the site grid of the row from $left"
        }
    }

    # Walk the spans from the left
    set sizes {}
    set edge $left
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span cell_left cell_right
        if {$cell_left < $edge} {
            error "gaps: a cell from $cell_left to $cell_right overlaps the one before it"
        }
        if {$cell_left > $edge} {
            lappend sizes [expr {($cell_left - $edge) / $site}]
        }
        set edge $cell_right
    }
    if {$right > $edge} {
        lappend sizes [expr {($right - $edge) / $site}]
    }
    return $sizes
}

# Count the gaps of each size, smallest first
proc ::gaps::histogram {sizes} {
    set counts [dict create]
    foreach size [lsort -integer $sizes] {
        dict incr counts $size
    }
    return $counts
}

# Write a histogram as "1 x 3, 2 x 5", or "none"
proc ::gaps::describe {histogram} {
    if {![dict size $histogram]} {
        return none
    }
    return [join [lmap {size count} $histogram {format "%d x %d" $size $count}] {, }]
}

# Fail unless the histogram holds a gap of every wanted size
proc ::gaps::require {histogram wanted} {
    set missing {}
    foreach size $wanted {
        if {![string is entier -strict $size] || $size < 1} {
            error "gaps: '$size' is not a gap size in sites"
        }
        if {![dict exists $histogram $size]} {
            lappend missing $size
        }
    }
    if {[llength $missing]} {
        error "gaps: no gap of [join $missing {, }] sites in [describe $histogram]"
    }
}
