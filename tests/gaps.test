# Placement gap tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts block gaps.tcl]

# A row of 20 sites of 960 units from x = 9600
set site 960
set left 9600
set right [expr {$left + 20 * $site}]

# Return the span of a cell from site first over width sites
proc span {first width} {
    set cell_left [expr {$::left + $first * $::site}]
    return [list $cell_left [expr {$cell_left + $width * $::site}]]
}

proc gaps_of {spans} {
    set sizes [::gaps::row $::left $::right $::site $spans]
    puts "gaps: $sizes"
    return $sizes
}

# Gap sizes

test gaps-one-two-three {gaps of one, two and three sites and the row end} -body {
    gaps_of [list [span 0 1] [span 2 4] [span 8 2] [span 13 1] [span 16 1]]
} -result {1 2 3 2 3}

test gaps-order {the spans give the same gaps in either order} -body {
    list [gaps_of [list [span 0 1] [span 3 2] [span 19 1]]] \
        [gaps_of [list [span 19 1] [span 3 2] [span 0 1]]]
} -result {{2 14} {2 14}}

test gaps-none {an abutted row has no gap} -body {
    gaps_of [list [span 0 5] [span 5 14] [span 19 1]]
} -result {}

test gaps-one-left {one site left open is a gap} -body {
    gaps_of [list [span 0 5] [span 6 14]]
} -result {1}

test gaps-empty-row {a row with no cell is one gap} -body {
    gaps_of {}
} -result {20}

# Histogram

test histogram-counts {the histogram counts each size, smallest first} -body {
    set histogram [::gaps::histogram {3 1 2 3 1 3}]
    list $histogram [::gaps::describe $histogram]
} -result {{1 2 2 1 3 3} {1 x 2, 2 x 1, 3 x 3}}

test histogram-none {an empty histogram reads none} -body {
    ::gaps::describe [::gaps::histogram {}]
} -result none

# Required sizes

test require-met {gaps of one, two and three sites meet the request} -body {
    ::gaps::require [::gaps::histogram {1 2 3 7}] {1 2 3}
} -result {}

test require-four-not-three {a four-site gap is no three-site gap} -body {
    ::gaps::require [::gaps::histogram {1 2 4}] {1 2 3}
} -returnCodes error -result {gaps: no gap of 3 sites in 1 x 1, 2 x 1, 4 x 1}

test require-two-not-one {a two-site gap is no one-site gap} -body {
    ::gaps::require [::gaps::histogram {2 2 3}] {1 2 3}
} -returnCodes error -result {gaps: no gap of 1 sites in 2 x 2, 3 x 1}

test require-one-not-two {a one-site gap is no two-site gap} -body {
    ::gaps::require [::gaps::histogram {1 1 3}] {1 2 3}
} -returnCodes error -result {gaps: no gap of 2 sites in 1 x 2, 3 x 1}

test require-none {a filled row meets no request} -body {
    ::gaps::require [::gaps::histogram {}] {1 2 3}
} -returnCodes error -result {gaps: no gap of 1, 2, 3 sites in none}

test require-garbled {a request that is not a size fails} -body {
    ::gaps::require [::gaps::histogram {1 2 3}] {1 two 3}
} -returnCodes error -result {gaps: 'two' is not a gap size in sites}

test require-zero {a gap of no site is not a size} -body {
    ::gaps::require [::gaps::histogram {1 2 3}] {0}
} -returnCodes error -result {gaps: '0' is not a gap size in sites}

# Garbled placements

test row-off-grid {a cell half a site off the grid fails} -body {
    gaps_of [list [span 0 1] [list [expr {$left + 1440}] [expr {$left + 2400}]]]
} -returnCodes error -result {gaps: a cell from 11040 to 12000 is off the site grid of the row from 9600}

test row-overlap {overlapping cells fail} -body {
    gaps_of [list [span 0 3] [span 2 2]]
} -returnCodes error -result {gaps: a cell from 11520 to 13440 overlaps the one before it}

test row-outside {a cell past the row end fails} -body {
    gaps_of [list [span 19 2]]
} -returnCodes error -result {gaps: a cell from 27840 to 29760 does not lie in the row from 9600 to 28800}

test row-not-whole-sites {a row that is not a whole number of sites fails} -body {
    ::gaps::row $left [expr {$right + 480}] $site {}
} -returnCodes error -result {gaps: a row from 9600 to 29280 is not a whole number of 960-unit sites}

test row-not-a-span {a span with one edge fails} -body {
    gaps_of [list [span 0 1] 12000]
} -returnCodes error -result {gaps: '12000' is not a cell span}

test row-not-a-number {a span in microns fails} -body {
    gaps_of [list {4.80 5.28}]
} -returnCodes error -result {gaps: '4.80' is not a whole number of database units}

cleanupTests
