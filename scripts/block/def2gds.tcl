# Block GDS from the routed DEF

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc fail {text} {
    puts "def2gds: error: $text"
    puts "DEF2GDS FAIL"
    exit 1
}

set name [setting BLOCK_NAME [setting BLOCK_TOP central]]
set out [setting BLOCK_OUT build/central]
set def_file [file join $out $name.def]
set gds_file [file join $out $name.gds]
set tech_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]

foreach path [list $def_file $tech_lef] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
file delete $gds_file

# Read the tech vias, then the cells from mag
addpath mag
lef read $tech_lef
set channel [open $def_file r]
set text [read $channel]
close $channel
if {![regexp {\nCOMPONENTS\s+\d+\s*;(.*?)\nEND COMPONENTS} $text -> components]} {
    fail "$def_file has no COMPONENTS section"
}
set cells {}
foreach {match master} [regexp -all -inline -line {^\s*-\s+\S+\s+(\S+)} $components] {
    if {$master ni $cells} {
        lappend cells $master
    }
}
foreach cell [lsort $cells] {
    if {![file readable [file join mag $cell.mag]]} {
        fail "no mag/$cell.mag for the DEF's $cell"
    }
    puts "def2gds: cell $cell"
    load $cell
}

# Read the routed block and write it with its cells
puts "def2gds: reading $def_file"
def read $def_file
select top cell
puts "def2gds: writing $gds_file"
gds write $gds_file
if {![file exists $gds_file]} {
    fail "Magic wrote no $gds_file"
}
puts "DEF2GDS PASS"
quit -noprompt
