# Parasitics of routed nets

namespace eval ::parasitics {}

# Return {routed missing}: the count of routed signal nets in an OpenROAD
# block and the names of those without extracted resistance or capacitance
proc ::parasitics::unextracted {block} {
    set routed 0
    set missing {}
    foreach net [$block getNets] {
        if {[$net getSigType] in {POWER GROUND} || [$net getWire] eq "NULL"} {
            continue
        }
        incr routed
        if {![llength [$net getRSegs]] || ![llength [$net getCapNodes]]} {
            lappend missing [$net getName]
        }
    }
    return [list $routed $missing]
}
